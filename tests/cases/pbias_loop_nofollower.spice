* bias cell without its follower, for the pbias loop bench's tests
.subckt bias ibias pbias tailp tailn ped nbias vdd vss
XMNP pdrain ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPD pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMNF pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends
