lane_supply: supply current of the lane at dark, from a settled transient
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled, dark
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1
Iph 0 in dc 0

.control
set wr_singlescale
set wr_vecnames
save vdd#branch
tran 10n 20u
meas tran idd avg vdd#branch from=18u to=20u
let supply_ua = -idd*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
