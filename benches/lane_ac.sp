lane_ac: limamp gain, bandwidth of dp - dn and the high-pass corner under light
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled, 1 uA of average light
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1 iavg=1u
Iph 0 in dc {iavg} ac 1

.control
set wr_singlescale
set wr_vecnames
save dp dn x1.outp x1.outn

* loop settled at 1 uA of average light
ac dec 40 1 1g
let zd = v(dp)-v(dn)
let zo = v(x1.outp)-v(x1.outn)
meas ac zmid find vm(zd) at=100k
meas ac zomid find vm(zo) at=100k
meas ac f3db when vm(zd)=zmid/1.4125375 fall=1
meas ac fhp_1u when vm(zd)=zmid/1.4125375 rise=1
let limamp_gain_db = 20*log10(zmid/zomid)
let bandwidth_mhz = f3db/1e6
let hp_1u_khz = fhp_1u/1e3
echo "limamp_gain_db = $&limamp_gain_db"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "hp_1u_khz = $&hp_1u_khz"

* the corner at the ends of the light range
alterparam iavg=0.15u
reset
ac dec 40 1 1meg
let zd = v(dp)-v(dn)
meas ac zmid_low find vm(zd) at=100k
meas ac fhp_low when vm(zd)=zmid_low/1.4125375 rise=1
let hp_low_khz = fhp_low/1e3
echo "hp_low_khz = $&hp_low_khz"

alterparam iavg=5u
reset
ac dec 40 1 1meg
let zd = v(dp)-v(dn)
meas ac zmid_high find vm(zd) at=100k
meas ac fhp_high when vm(zd)=zmid_high/1.4125375 rise=1
let hp_high_khz = fhp_high/1e3
echo "hp_high_khz = $&hp_high_khz"
.endc
.end
