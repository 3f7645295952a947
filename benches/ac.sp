ac: front end, transimpedance, bandwidth, peaking and post-amplifier gain
.include cells/vantia.spice
.include benches/frontend.spice

* code 16
.param b0=0 b1=0 b2=0 b3=0 b4=1

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* photodiode source
Iph 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out x1.tailp x1.tailn
op
let tailp_vds = v(x1.tailp)
let tailn_vds = v(x1.tailn)
echo "tailp_vds = $&tailp_vds"
echo "tailn_vds = $&tailn_vds"

ac dec 50 1k 1g
let zt_tia = v(x1.sig_out)-v(x1.ref_out)
let zt_out = v(outp)-v(outn)
let gain = zt_out/(v(x1.ref_out)-v(x1.sig_out))
meas ac zt find vm(zt_tia) at=10k
meas ac zo find vm(zt_out) at=10k
meas ac zmax max vm(zt_out) from=1k to=1g
meas ac f3db when vm(zt_out)=zo/1.4125375 fall=1
meas ac gain_re find vr(gain) at=10k
let transimpedance_kohm = zt/1000
let bandwidth_mhz = f3db/1e6
let peaking_db = 20*log10(zmax/zo)
let postamp_gain = gain_re
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "peaking_db = $&peaking_db"
echo "postamp_gain = $&postamp_gain"

* write outp - outn for the plots
let vdiff = v(outp)-v(outn)
wrdata ac.txt vdiff

* tail of the signal side with 1 uA of light, the receive level
alter iph dc=1u
op
let tailn_vds_lit = v(x1.tailn)
echo "tailn_vds_lit = $&tailn_vds_lit"
.endc
.end
