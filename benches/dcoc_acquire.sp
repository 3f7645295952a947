dcoc_acquire: offset loop acquiring a step from dark to 5 uA of average light
.include cells/vantia.spice
.include benches/dcoc_lane.spice

Vsensp outp sensp 0
Vsensn outn sensn 0
Vsink in sink 0

* light step at 0.1 ms with a 2 ns edge, no data
Iph 0 in dc 0 pwl(0 0 100u 0 100.002u 5u)

.control
save outp outn xdc.int i(vsink)

* coarse steps, the loop settles over hundreds of microseconds
tran 1u 4m 0 5u

* final sink current, and the last time it leaves a 10 % band around it
meas tran sink_final avg i(vsink) from=3.8m to=4m
meas tran sink_peak max i(vsink) from=100u to=4m
let band_low = 0.9*sink_final
let band_high = 1.1*sink_final
meas tran enter_low when i(vsink)=$&band_low cross=last
let settled = enter_low
if sink_peak > band_high
  meas tran enter_high when i(vsink)=$&band_high cross=last
  if enter_high > settled
    let settled = enter_high
  end
end
let acquire_ms = (settled - 100u)*1000
let sink_final_ua = sink_final*1e6
let overshoot_pct = 100*(sink_peak/sink_final - 1)
echo "acquire_ms = $&acquire_ms"
echo "sink_final_ua = $&sink_final_ua"
echo "overshoot_pct = $&overshoot_pct"

* write the sink current and the integrator output for the note
let sink = i(vsink)
let gate = v(xdc.int)
let vdiff = v(outp)-v(outn)
wrdata dcoc_acquire.txt sink gate vdiff
.endc
.end
