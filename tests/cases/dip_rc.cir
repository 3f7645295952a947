Supply dip into a 0.3 us RC lag
* As startup_rc.cir, but the supply starts up, falls to 0 V from 1 to 2 us and
* ramps back from 12 to 13 us. The lag has emptied by 12 us, so outp - outn
* comes within 1 mV 0.3 us * ln(260.4) after 13 us.
Vdd vdd 0 dc 1.8 pwl(0 1.8 1u 1.8 2u 0 12u 0 13u 1.8)
Ehalf half 0 vdd 0 0.5
R1 half sig_out 10k
C1 sig_out 0 30p
E2 ref_out 0 vdd 0 0.4
E3 outp 0 sig_out 0 1
E4 outn 0 ref_out 0 1

.control
tran 1n 18u 0 5n
let vdiff = v(outp) - v(outn)
let sig_out = v(sig_out)
let ref_out = v(ref_out)
set wr_singlescale
set wr_vecnames
wrdata dip.txt vdiff sig_out ref_out
op
let vdiff = v(outp) - v(outn)
let sig_out = v(sig_out)
let ref_out = v(ref_out)
wrdata dip_op.txt vdiff sig_out ref_out
.endc
.end
