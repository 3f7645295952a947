limamp_offset: limiting amplifier alone, input-referred offset
.include cells/limamp.spice

* supply
Vdd vdd 0 {vdd}

* Drive the inputs from the outputs through a gain of 1000, so the operating
* point settles at the input that nulls outp - outn. That input with its sign
* changed is the offset, read without the last stage limiting.
Vcm cm 0 1.52
Einp inp cm outn outp 500
Einn inn cm outp outn 500
Xdut inp inn outp outn vdd 0 limamp

* slicer inputs
Cslp outp 0 50f
Csln outn 0 50f

.control
save inp inn outp outn
op
let offset_mv = (v(inn)-v(inp))*1000
let residual_mv = (v(outp)-v(outn))*1000
echo "offset_mv = $&offset_mv"
echo "residual_mv = $&residual_mv"
.endc
.end
