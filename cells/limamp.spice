* limamp
.subckt limamp inp inn outp outn vdd vss

* constant-gm reference
* About 2 uA a branch at tt. XMN2 is four times XMN1, so the current
* is near n kT/q ln 4 over XRREF and the pairs' gm follows 1/XRREF.
* XRREF is 29 kOhm of res_high_po 0.35 um wide, drawn like every load, so
* gm times RL holds over process and temperature.
XMP1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRREF nr vss vss sky130_fd_pr__res_high_po w=0.35 l=28.82

* start-up
* XMSU always pulls x up, about 0.5 uA. While nb is low, x is high and
* XMSK pulls pb down, so the state with no current cannot hold. Once the
* reference runs, XMSD (XMN1's size, so it sinks about 2 uA) holds x near
* 20 mV and XMSK is off. There is no timer.
XMSU x vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSD x nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSK pb x vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* stage 1, gain 3.0, tail 16.4 uA at tt
* 40/1 in four fingers, 40 um2 a side for the offset. L stays at 1 um, because
* a longer channel in weak inversion is slow at the signal's frequencies.
* The input presents about 0.2 pF a side.
XM1P c1n inp t1 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM1N c1p inn t1 vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* The cascodes take the pair's drain and gate-to-drain capacitance off the
* output, which saves about 6 uA of tail. Their gates sit on vdd, so they are
* low-threshold devices. With standard ones the pair ran out of Vds at
* slow_cold with 1.64 V at the input and lost 1.4 dB, where these leave it
* 0.14 V.
XMC1P o1n vdd c1n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC1N o1p vdd c1p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 16 kOhm a side as two 32 kOhm strips, four times the area of one strip,
* which holds the loads' share of the input offset near 0.5 mV
XRL1PA vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=32.0
XRL1PB vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=32.0
XRL1NA vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=32.0
XRL1NB vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=32.0
XMT1 t1 nb vss vss sky130_fd_pr__nfet_01v8 W=32.7 L=1 ad=9.483 as=9.483 pd=65.98 ps=65.98

* stage 2, gain 3.0, tail 11.3 uA at tt
* 4 um2 a side, divided by stage 1's gain its offset matches the first pair's
XM2P o2n o1p t2 vss sky130_fd_pr__nfet_01v8 W=6 L=0.67 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2N o2p o1n t2 vss sky130_fd_pr__nfet_01v8 W=6 L=0.67 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 28 kOhm
XRL2P vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=27.79
XRL2N vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=27.79
XMT2 t2 nb vss vss sky130_fd_pr__nfet_01v8 W=22.5 L=1 ad=6.525 as=6.525 pd=45.58 ps=45.58

* stage 3, gain 4.0, tail 10.3 uA at tt
* the lightest load of the four, so the most gain for its current
XM3P o3n o2p t3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3N o3p o2n t3 vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 39 kOhm
XRL3P vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=38.68
XRL3N vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=38.68
XMT3 t3 nb vss vss sky130_fd_pr__nfet_01v8 W=20.6 L=1 ad=5.974 as=5.974 pd=41.78 ps=41.78

* stage 4, gain 1.4, tail 13.5 uA at tt
* The slicer's 50 fF a side sets this stage's load, so it costs the most
* current for each unit of gain, and its gain is the lowest.
XM4P outn o3p t4 vss sky130_fd_pr__nfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4N outp o3n t4 vss sky130_fd_pr__nfet_01v8 W=6 L=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 10 kOhm
XRL4P vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=9.5
XRL4N vdd outn vss sky130_fd_pr__res_high_po w=0.35 l=9.5
XMT4 t4 nb vss vss sky130_fd_pr__nfet_01v8 W=27 L=1 ad=7.83 as=7.83 pd=54.58 ps=54.58

.ends
