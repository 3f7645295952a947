trim_sweep: front end, outp - outn at every trim code, dark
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

.control
set wr_singlescale
set wr_vecnames
save outp outn

* keep the sweep in a plot of its own
* vdiff starts out of range, so a code that was never solved fails to parse.
setplot new
set sweep = $curplot
let code = vector(32)
let vdiff = 0*vector(32) + 1e31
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
.endc
.end
