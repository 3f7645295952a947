* dcoc
.subckt dcoc sensp sensn sink en ibias vdd vss

* enable inverter
XINP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference, about 30 nA from ibias
* four 1/3 in series make 1/12 beside the bias diode's 40/1, and the long
* stack runs near threshold, so the ratio comes out near 1/340
XMEN pref en st3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR1 st3 ibias st2 vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 st2 ibias st1 vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 st1 ibias st0 vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 st0 ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference diode, pulled to vdd while en is low
XMPR pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFP pref en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keep-alive into the sink node, twice the reference
* about 60 nA at tt, over the 38 nA of the worst negative offset
XMKA1 sink pref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKA2 sink pref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail reference, ten units share it
XMPT nt pref vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND1 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND5 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND6 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND7 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND8 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND9 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND10 nt nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFFN nt enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OTA tail, two units in series, about 1.7 nA
XMT1 tail nt tm vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tm nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, sensp on the side mirrored straight to the output
* 2/16 for a high vgs that keeps the tail low under the input common mode,
* and 32 um2 for 0.6 mV of Vt sigma
XM1 d1 sensn tail vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 d2 sensp tail vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS diodes and their copies, each a self-cascode
* Low-Vt, because a standard PMOS diode drops 0.89 V at 1.8 nA and left the
* pair 37 mV of vds at tt. Every device of the OTA runs in weak inversion,
* so each mirror's Vt mismatch reaches the input at full size. The low-Vt
* PMOS has 10.9 mV um of Vt mismatch, so each source-side device is 200 um2
* for 0.77 mV. The drain-side device is eight times stronger and holds the
* source-side one near 2 U_T of vds, which raises the output resistance
* without a cascode bias. The low-Vt models stop at 20 um of length.
XM3A c3 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3B d1 d1 c3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4A c4 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4B d2 d2 c4 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5A c5 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5B m d1 c5 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6A c6 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM6B int d2 c6 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS mirror to the output, self-cascodes as above, 80 um2 for 0.38 mV
XM7A c7 m vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7B m m c7 vss sky130_fd_pr__nfet_01v8 W=4 L=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8A c8 m vss vss sky130_fd_pr__nfet_01v8 W=4 L=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8B int m c8 vss sky130_fd_pr__nfet_01v8 W=4 L=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slew boost, two pairs offset by 64:1
* Each narrow device takes its pair's 1.7 nA once its gate leads the other
* by about 150 mV at tt (115 mV at slow_cold), and the boost mirror adds 16
* times that to the tail. At balance each narrow device carries 1/65 of it,
* so the idle boost is under a nanoamp and the corner moves little.
XBA1 pb sensp ta vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBA2 vdd sensn ta vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBB1 pb sensn tb vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBB2 vdd sensp tb vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* boost pair tails, as the OTA's
XMTA1 ta nt tam vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA2 tam nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB1 tb nt tbm vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB2 tbm nt vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost mirror, 1:2 PMOS then 1:8 NMOS into the tail
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 tail nb vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitor, nine MIM units of 0.92 pF
XCI1 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI2 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI3 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI4 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI5 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI6 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI7 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI8 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
XCI9 int vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* integrator held at vss while en is low
* 1 um long to keep its leakage low at fast_hot
XMOFFO int enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* degenerated sink
* 10/1 stays near weak inversion for the largest gm at low light, and its
* vdsat stays near 0.1 V at 5 uA
XMS sink int ns vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 80 kOhm, 0.4 V at 5 uA under the TIA input's 0.59 V at fast_hot
XRD ns vss vss sky130_fd_pr__res_high_po w=0.69 l=166

* estimated wire loads
CWINT int vss 5f
CWSINK sink vss 5f

.ends
