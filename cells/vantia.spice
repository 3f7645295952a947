* vantia
.subckt vantia in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss

* bias tree, pedestal into the signal input
Xbias ibias pbias tailp tailn in nbias vdd vss bias

* signal and dummy tias, drawn as one core
Xcore in sig_out ref_in ref_out pbias vdd vss tia_core

* dummy photodiode, 1 pF
XCPD ref_in vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* trim current into the dummy input
Xdac ref_in trim0 trim1 trim2 trim3 trim4 nbias vdd vss trimdac

* post-amplifier, outp - outn = G (ref_out - sig_out)
Xpost ref_out sig_out outp outn tailp tailn vdd vss postamp

.ends
