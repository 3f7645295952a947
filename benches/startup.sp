startup: front end, supply ramp with 1 uA of photocurrent at code 0
.include cells/vantia.spice
.include benches/frontend.spice

* code 0, the far end from the pedestal, where the DAC reference errs most
.param b0=0 b1=0 b2=0 b3=0 b4=0

* supply ramp of 1 us, the bias current starts with it
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Ibias vdd ibias dc 10u pwl(0 0 1u 10u)
Rbias vdd ibias 10Meg

* steady photocurrent
Iph 0 in dc 1u

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out x1.nbias
tran 5n 12u 0 5n

* last time nbias comes up through 1 mV under its level at the end of the run
meas tran nbias_end find v(x1.nbias) at=12u
let nbias_band = nbias_end - 1m
meas tran nbias_in_band when v(x1.nbias)=nbias_band cross=last
let nbias_land_us = (nbias_in_band - 1u)*1e6
echo "nbias_land_us = $&nbias_land_us"
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup.txt vdiff sig_out ref_out
op
let vdiff = v(outp)-v(outn)
let sig_out = v(x1.sig_out)
let ref_out = v(x1.ref_out)
wrdata startup_op.txt vdiff sig_out ref_out
.endc
.end
