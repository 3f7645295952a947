* bias
.subckt bias ibias pbias tailp tailn ped nbias vdd vss

* reference diode for the 10 uA bench current
* 40/1 so the tail sinks run near weak inversion, vdsat 0.05 V at slow_cold
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* post-amplifier tail sinks, 10.8:1
* wide for a low vdsat, 0.115 V is left to them at slow_cold under light
XMTP tailp ibias vss vss sky130_fd_pr__nfet_01v8 W=432 L=1 ad=125.28 as=125.28 pd=864.58 ps=864.58
XMTN tailn ibias vss vss sky130_fd_pr__nfet_01v8 W=432 L=1 ad=125.28 as=125.28 pd=864.58 ps=864.58

* PMOS reference for both tias, 10 uA, 1:8 to each tia PMOS
* A 20 uA photocurrent edge drives about 4 uA through the signal tia's RB
* into pbias for a microsecond, and a plain diode (about 5 kOhm) passed it
* on to the dummy's PMOS gate. XMPF closes a loop around XMPD that holds
* pbias under 0.5 kOhm up to 0.5 MHz at every corner. A MIM alone would need
* about 1 nF, which the diode's 10 uA could not pull down within the
* start-up time. XMPD runs at 0.17 to 0.39 V of Vsd under XMPF's gate, so it
* is 7/0.3 where the plain diode was 5/0.3, which keeps pbias within 2.1 mV
* of the diode's. Note that at fast_hot it keeps only 26 mV over its vdsat,
* and the loop's gain falls to about 8 there.
XMNP pdrain ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPD pdrain pbias vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58

* pbias follower
* 10 uA sink, over twice the largest RB current
XMPF vdd pdrain pbias vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNF pbias ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1 pF puts the loop's dominant pole at pdrain, crossover near 20 MHz and
* below the pole at pbias
XCPB pdrain vdd sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* DAC reference feed, about 1 uA
* taken from the NMOS mirror, not from pbias, because XMPD's 2.1 um2 would
* raise the LSB's sigma from 2.9 to 6.4 % at slow_cold. Two 8/1 in series
* make a 4/1 beside XMR's 40/1 with 16 um2 for matching.
XMNS1 sn ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNS2 pf ibias sn vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 PMOS mirror, long and in strong inversion for a low gm/I
XMFD pf pf vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFF nbias pf vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nbias diode, 46 fingers of 2/1
* The feed's 1 uA at about 12 times a unit's current density lands nbias
* about a microsecond after power-up. A 2 um finger keeps the LSB within
* 6 % of typical over process, where a single wide device moves it 14 %,
* and 92 um2 keep the diode's share of the LSB sigma near 1 %.
XMD1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD10 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD11 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD12 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD13 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD14 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD15 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD16 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD17 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD18 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD19 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD20 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD21 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD22 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD23 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD24 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD25 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD26 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD27 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD28 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD29 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD30 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD31 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD32 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD33 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD34 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD35 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD36 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD37 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD38 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD39 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD40 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD41 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD42 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD43 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD44 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD45 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD46 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pedestal, 16 trimdac units, balanced by code 16
XPED1 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED2 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED3 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED4 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED5 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED6 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED7 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED8 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED9 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED10 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED11 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED12 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED13 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED14 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED15 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED16 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=5 ad=0.348 as=0.348 pd=2.98 ps=2.98

* estimated wire loads
CWPB pbias vss 20f
CWNB nbias vss 15f
CWPED ped vss 4f

.ends
