ac_plates: front end, bandwidth and peaking with and without the MIM plates that the extraction adds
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
save outp outn
ac dec 50 1k 1g
let zt_out = v(outp)-v(outn)
meas ac zo find vm(zt_out) at=10k
meas ac zmax max vm(zt_out) from=1k to=1g
meas ac f3db when vm(zt_out)=zo/1.4125375 fall=1
let bandwidth_mhz = f3db/1e6
let peaking_db = 20*log10(zmax/zo)
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "peaking_db = $&peaking_db"

* the same front end with each MIM's own plates taken out of the core's extraction
alter c.x1.xcore.cplate_in_sig_out_sig = 0
alter c.x1.xcore.cplate_in_ref_out_ref = 0
alter c.x1.xcore.cplate_in_sig_gp_sig = 0
alter c.x1.xcore.cplate_in_ref_gp_ref = 0
ac dec 50 1k 1g
let zt_out = v(outp)-v(outn)
meas ac zo_plates find vm(zt_out) at=10k
meas ac zmax_plates max vm(zt_out) from=1k to=1g
meas ac f3db_plates when vm(zt_out)=zo_plates/1.4125375 fall=1
let bandwidth_without_plates_mhz = f3db_plates/1e6
let peaking_without_plates_db = 20*log10(zmax_plates/zo_plates)
echo "bandwidth_without_plates_mhz = $&bandwidth_without_plates_mhz"
echo "peaking_without_plates_db = $&peaking_without_plates_db"
.endc
.end
