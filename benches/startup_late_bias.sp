startup_late_bias: front end, bias current 50 us after the supply, 1 uA of photocurrent at code 0
.include cells/vantia.spice
.include benches/frontend.spice

* code 0, as in the startup bench
.param b0=0 b1=0 b2=0 b3=0 b4=0

* supply ramp of 1 us, the bias current ramps in 1 us from 50 us
* Until then the bias source's 10 MOhm leakage alone feeds the bias tree.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Ibias vdd ibias dc 10u pwl(0 0 50u 0 51u 10u)
Rbias vdd ibias 10Meg

* steady photocurrent
Iph 0 in dc 1u

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out
tran 5n 71u 0 5n
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_late_bias.txt vdiff sig_out ref_out
op
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_late_bias_op.txt vdiff sig_out ref_out
.endc
.end
