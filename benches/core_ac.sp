core_ac: drawn core alone, transimpedance of out_sig - out_ref
.include cells/tia_core.spice

* supply
Vdd vdd 0 {vdd}

* pbias from a plain 5/0.3 diode at the 10 uA bench current, which lands
* within 2.1 mV of the bias tree's buffered reference at every corner
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibias pbias 0 dc 10u
Rbias pbias 0 10Meg

* photodiode beside the signal input, the dummy's 1 pF MIM
Iph 0 in_sig dc 0 ac 1
Cpd in_sig 0 1p
XCPD in_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* core, outputs loaded as by the post-amplifier
Xcore in_sig out_sig in_ref out_ref pbias vdd 0 tia_core
Cloads out_sig 0 0.5p
Cloadr out_ref 0 0.5p

.control
save out_sig out_ref
ac dec 50 1k 1g
let zt_core = v(out_sig)-v(out_ref)
meas ac zt find vm(zt_core) at=10k
meas ac zmax max vm(zt_core) from=1k to=1g
meas ac f3db when vm(zt_core)=zt/1.4125375 fall=1
let transimpedance_kohm = zt/1000
let bandwidth_mhz = f3db/1e6
let peaking_db = 20*log10(zmax/zt)
echo "transimpedance_kohm = $&transimpedance_kohm"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
