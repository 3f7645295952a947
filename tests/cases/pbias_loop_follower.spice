* Two-pole follower loop with a known margin, for the pbias loop bench's tests
* An inverting transconductor drives n1, and a follower under the kit's
* nfet name drives out from n1, so the bench's break finds it.
.subckt loopcell out vdd vss
G1 n1 vss out vss {gm1}
R1 n1 vss {r1}
C1 n1 vss {c1}
XMPF vdd n1 out vss sky130_fd_pr__nfet_01v8 w=1 l=1
R2 out vss {r2}
C2 out vss {c2}
.ends

* ideal follower: gm2 from gate to source into the source
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
Gf d s g s {gm2}
.ends
