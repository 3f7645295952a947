* postamp
.subckt postamp inp inn outp outn tailp tailn vdd vss

* loads
* 2.67 kOhm, -3 dB near 75 MHz at slow_cold with 0.5 pF, which keeps
* 20 MHz at ff with high passives and -40 C
* 8 um wide holds the load mismatch to about 0.3 mV at the output
XRLP vdd outp vss sky130_fd_pr__res_high_po w=8 l=64.4
XRLN vdd outn vss sky130_fd_pr__res_high_po w=8 l=64.4

* input pair, inp drives outn
* a fourteenth of the tia NMOS current per square, so the tails keep 0.19 V
* at slow_cold (0.115 V on the signal side under 1 uA of light)
* L = 0.15 for the lowest vgs, at 1.4 times the mismatch of longer devices
XMINP outn inp tailp vss sky130_fd_pr__nfet_01v8 W=400 L=0.15 ad=116 as=116 pd=800.58 ps=800.58
XMINN outp inn tailn vss sky130_fd_pr__nfet_01v8 W=400 L=0.15 ad=116 as=116 pd=800.58 ps=800.58

* degeneration between the split tails
* 1.45 kOhm, as wide as the loads so the gain follows their ratio. The
* pair's 1/gm follows kT/q near weak inversion, so the larger share of
* degeneration holds the gain at 1.82 at ss, low passives and 85 C.
XRDEG tailp tailn vss sky130_fd_pr__res_high_po w=8 l=34.3

* The inputs carry only the pair's own 0.38 pF with its Miller share. A
* lighter load raises the TIA's output pole, and CF is tuned against it.

* estimated wire loads
CWOP outp vss 8f
CWON outn vss 8f
CWTP tailp vss 5f
CWTN tailn vss 5f

.ends
