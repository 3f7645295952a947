trim_sweep: front end, outp - outn and the TIA outputs at every trim code, dark, and the trim reach under the DAC reference's mismatch
.include cells/vantia.spice
.include benches/frontend.spice

* code 0, the sweep sets the pins with alter
.param b0=0 b1=0 b2=0 b3=0 b4=0

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* photodiode source, dark
Iph 0 in dc 0

* the kit's threshold matching coefficients in V um, read at the operating point
Vavtn avtn 0 {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
Vavtp avtp 0 {sw_mm_vth0_sky130_fd_pr__pfet_01v8}

.control
set wr_singlescale
set wr_vecnames
save outp outn x1.sig_out x1.ref_out avtn avtp

* keep the sweep in a plot of its own
* vdiff and tia start out of range, so a code that was never solved fails to parse.
setplot new
set sweep = $curplot
let code = vector(32)
let vdiff = 0*vector(32) + 1e31
let tia = 0*vector(32) + 1e31
let avtn = 0
let avtp = 0
let index = 0

* step the code from 0 to 31, b4 the MSB
* Each code is set with alter and solved with op, never reset, so a mismatch
* sample stays drawn through the sweep.
foreach b4 0 1
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alter etrim0 gain = $b0
          alter etrim1 gain = $b1
          alter etrim2 gain = $b2
          alter etrim3 gain = $b3
          alter etrim4 gain = $b4
          op
          let {$sweep}.vdiff[{$sweep}.index] = v(outp)-v(outn)
          let {$sweep}.tia[{$sweep}.index] = v(x1.ref_out)-v(x1.sig_out)
          let {$sweep}.avtn = v(avtn)
          let {$sweep}.avtp = v(avtp)
          let {$sweep}.index = {$sweep}.index + 1
          destroy
        end
      end
    end
  end
end

setplot $sweep
setscale code
wrdata trim_sweep.txt vdiff

* ends and centre of the sweep
let code0_mv = vdiff[0]*1000
let code16_mv = vdiff[16]*1000
let code31_mv = vdiff[31]*1000
echo "codes = $&index"
echo "code0_mv = $&code0_mv"
echo "code16_mv = $&code16_mv"
echo "code31_mv = $&code31_mv"

* LSB and reach at the TIA outputs
* Code 16 balances the pedestal, so the reach is 15 LSB up and 16 LSB down.
let lsb_mv = (tia[31]-tia[0])/31*1000
let reach_up = (tia[31]-tia[16])*1000
let reach_down = (tia[16]-tia[0])*1000
let reach_mv = reach_up
if reach_down < reach_up
  let reach_mv = reach_down
end
echo "lsb_mv = $&lsb_mv"
echo "reach_mv = $&reach_mv"

* smallest step at outp - outn in LSB, negative where the DAC is not monotonic
let steps = vdiff[1,31] - vdiff[0,30]
let smallest_step_lsb = vecmin(steps)/((vdiff[31]-vdiff[0])/31)
echo "smallest_step_lsb = $&smallest_step_lsb"

* DAC reference's devices
* XMR with the two feed sinks that mirror it, and the feed's PMOS pair, each
* on its own, then the diode's fingers, which share one shift.
set nfets = ( xmr xmns1 xmns2 )
set pfets = ( xmfd xmff )
let fingers = 46
let nfet_count = 0
foreach dev $nfets
  let nfet_count = nfet_count + 1
end
let single_count = nfet_count
foreach dev $pfets
  let single_count = single_count + 1
end
let sigma = vector(single_count + 1)
let lsb_moved = vector(single_count + 1)
* one spare entry, because ngspice will not index a vector of length 1
let own = vector(fingers + 1)
let ends = vector(3)

* threshold sigma of each device from the kit's matching model
let device = 0
foreach dev $nfets
  set width = "@m.x1.xbias.{$dev}.msky130_fd_pr__nfet_01v8[w]"
  set length = "@m.x1.xbias.{$dev}.msky130_fd_pr__nfet_01v8[l]"
  let w = $width*1e6
  let l = $length*1e6
  let sigma[device] = avtn*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)/sqrt(w*l)
  let device = device + 1
end
foreach dev $pfets
  set width = "@m.x1.xbias.{$dev}.msky130_fd_pr__pfet_01v8[w]"
  set length = "@m.x1.xbias.{$dev}.msky130_fd_pr__pfet_01v8[l]"
  let w = $width*1e6
  let l = $length*1e6
  let sigma[device] = avtp/sqrt(w*l)
  let device = device + 1
end
let w = @m.x1.xbias.xmd1.msky130_fd_pr__nfet_01v8[w]*1e6
let l = @m.x1.xbias.xmd1.msky130_fd_pr__nfet_01v8[l]*1e6
let sigma[single_count] = avtn*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)/sqrt(w*l*fingers)

* check the finger count against the feed current, at code 0
foreach pin etrim0 etrim1 etrim2 etrim3 etrim4
  alter $pin gain = 0
end
op
destroy
setplot $sweep
let finger = 0
let finger_sum = 0
while finger < fingers
  let finger = finger + 1
  set id = "@m.x1.xbias.xmd{$&finger}.msky130_fd_pr__nfet_01v8[id]"
  let finger_sum = finger_sum + $id
end
let feed = abs(@m.x1.xbias.xmff.msky130_fd_pr__pfet_01v8[id])
echo "trim_sweep: the diode's $&fingers fingers carry $&finger_sum A of the feed's $&feed A"
let finger_error = abs(finger_sum/feed - 1)
if finger_error > 1e-3
  echo "trim_sweep: the finger count is wrong, so no reach under mismatch is printed"
  quit 1
end

* LSB with each device's threshold moved by 1 mV on top of its own
let device = 0
foreach model $nfets $pfets xmd
  if device < nfet_count
    set delvto = "@m.x1.xbias.{$model}.msky130_fd_pr__nfet_01v8[delvto]"
  else
    set delvto = "@m.x1.xbias.{$model}.msky130_fd_pr__pfet_01v8[delvto]"
  end
  if device < single_count
    let own[0] = $delvto
    let moved = own[0] + 1e-3
    alter $delvto = $&moved
  else
    let finger = 0
    while finger < fingers
      let finger = finger + 1
      set delvto = "@m.x1.xbias.xmd{$&finger}.msky130_fd_pr__nfet_01v8[delvto]"
      let own[finger-1] = $delvto
      let moved = own[finger-1] + 1e-3
      alter $delvto = $&moved
    end
  end
  foreach bit 0 1
    foreach pin etrim0 etrim1 etrim2 etrim3 etrim4
      alter $pin gain = $bit
    end
    op
    let {$sweep}.ends[$bit] = v(x1.ref_out)-v(x1.sig_out)
    destroy
  end
  setplot $sweep
  let lsb_moved[device] = (ends[1]-ends[0])/31*1000
  if device < single_count
    let restore = own[0]
    alter $delvto = $&restore
  else
    let finger = 0
    while finger < fingers
      let restore = own[finger]
      let finger = finger + 1
      set delvto = "@m.x1.xbias.xmd{$&finger}.msky130_fd_pr__nfet_01v8[delvto]"
      alter $delvto = $&restore
    end
  end
  let device = device + 1
end

* worst point of the 3-sigma ellipse for the LSB
* Each device moves against the LSB in proportion to its share of the
* LSB's variance, which is the lowest LSB that the shifts can reach within
* 3 sigma taken together.
let share = (lsb_moved/lsb_mv - 1)/1e-3*sigma
let reference_sigma = sqrt(mean(share*share)*length(share))
let shift = -3*sigma*share/reference_sigma
let reference_sigma_pct = reference_sigma*100
echo "reference_sigma_pct = $&reference_sigma_pct"

* move every device to that point and read the reach
let device = 0
foreach model $nfets $pfets
  if device < nfet_count
    set delvto = "@m.x1.xbias.{$model}.msky130_fd_pr__nfet_01v8[delvto]"
  else
    set delvto = "@m.x1.xbias.{$model}.msky130_fd_pr__pfet_01v8[delvto]"
  end
  let moved = $delvto + shift[device]
  alter $delvto = $&moved
  let device = device + 1
end
let finger = 0
while finger < fingers
  let finger = finger + 1
  set delvto = "@m.x1.xbias.xmd{$&finger}.msky130_fd_pr__nfet_01v8[delvto]"
  let moved = $delvto + shift[single_count]
  alter $delvto = $&moved
end
let index = 0
foreach code 0 16 31
  alter etrim0 gain = 1
  alter etrim1 gain = 1
  alter etrim2 gain = 1
  alter etrim3 gain = 1
  alter etrim4 gain = 1
  if $code = 0
    alter etrim4 gain = 0
  end
  if $code < 31
    alter etrim0 gain = 0
    alter etrim1 gain = 0
    alter etrim2 gain = 0
    alter etrim3 gain = 0
  end
  op
  let {$sweep}.ends[{$sweep}.index] = v(x1.ref_out)-v(x1.sig_out)
  let {$sweep}.index = {$sweep}.index + 1
  destroy
end
setplot $sweep
let lsb_3sigma_mv = (ends[2]-ends[0])/31*1000
let reach_3sigma_mv = (ends[2]-ends[1])*1000
if ends[1]-ends[0] < ends[2]-ends[1]
  let reach_3sigma_mv = (ends[1]-ends[0])*1000
end
echo "lsb_3sigma_mv = $&lsb_3sigma_mv"
echo "reach_3sigma_mv = $&reach_3sigma_mv"
.endc
.end
