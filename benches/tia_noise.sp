tia_noise: tia alone, input-referred noise current
.include cells/tia.spice
.include cells/bias.spice
.include benches/tiabias.spice

* supply
Vdd vdd 0 {vdd}

* photodiode and load
Iph 0 in dc 0 ac 1
Cpd in 0 1p
Xdut in out pbias vdd 0 tia
Cload out 0 0.5p

.control
* 0.1 MHz steps, so the sweep ends on 20 MHz exactly
* one summary a point keeps each device's share for the lines below
noise v(out) Iph lin 191 1meg 20meg 1
setplot noise1
let noise_pa = vecmax(inoise_spectrum)*1e12
echo "noise_pa = $&noise_pa"

* shares of the bias and level-shift resistors at 1 MHz, referred to the input
let gain = onoise_spectrum/inoise_spectrum
let rb2 = onoise_r.xdut.xrb1.rbody^2 + onoise_r.xdut.xrb2.rbody^2 + onoise_r.xdut.xrb3.rbody^2 + onoise_r.xdut.xrb4.rbody^2
let rs2 = onoise_r.xdut.xrs1.rbody^2 + onoise_r.xdut.xrs2.rbody^2 + onoise_r.xdut.xrs3.rbody^2 + onoise_r.xdut.xrs4.rbody^2
let rs2 = rs2 + onoise_r.xdut.xrs5.rbody^2 + onoise_r.xdut.xrs6.rbody^2 + onoise_r.xdut.xrs7.rbody^2 + onoise_r.xdut.xrs8.rbody^2
let rb_pa = sqrt(rb2[0])/gain[0]*1e12
let rs_pa = sqrt(rs2[0])/gain[0]*1e12
echo "rb_noise_pa = $&rb_pa"
echo "rs_noise_pa = $&rs_pa"
.endc
.end
