core_ac: drawn core alone, offset and transimpedance of out_sig - out_ref, its two halves and the dummy's share
.include cells/tia_core.spice

* supply
Vdd vdd 0 {vdd}

* pbias of each copy from a plain 5/0.3 diode at the 10 uA bench current,
* which lands within 2.1 mV of the bias tree's buffered reference at every corner
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibias pbias 0 dc 10u
Rbias pbias 0 10Meg
XMPDA pbias_a pbias_a vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibiasa pbias_a 0 dc 10u
Rbiasa pbias_a 0 10Meg
XMPDB pbias_b pbias_b vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibiasb pbias_b 0 dc 10u
Rbiasb pbias_b 0 10Meg

* core as in the front end: photodiode beside the signal input, the dummy's 1 pF MIM
Iph 0 in_sig dc 0 ac 1
Cpd in_sig 0 1p
XCPD in_ref 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
Xcore in_sig out_sig in_ref out_ref pbias vdd 0 tia_core
Cloads out_sig 0 0.5p
Cloadr out_ref 0 0.5p

* two copies with equal 1 pF inputs, the signal half driven in one and the
* dummy half in the other, so that only the drawn core tells them apart
Ia 0 in_sig_a dc 0 ac 1
Cpdsa in_sig_a 0 1p
Cpdra in_ref_a 0 1p
Xa in_sig_a out_sig_a in_ref_a out_ref_a pbias_a vdd 0 tia_core
Cloadsa out_sig_a 0 0.5p
Cloadra out_ref_a 0 0.5p
Ib 0 in_ref_b dc 0 ac 1
Cpdsb in_sig_b 0 1p
Cpdrb in_ref_b 0 1p
Xb in_sig_b out_sig_b in_ref_b out_ref_b pbias_b vdd 0 tia_core
Cloadsb out_sig_b 0 0.5p
Cloadrb out_ref_b 0 0.5p

.control
save out_sig out_ref out_sig_a out_ref_a out_ref_b

* systematic offset of the core alone, no mismatch drawn
op
let offset_mv = (v(out_sig)-v(out_ref))*1000
echo "offset_mv = $&offset_mv"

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

* dummy output for a signal input, both at 20 MHz
meas ac sig_20m find vm(out_sig) at=20e6
meas ac ref_20m find vm(out_ref) at=20e6
let dummy_share_pct = 100*ref_20m/sig_20m
echo "dummy_share_pct = $&dummy_share_pct"

* complex difference of the two halves' transimpedance at 20 MHz
let halves = (v(out_sig_a)-v(out_ref_b))/v(out_sig_a)
meas ac halves_20m find vm(halves) at=20e6
let halves_difference_pct = 100*halves_20m
echo "halves_difference_pct = $&halves_difference_pct"

* largest out_sig - out_ref of the copy with equal inputs for 10 mV on the supply
alter @iph[acmag] = 0
alter @ia[acmag] = 0
alter @ib[acmag] = 0
alter @vdd[acmag] = 0.01
ac dec 50 1k 1g
let supply_difference = v(out_sig_a)-v(out_ref_a)
meas ac supply_peak max vm(supply_difference) from=1k to=1g
let supply_difference_uv = supply_peak*1e6
echo "supply_difference_uv = $&supply_difference_uv"
alter @vdd[acmag] = 0
alter @iph[acmag] = 1

* the same core with each MIM's own plates taken out of the extraction
* Magic counts the met4 over a MIM's bottom plate on top of the model's value.
alter c.xcore.cplate_in_sig_out_sig = 0
alter c.xcore.cplate_in_ref_out_ref = 0
alter c.xcore.cplate_in_sig_gp_sig = 0
alter c.xcore.cplate_in_ref_gp_ref = 0
ac dec 50 1k 1g
let zt_core = v(out_sig)-v(out_ref)
meas ac zt_plates find vm(zt_core) at=10k
meas ac zmax_plates max vm(zt_core) from=1k to=1g
meas ac f3db_plates when vm(zt_core)=zt_plates/1.4125375 fall=1
let bandwidth_without_plates_mhz = f3db_plates/1e6
let peaking_without_plates_db = 20*log10(zmax_plates/zt_plates)
echo "bandwidth_without_plates_mhz = $&bandwidth_without_plates_mhz"
echo "peaking_without_plates_db = $&peaking_without_plates_db"
.endc
.end
