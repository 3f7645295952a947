noise_spectrum: front end, input-referred noise current from 10 kHz to 100 MHz
.include cells/vantia.spice
.include benches/frontend.spice

* code 16
.param b0=0 b1=0 b2=0 b3=0 b4=1

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* photodiode source
Iph 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) Iph dec 50 10k 100meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum

* find the highest density from 1 to 20 MHz
* The decade grid's last point in the band is 19.95 MHz, so this can read a
* little below the noise bench, whose linear sweep ends on 20 MHz.
let band = inoise_spectrum * (frequency ge 1e6) * (frequency le 20e6)
let peak_pa = vecmax(band)*1e12
echo "peak_pa = $&peak_pa"
.endc
.end
