startup_slow_ramp: front end, supply ramp of 100 us with 1 uA of photocurrent at code 0
.include cells/vantia.spice
.include benches/frontend.spice

* code 0, as in the startup bench
.param b0=0 b1=0 b2=0 b3=0 b4=0

* supply ramp of 100 us, the bias current starts with it
Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
Ibias vdd ibias dc 10u pwl(0 0 100u 10u)
Rbias vdd ibias 10Meg

* steady photocurrent
Iph 0 in dc 1u

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out
tran 5n 111u 0 5n
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_slow_ramp.txt vdiff sig_out ref_out
op
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_slow_ramp_op.txt vdiff sig_out ref_out
.endc
.end
