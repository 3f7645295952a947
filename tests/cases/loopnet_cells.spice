* loop-break test cells
.subckt tia_core in_sig out_sig in_ref out_ref pbias vdd vss
* signal tia
XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6
+ ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN2_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMP1_sig out_sig gp_sig vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29
XCC_sig in_sig gp_sig sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XRF1_sig out_sig rf1_sig vss sky130_fd_pr__res_high_po w=1.41 l=110.6
XCF1_sig in_sig out_sig sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* dummy tia
XMN1_ref out_ref in_ref vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMP1_ref out_ref gp_ref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29
.ends
.subckt half in_sig out_sig vdd vss
XMN1_sig out_sig in_sig vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends
.subckt vantia in outp outn pbias vdd vss
Xcore in sig_out ref_in ref_out pbias vdd vss tia_core
Xpost ref_out sig_out outp outn vdd vss postamp
.ends
