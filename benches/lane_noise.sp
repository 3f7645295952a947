lane_noise: input-referred noise current of the lane, dark and under 5 uA of light
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1 iavg=0
Iph 0 in dc {iavg} ac 1

.control
set wr_singlescale
set wr_vecnames

* dark
noise v(dp,dn) Iph lin 191 1meg 20meg 1
setplot noise1
let noise_pa = vecmax(inoise_spectrum)*1e12
echo "noise_pa = $&noise_pa"

* 5 uA of average light
alterparam iavg=5u
reset
noise v(dp,dn) Iph lin 191 1meg 20meg 1
setplot noise3
let noise_lit_pa = vecmax(inoise_spectrum)*1e12
echo "noise_lit_pa = $&noise_lit_pa"
.endc
.end
