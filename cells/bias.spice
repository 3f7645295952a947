* bias
.subckt bias ibias pbias tailp tailn ped nbias vdd vss

* reference diode for the 10 uA bench current
* 40/1 so the tail sinks run near weak inversion, vdsat 0.05 V at slow_cold
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* post-amplifier tail sinks, 10:1
* wide for a low vdsat, 0.12 V is left to them at slow_cold under light
XMTP tailp ibias vss vss sky130_fd_pr__nfet_01v8 W=400 L=1 ad=116 as=116 pd=800.58 ps=800.58
XMTN tailn ibias vss vss sky130_fd_pr__nfet_01v8 W=400 L=1 ad=116 as=116 pd=800.58 ps=800.58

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

* DAC reference, about 74 nA into 16 units, an LSB of 4.6 nA at tt
* eighteen 0.5/0.35 PMOS in series act as one long device but keep the
* short-channel terms of XMPD, so the LSB stays within 13 % of
* typical over the corners (4.2 to 5.2 nA), where a single long PMOS moves 2:1.
* Resize them with XMPD.
XMPN1 sn1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN2 sn2 pbias sn1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN3 sn3 pbias sn2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN4 sn4 pbias sn3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN5 sn5 pbias sn4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN6 sn6 pbias sn5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN7 sn7 pbias sn6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN8 sn8 pbias sn7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN9 sn9 pbias sn8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN10 sn10 pbias sn9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN11 sn11 pbias sn10 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN12 sn12 pbias sn11 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN13 sn13 pbias sn12 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN14 sn14 pbias sn13 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN15 sn15 pbias sn14 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN16 sn16 pbias sn15 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN17 sn17 pbias sn16 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPN18 nbias pbias sn17 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nbias start-up
* The 74 nA feed alone takes 15 to 20 us to charge the unit gates after
* power-up. A regulator drives nbias to its final level and holds it there
* while the drains of the off DAC groups, which float up at power-up,
* discharge and pull it down. A timer then turns the regulator off for good.
* It is proportional because a comparator and switch overshoot by tens of
* millivolts here, which the nbias diode needs several microseconds to remove.

* load, twice the feed
* the feed's own 0.5/0.35 device, so the ratio holds at every corner
XMSL1 sl1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL2 sl2 pbias sl1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL3 sl3 pbias sl2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL4 sl4 pbias sl3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL5 sl5 pbias sl4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL6 sl6 pbias sl5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL7 sl7 pbias sl6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL8 sl8 pbias sl7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSL9 det pbias sl8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* detector, equal to the load at the final nbias
* five 1.7/1 devices stay within 1 % of the units from ss to ff, where a
* single 8.5/1 device moves 9 %
XMSD1 det nbias vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMSD2 det nbias vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMSD3 det nbias vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMSD4 det nbias vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMSD5 det nbias vss vss sky130_fd_pr__nfet_01v8 W=1.7 L=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* mirror into nbias
* 1:10, so 1.1 to 1.6 uA while nbias is far below its final level
XMSQ det det nbias vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMSH vdd det nbias vss sky130_fd_pr__nfet_01v8 W=4.2 L=1 ad=1.218 as=1.218 pd=8.98 ps=8.98

* timer
* tens of nA into 125 fF turn the regulator off a few microseconds after
* power-up, once nbias has landed (startup_brownout prints the timer's level).
* L = 16 fires it early enough at ff that the regulator's landing error
* under mismatch decays within the start-up time, and late enough at
* slow_cold that nbias has landed.
XMST tmr pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCST tmr vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
* holds det at vss, and with it XMSQ and XMSH off, in normal operation
XMSK det tmr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nbias diode, 16 trimdac units
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB3 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB4 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB6 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB7 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB8 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB9 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB10 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB11 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB12 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB13 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB14 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB15 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB16 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* pedestal, 16 trimdac units, balanced by code 16
XPED1 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED2 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED3 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED4 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED5 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED6 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED7 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED8 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED9 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED10 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED11 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED12 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED13 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED14 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED15 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPED16 ped nbias vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=10 ad=0.348 as=0.348 pd=2.98 ps=2.98

* estimated wire loads
CWPB pbias vss 20f
CWNB nbias vss 15f
CWPED ped vss 4f

.ends
