* tia_core as extracted, one pfet finger missing
.subckt tia_core in_sig out_sig in_ref out_ref pbias vdd vss
X0 vss in_sig out_sig vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X1 out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X2 vss in_sig out_sig vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 W=10 l=0.6
X3 vdd gp_sig out_sig vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.3
X5 vss in_ref out_ref vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.6
X6 out_ref gp_ref vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.3
X7 out_sig rf1_sig vss sky130_fd_pr__res_high_po_1p41 l=110.6
X8 in_sig out_sig sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Cw0 in_sig out_sig 1.2e-15
Cw1 out_sig vss 3.4e-15
.ends tia_core
