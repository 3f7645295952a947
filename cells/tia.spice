* tia
.subckt tia in out pbias vdd vss

* inverter, eight NMOS and four PMOS fingers
* 71 uA from the tree at gm/ID near 19, 1.4 mS, 48 um2 for a 1 mV Vt sigma
* Fingers of 10 um stay in the model bin of one wide device, and each
* carries half of the diffusion that it shares with its neighbour.
XMN1 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN2 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN3 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN4 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN5 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN6 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN7 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMN8 out in vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.6 ad=1.45 as=1.45 pd=10.29 ps=10.29
* gate AC-coupled to in, DC at pbias from the bias tree's 10 uA reference
* adds 0.9 mS in the band
XMP1 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMP2 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMP3 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29
XMP4 out gp vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.3 ad=1.45 as=1.45 pd=10.29 ps=10.29

* coupling to the PMOS gate
* 1.2 pF against 62 fF of PMOS gate keeps 95 % of the PMOS gm
XCC in gp sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* 0.27 MOhm in the kit's model with CC puts the coupling corner near
* 500 kHz (tau 0.32 us), short enough for start-up under light. Its noise
* reaches the input whole in the band, 0.35 pA/rtHz at 1 MHz and tt
* (tia_noise prints it as rb_noise_pa).
* four segments of 67.5 um, as drawn
XRB1 gp rb1 vss sky130_fd_pr__res_high_po w=0.35 l=67.5
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=67.5
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=67.5
XRB4 rb3 pbias vss sky130_fd_pr__res_high_po w=0.35 l=67.5

* feedback resistor, four equal segments
* 1.41 um, a width that the kit's generator draws, keeps the width term
* out of the sheet spread
* sized for 100.0 kOhm transimpedance at 10 kHz, tt
XRF1 out rf1 vss sky130_fd_pr__res_high_po w=1.41 l=110.6
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1.41 l=110.6
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1.41 l=110.6
XRF4 rf3 in vss sky130_fd_pr__res_high_po w=1.41 l=110.6

* level shift
* 0.49 MOhm in the kit's model at tt draws about 1.4 uA through RF, which lifts the output 0.14 V
* above the input so the post-amplifier's tail sinks keep 0.12 V at
* slow_cold under 1 uA of light. The lift follows the sheet ratio RF/RS and
* adds 0.18 pA/rtHz at 1 MHz and tt (rs_noise_pa).
* eight segments of 60.625 um, as drawn
XRS1 in rs1 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=0.35 l=60.625
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=0.35 l=60.625

* feedback capacitor, two equal units
* 40 fF in all, the zero that removes the two-pole peaking
* RF's body capacitance grows with its width and acts against CF, so the
* two are sized together at fast_hot and slow_cold, on the extracted core.
XCF1 in out sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02
XCF2 in out sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02

* estimated wire loads
CWIN in vss 8f
CWOUT out vss 8f
* in to out, read from the drawn core's extraction and taken out of CF
CWIO in out 6f
CWGP gp vss 4f

.ends
