kick: front end, dummy output and pbias under a 20 uA photocurrent pulse
.include cells/vantia.spice
.include benches/frontend.spice

* code 16
.param b0=0 b1=0 b2=0 b3=0 b4=1

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* photocurrent pulse, 20 uA from 2 to 12 us with 1 ns edges
Iph 0 in dc 0 pulse(0 20u 2u 1n 1n 10u 100u)

.control
save x1.ref_out x1.pbias x1.nbias outp outn
tran 5n 30u 0 5n

* take the levels just before the pulse
meas tran ref_before find v(x1.ref_out) at=2u
meas tran pbias_before find v(x1.pbias) at=2u
meas tran nbias_before find v(x1.nbias) at=2u
let ref_shift = abs(v(x1.ref_out)-ref_before)
let pbias_shift = abs(v(x1.pbias)-pbias_before)
let nbias_shift = abs(v(x1.nbias)-nbias_before)

* find the largest excursions over the pulse and after it
meas tran ref_peak max ref_shift from=2u to=30u
meas tran pbias_peak max pbias_shift from=2u to=30u

* skip 1 us after each edge, where the core's coupling and the
* post-amplifier's fast kick are still decaying, to read the part that
* pbias carries
meas tran ref_rise_wander max ref_shift from=3u to=12u
meas tran ref_fall_wander max ref_shift from=13u to=30u
meas tran nbias_rise_wander max nbias_shift from=3u to=12u
meas tran nbias_fall_wander max nbias_shift from=13u to=30u

* read outp - outn as the signal tia recovers from the falling edge
let vdiff = v(outp)-v(outn)
meas tran dark find vdiff at=2u
meas tran recover_200n find vdiff at=12.2u
meas tran recover_1u find vdiff at=13u

let ref_kick_mv = ref_peak*1000
let ref_wander_mv = max(ref_rise_wander, ref_fall_wander)*1000
let pbias_kick_mv = pbias_peak*1000
let nbias_wander_mv = max(nbias_rise_wander, nbias_fall_wander)*1000
echo "ref_kick_mv = $&ref_kick_mv"
echo "ref_wander_mv = $&ref_wander_mv"
echo "pbias_kick_mv = $&pbias_kick_mv"
echo "nbias_wander_mv = $&nbias_wander_mv"
let recovery_200n_mv = (recover_200n-dark)*1000
let recovery_1u_mv = (recover_1u-dark)*1000
echo "recovery_200n_mv = $&recovery_200n_mv"
echo "recovery_1u_mv = $&recovery_1u_mv"
.endc
.end
