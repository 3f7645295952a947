startup_brownout: front end, supply dip to 0 V for 10 us with 1 uA of photocurrent at code 0
.include cells/vantia.spice
.include benches/frontend.spice

* code 0, as in the startup bench
.param b0=0 b1=0 b2=0 b3=0 b4=0

* fall in 1 us, hold 0 V for 10 us, ramp back in 1 us to full supply at 13 us
* The run starts from the operating point at full supply, which is where a
* normal power-up ends. The bias current collapses and returns with the supply.
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 2u 0 12u 0 13u {vdd})
Ibias vdd ibias dc 10u pwl(0 10u 1u 10u 2u 0 12u 0 13u 10u)
Rbias vdd ibias 10Meg

* steady photocurrent
Iph 0 in dc 1u

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out
tran 5n 33u 0 5n
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_brownout.txt vdiff sig_out ref_out
op
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_brownout_op.txt vdiff sig_out ref_out
.endc
.end
