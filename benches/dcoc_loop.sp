dcoc_loop: offset-cancellation loop gain, broken at the integrator's inputs
.include cells/vantia.spice
.include benches/dcoc_lane.spice

* The integrator's inputs are gates, so a voltage injected in series with
* them breaks the loop exactly. The DC loop stays closed.
Vinjp sensp outp dc 0 ac 0.5
Vinjn sensn outn dc 0 ac 0.5 180
Vsink in sink 0

* average light, set per sweep below
Iph 0 in dc 150n

.control
save outp outn sensp sensn

* loop gain at 1 Hz, its crossover (the high-pass corner) and phase margin
* 150nA of light
alter iph dc=150n
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1
let phase_margin_150na_deg = 180 + crossover_deg
let hp_corner_150na_khz = crossover/1000
let loop_gain_150na_db = dc_gain_db
echo "phase_margin_150na_deg = $&phase_margin_150na_deg"
echo "hp_corner_150na_khz = $&hp_corner_150na_khz"
echo "loop_gain_150na_db = $&loop_gain_150na_db"

* 1uA of light
alter iph dc=1u
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1
let phase_margin_1ua_deg = 180 + crossover_deg
let hp_corner_1ua_khz = crossover/1000
let loop_gain_1ua_db = dc_gain_db
echo "phase_margin_1ua_deg = $&phase_margin_1ua_deg"
echo "hp_corner_1ua_khz = $&hp_corner_1ua_khz"
echo "loop_gain_1ua_db = $&loop_gain_1ua_db"

* 5uA of light
alter iph dc=5u
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1
let phase_margin_5ua_deg = 180 + crossover_deg
let hp_corner_5ua_khz = crossover/1000
let loop_gain_5ua_db = dc_gain_db
echo "phase_margin_5ua_deg = $&phase_margin_5ua_deg"
echo "hp_corner_5ua_khz = $&hp_corner_5ua_khz"
echo "loop_gain_5ua_db = $&loop_gain_5ua_db"
.endc
.end
