lane_acquire: the loop acquiring a step from dark to 5 uA of average light
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled; light step at 0.1 ms with a 2 ns edge, no data
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1
Iph 0 in dc 0 pwl(0 0 100u 0 100.002u 5u)

.control
save @m.x1.xdc.xms.msky130_fd_pr__nfet_01v8[id]

* coarse steps, the loop settles over hundreds of microseconds
tran 1u 3m 0 5u
let sink = @m.x1.xdc.xms.msky130_fd_pr__nfet_01v8[id]

* final sink current, and the last time it leaves a 10 % band around it
meas tran sink_final avg sink from=2.8m to=3m
meas tran sink_peak max sink from=100u to=3m
let band_low = 0.9*sink_final
let band_high = 1.1*sink_final
meas tran enter_low when sink=$&band_low cross=last
let settled = enter_low
if sink_peak > band_high
  meas tran enter_high when sink=$&band_high cross=last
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
.endc
.end
