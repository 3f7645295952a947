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
noise v(out) Iph lin 191 1meg 20meg
setplot noise1
let noise_pa = vecmax(inoise_spectrum)*1e12
echo "noise_pa = $&noise_pa"
.endc
.end
