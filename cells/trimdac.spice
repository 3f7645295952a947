* trimdac
.subckt trimdac out b0 b1 b2 b3 b4 nbias vdd vss

* group switches, b4 the MSB
* 1 um long, so an off switch leaks under 0.1 % of an LSB at fast_hot
XS0 out b0 g0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 out b1 g1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2 out b2 g2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3 out b3 g3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4 out b4 g4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unit sinks, the 1.2/5 device of the pedestal
* 6 um2 for a current sigma of 4.5 % at slow_cold, under the 5 % that keeps
* the carry to code 16 monotonic. Each unit's gate is half the charge of the
* 1.2/10 unit, which took about 5 us to charge on its own current.

* bit 0
XU1 g0 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 1
XU2 g1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU3 g1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 2
XU4 g2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU5 g2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU6 g2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU7 g2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 3
XU8 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU9 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU10 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU11 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU12 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU13 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU14 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU15 g3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* bit 4
XU16 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU17 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU18 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU19 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU20 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU21 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU22 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU23 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU24 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU25 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU26 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU27 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU28 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU29 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU30 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XU31 g4 nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* estimated wire loads
CWOUT out vss 6f
CWNB nbias vss 8f
CWG3 g3 vss 1f
CWG4 g4 vss 2f

.ends
