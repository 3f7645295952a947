lane_loop: offset-cancellation loop gain, broken at the integrator's inputs
.include cells/vantia.spice

* The lane's three blocks, wired as in cells/lane.spice except that a
* voltage is injected in series with the integrator's inputs. They are
* gates, so the break is exact, and the DC loop stays closed.
Cpd in 0 1p
Xfe in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd 0 vantia
Xlim outp outn dp dn vdd 0 limamp
Xdc sensp sensn in en ibias vdd 0 dcoc
Cdp dp 0 50f
Cdn dn 0 50f
Vinjp sensp outp dc 0 ac 0.5
Vinjn sensn outn dc 0 ac 0.5 180

* supply, bias, code 16 and the loop enabled
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 vdd 1k
Ven en 0 {vdd}

* average light, set for each sweep below
Iph 0 in dc 150n

.control
save outp outn sensp sensn

* 150nA of average light
alter iph dc=150n
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_150na when loop_db=0 fall=1
meas ac crossover_deg_150na find loop_deg at=crossover_150na
meas ac dc_gain_db_150na find loop_db at=1
let phase_margin_150na_deg = 180 + crossover_deg_150na
let hp_corner_150na_khz = crossover_150na/1000
echo "phase_margin_150na_deg = $&phase_margin_150na_deg"
echo "hp_corner_150na_khz = $&hp_corner_150na_khz"
echo "loop_gain_150na_db = $&dc_gain_db_150na"

* 1uA of average light
alter iph dc=1u
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_1ua when loop_db=0 fall=1
meas ac crossover_deg_1ua find loop_deg at=crossover_1ua
meas ac dc_gain_db_1ua find loop_db at=1
let phase_margin_1ua_deg = 180 + crossover_deg_1ua
let hp_corner_1ua_khz = crossover_1ua/1000
echo "phase_margin_1ua_deg = $&phase_margin_1ua_deg"
echo "hp_corner_1ua_khz = $&hp_corner_1ua_khz"
echo "loop_gain_1ua_db = $&dc_gain_db_1ua"

* 5uA of average light
alter iph dc=5u
ac dec 20 1 100meg
let loop = -(v(outp)-v(outn))/(v(sensp)-v(sensn))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_5ua when loop_db=0 fall=1
meas ac crossover_deg_5ua find loop_deg at=crossover_5ua
meas ac dc_gain_db_5ua find loop_db at=1
let phase_margin_5ua_deg = 180 + crossover_deg_5ua
let hp_corner_5ua_khz = crossover_5ua/1000
echo "phase_margin_5ua_deg = $&phase_margin_5ua_deg"
echo "hp_corner_5ua_khz = $&hp_corner_5ua_khz"
echo "loop_gain_5ua_db = $&dc_gain_db_5ua"
.endc
.end
