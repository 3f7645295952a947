lane_receive: PRBS7 at 25 Mb/s at four light levels, sliced at 0 V at dp - dn
.include cells/vantia.spice
.include cells/lane.spice
.include benches/lane.spice

* code 16, loop enabled
.param b0=0 b1=0 b2=0 b3=0 b4=1 enable=1

* The pattern source is the front end's receive pattern of 0 to 1 uA, read
* as a voltage across 1 Ohm and scaled by the peak-to-peak current held on
* Vpp in volts. Before the pattern the light sits at its average, so the
* operating point starts the transient with the loop settled.
.subckt pattern in
.include benches/receive_source.spice
.ends
Xpat pat pattern
Rpat pat 0 1
Vpp pp 0 dc 1u
Bph 0 in I = time < 2u ? v(pp)/2 : v(pp)*v(pat)*1e6

.control
set wr_singlescale
set wr_vecnames
save dp dn x1.xfe.tailp x1.xfe.tailn
foreach level 0.3 1 3 10
  let ppv = $level*1e-6
  alter Vpp dc = $&ppv
  tran 0.5n 12.3u 0 0.5n
  let vdiff = v(dp)-v(dn)
  wrdata lane_receive_$level vdiff
end

* the post-amplifier's tail headroom during the 10 uA pattern
meas tran tailp_min min v(x1.xfe.tailp) from=2.2u to=12.3u
meas tran tailn_min min v(x1.xfe.tailn) from=2.2u to=12.3u
let tail_headroom_10u = tailp_min
if tailn_min < tailp_min
  let tail_headroom_10u = tailn_min
end
echo "tail_headroom_10u = $&tail_headroom_10u"
.endc
.end
