limamp_startup: limiting amplifier alone, settling of the tails after a supply ramp of 1 us and of 100 us
.include cells/limamp.spice

* supply ramp of 1 us, the inputs rise with it to the front end's output level
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
Vcm cm 0 dc 1.52 pwl(0 0 1u 1.52)
Xdut cm cm outp outn vdd 0 limamp
Cslp outp 0 50f
Csln outn 0 50f

* a second copy on a ramp of 100 us, where nothing but the start-up can
* lift the reference out of its state with no current
Vdds vdds 0 dc {vdd} pwl(0 0 100u {vdd})
Vcms cms 0 dc 1.52 pwl(0 0 100u 1.52)
Xslow cms cms outps outns vdds 0 limamp
Cslps outps 0 50f
Cslns outns 0 50f

.control
save vdd vdds xdut.o1p xdut.o1n xdut.x xslow.o1p xslow.o1n
tran 5n 110u 0 5n

* The drop across the first stage's loads stands for its tail current.
let drop = 2*v(vdd) - v(xdut.o1p) - v(xdut.o1n)
let drops = 2*v(vdds) - v(xslow.o1p) - v(xslow.o1n)
let last = length(drop) - 1
let final = drop[last]
let finals = drops[last]
let dev = abs(drop/final - 1)
let devs = abs(drops/finals - 1)

* Find the last time each drop was more than 1 % away from its final value
let k = last
while k > 0
  if dev[k] > 0.01
    break
  end
  let k = k - 1
end
let settle_us = max((time[k] - 1u)*1e6, 0)
let k = last
while k > 0
  if devs[k] > 0.01
    break
  end
  let k = k - 1
end
let settle_slow_us = max((time[k] - 100u)*1e6, 0)

let tail_drop_mv = final*1000
let tail_drop_slow_mv = finals*1000
let startup_gate_end = v(xdut.x)[last]
echo "settle_us = $&settle_us"
echo "settle_slow_us = $&settle_slow_us"
echo "tail_drop_mv = $&tail_drop_mv"
echo "tail_drop_slow_mv = $&tail_drop_slow_mv"
echo "startup_gate_end = $&startup_gate_end"
.endc
.end
