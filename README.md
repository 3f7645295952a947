# vantia

vantia is a pseudo-differential photodiode receiver front end on SKY130. A
CMOS inverter with RF and CF in feedback turns the current of a 1 pF
photodiode into a voltage with 100 kOhm of transimpedance, flat past 20 MHz.
An identical dummy TIA, whose input carries a 1 pF MIM capacitor, gives a
reference that tracks the signal TIA's DC level over process, supply and
temperature. A resistively loaded NMOS pair with a gain of 2 takes the
difference of the two TIA outputs and drives 0.5 pF per side. An NMOS mirror
tree takes one bench bias current of 10 uA, sets the current of both TIAs and
of the pair, and sinks a fixed pedestal of 16 LSB from the signal input. A
5-bit binary-weighted current DAC sinks the trim current from the dummy
input, so code 16 balances the pedestal and the trim reaches both signs of
offset.

```
             +--- RF || CF ---+                  +--- RF || CF ---+
             |                |                  |                |
  in ---+----+--|>o-----------+ sig_out   ref_in +--|>o-----------+ ref_out
        |        tia          |             |        tia (dummy)  |
    pedestal      ^ pbias     |        Cpd 1 pF MIM    ^ pbias    |
                              |        trimdac b4..b0             |
                              +-------> postamp <-----------------+
  ibias -> bias: pbias, tails,          gain 2, 0.38 pF at each input
          pedestal, nbias            outp  outn  (0.5 pF load each)
```

The PMOS gate of each inverter is AC-coupled to the input and held at
`pbias` through a res_high_po, so the bias tree sets the TIA current at every
corner while both devices amplify in the band. A self-biased inverter would
lose most of its current at slow_cold (see `doc/self-biased-inverter.rst`).
Photocurrent flowing into `in` is positive, and a positive photocurrent makes
v(outp) - v(outn) positive.

The circuits are hand-written SPICE on sky130_fd_pr__nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, run from 1.71 to 1.89 V and from -40 to 85 C.
The signal and dummy TIAs are drawn as one common-centroid cell, `tia_core`,
from a Magic script that places the PDK's device generators
(`layout/tia_core.tcl`, see `doc/tia-core-layout.rst`). It is DRC and LVS
clean, and every front-end row is simulated with it extracted. The
post-amplifier, the bias tree and the DAC are simulated as schematics, with
junction areas and estimated wire loads.

## Results

Every figure below comes from one run on this tree. "vantia run" is
`signoff run signoff/vantia.toml` and "core run" is `signoff run
signoff/tia_core.toml` (the tables that they leave in
`build/signoff/NAME/spec/table.md`). Front-end figures are taken with the
core extracted and the other blocks as schematics. The tia rows of the
reference check are taken on the schematic `tia`. Corners are tt, ss and ff
at 27 C and 1.8 V, slow_cold (ss, 1.71 V, -40 C, passives high) and
fast_hot (ff, 1.89 V, 85 C, passives low).

| figure | limit | worst | where | netlist | run |
|---|---|---|---|---|---|
| transimpedance, front end | 85 to 115 kOhm | 88.57 / 109.99 kOhm | fast_hot / slow_cold | extracted core | vantia run |
| bandwidth of outp - outn | at least 20 MHz | 20.83 MHz | slow_cold | extracted core | vantia run |
| bandwidth, stretch | at least 25 MHz | 20.83 MHz (missed) | slow_cold | extracted core | vantia run |
| peaking | at most 0.5 dB | 0.247 dB | fast_hot | extracted core | vantia run |
| input noise, 1 to 20 MHz | at most 1.5 pA/rtHz | 1.278 pA/rtHz | tt | extracted core | vantia run |
| input noise, 1 to 20 MHz | at most 1.5 pA/rtHz | 1.239 pA/rtHz | tt | schematic core | vantia run, printed beside it |
| supply current | at most 400 uA | 374.4 uA | tt | extracted core | vantia run |
| untrimmed offset, sigma of 30 samples | at most 6 mV | 5.42 mV | tt | extracted core | vantia run |
| offset after trim, 10 samples a corner | at most 1 mV | 0.472 mV | slow_cold | extracted core | vantia run |
| offset after trim, 30 samples a corner | at most 1 mV | 0.506 mV | ff | extracted core | vantia run |
| offset after trim, stretch | at most 0.5 mV | 0.472 mV | slow_cold | extracted core | vantia run |
| wrong bits, 1 uA PRBS7 at 25 Mb/s | 0 | 0 | every corner | extracted core | vantia run |
| eye opening at the UI centre / one latency later | no row | 160.4 / 169.2 mV | slow_cold / fast_hot | extracted core | vantia run |
| phase margin of the TIA loop | at least 60 deg | 71.9 deg | fast_hot | extracted core | vantia run |
| start-up after a 1 us supply ramp, code 0 | at most 5 us | 3.06 us | slow_cold | extracted core | vantia run |
| start-up, 10 mismatch samples a corner | at most 5 us | 4.31 us | ff | extracted core | vantia run |
| start-up after a 10 us brown-out | at most 5 us | 7.71 us (missed, listed) | slow_cold | extracted core | vantia run |
| start-up with the bias 50 us late | at most 5 us | 8.95 us (missed, listed) | slow_cold | extracted core | vantia run |
| dummy output wander after a 20 uA pulse | at most 2 mV | 0.30 mV | slow_cold | extracted core | vantia run |
| post-amplifier gain | 1.8 to 2.2 | 1.936 / 2.159 | fast_hot / slow_cold | extracted core | vantia run |
| tail sink Vds, dark | at least 0.15 V | 0.195 V | slow_cold | extracted core | vantia run |
| tail sink Vds, 1 uA of light | at least 0.1 V | 0.120 V | slow_cold | extracted core | vantia run |
| model's bandwidth against the transistors' | at most 10 % | 0.34 % | slow_cold | model | vantia run |
| model's bandwidth | at least 20 MHz | 20.78 MHz | slow_cold | model | vantia run |
| PRBS15 with noise through the model, wrong bits | no row | 0 | every corner | model | `make pattern` |
| core alone: transimpedance | 85 to 115 kOhm | 88.51 / 110.01 kOhm | fast_hot / slow_cold | extracted core | core run |
| core area | | 11468 um2 (91.24 x 125.69 um) | | layout | core run |
| tia alone: transimpedance at tt | 99 to 101 kOhm | 100.02 kOhm | tt | schematic | vantia run |
| tia alone: bandwidth at tt, ss, ff | at least 20 MHz | 25.76 MHz | ff | schematic | vantia run |
| tia alone: peaking at tt, ss, ff | at most 0.5 dB | 0.128 dB | ss | schematic | vantia run |
| tia alone: input noise | at most 1.2 pA/rtHz | 0.876 pA/rtHz | tt | schematic | vantia run |
| tia alone: supply current | at most 80 uA | 75.2 uA, the tia's own supply only: the PMOS reference and its follower in `bias` (20 uA), which both TIAs share, are not counted | tt | schematic | vantia run |

The specification holds the noise on the schematic. CI judges it with the
core extracted (`noise_pa`), which reads higher, and the bench prints the
schematic core's figure beside it (`noise_schematic_pa`) and says which core
each came from. signoff labels every front-end row "met on the schematic",
because the post-amplifier, the bias tree and the DAC are not drawn yet.

The post-amplifier gain, both tail rows, the 30-sample trim run, the
start-up over mismatch, after a brown-out and with a late bias current,
the dummy's wander and the model's bandwidth are rows of the project's own, added where a review
showed that the specification's rows could pass a broken post-amplifier,
tail bias or start-up, draw too few mismatch samples, or miss a large
input's effect on the reference. The crossings of the ranges (for example
ss with low passives at 85 C) run outside CI with `make crossings`, which
records every figure in `sweeps/crossings.txt`, and the attempts at their
misses run with `make attempts` (`sweeps/attempts.txt`). The misses that
stay are listed in `signoff/pending` and described in `doc/crossings.rst`.
The start-up cases after a brown-out, with a late bias current and over
mismatch at one crossing share one cause, described in `doc/startup.rst`.

The front end's run ends SIGNOFF OPEN. Every row of the specification is
met in CI, the model's included, and `signoff/pending` holds three kinds of
item:

- out of reach after analysis and three recorded attempts, each with its
  best figure: the transimpedance at two crossings (no res_high_po RF fits
  both ends of the window, `doc/crossings.rst`) and the bandwidth at ff
  with high passives and 85 C (18.6 MHz, `make attempts`);
- the stretch bandwidth (20.83 MHz against 25 MHz at slow_cold);
- the start-up cases that wait for the start-up redesign, which comes
  next: the rows of the project's own after a brown-out and with a late
  bias current, which miss at slow_cold, and the start-up over mismatch at
  one crossing. Their shared cause and the rejected forms are in
  `doc/startup.rst`.

The core's own run ends SIGNOFF PASS.

Three planted faults, each a patch in `tests/faults/` that signoff applies
to a copy, must be caught: the second CF unit of the tia wired to vss
(caught by `tia_peaking`), a CF unit of the drawn core given to the dummy
side (caught by the core's LVS), and the PMOS reference sink drawn 20/1
instead of 40/1 (caught by `model_bandwidth`, the model's bandwidth at
least 20 MHz, a row of the project's own that comes with this fault).

The datasheet, `doc/datasheet.rst`, gives every row with its minimum,
typical and maximum over the corners, each marked schematic, extracted or
model with the run that made it, and includes the design note.

## Model

`model/vantia.va` is a Verilog-A model of the whole front end with the
ports of `vantia`, written as the circuit's node equations: each TIA's
input, output and PMOS gate nodes with the inverter's finite gain, RF as two
halves around its body capacitance, CF, and the post-amplifier's input as
its load; the post-amplifier's gain with two poles and a zero; the input
noise current (white, 1/f and the inverter's voltage noise); the output
offset and the trim DAC's step. `make model` compiles it with OpenVAF into
`build/model/vantia.osdi`.

The bench `model` (`scripts/model.tcl`, fit in `scripts/fit.tcl`) simulates
the front end's blocks at its corner with the core extracted, each loaded by
its real next stage, with a current into each TIA's input and into its
output. It fits every parameter from those runs (the node equations by
linear least squares, RF's body capacitance and the load's series RC by a
simplex, then the closed loop on the front end's own response), simulates
the model with the fitted card, and prints its figures beside the
transistors'. The row `model` holds `bandwidth_error_pct` within 10 % at
every corner. Its peaking differs from the transistors' by up to 0.034 dB
and its noise is up to 2.3 % low (the datasheet's section Model gives every
corner).

`make pattern` runs a PRBS15 at 25 Mb/s with the fitted input noise added
as a seeded points file through the model fitted at each corner, and
records the wrong bits and the eye in `sweeps/pattern.txt`.

## Getting started

You need ngspice 45, the SKY130A kit under `$PDK_ROOT`, Magic with the
kit's tech files, OpenVAF, Tcl 8.6 with tcllib, GNU make, and `signoff`, the
project's sign-off tool, which runs Magic, netgen and KLayout for DRC, LVS
and extraction. `signoff` is installed on the project's machines and is not
part of this repository. On a fresh machine, run:

```
make        # the front end at typical, with its figures printed
make test   # the Tcl tests, the core's layout and the model, then signoff run on every configuration in signoff/
```

Records and documents outside CI have targets of their own: `make
crossings`, `make attempts`, `make note` (the design note's figures),
`make pattern`, `make plots` (needs gnuplot with its pngcairo terminal, the
Debian package `gnuplot-nox`), `make plot` (the layout picture, KLayout's
Python module) and `make datasheet` (the characteristics table from the
last `make signoff`).

`make test` is the test command that CI calls through `.ci/run`, which also
installs the Debian packages it needs (`tcl`, `tcllib`, `make`).

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

`.ci/run` took 159 s on an 8-core machine from a clean clone with the
shared lock beside it and the packages already installed, the core's layout
and both sign-off runs included. In that run the front end's
spec rows took 84 s and its two faults 34 s. It has not been timed on 2
cores.

While you design, run one bench at one corner:

```
signoff sim signoff/vantia.toml ac --corner tt
```

## Blocks

| cell | ports | job |
|---|---|---|
| `vantia` | in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss | top level, connections only, and the dummy's 1 pF MIM |
| `tia_core` | in_sig out_sig in_ref out_ref pbias vdd vss | both TIAs as one drawn common-centroid cell, its netlist written from `tia` |
| `tia` | in out pbias vdd vss | inverter with AC-coupled PMOS gate, RF, CF, level-shift resistor; the reference check's cell |
| `postamp` | inp inn outp outn tailp tailn vdd vss | degenerated NMOS pair, res_high_po loads, 0.38 pF inputs |
| `bias` | ibias pbias tailp tailn ped nbias vdd vss | mirror tree, PMOS reference for pbias, DAC reference, 16-unit pedestal |
| `trimdac` | out b0 b1 b2 b3 b4 nbias vdd vss | 31 unit sinks in binary groups, switched by the trim pins |

Trim pins take 0 V or vdd, and b4 is the MSB. The bench bias current is
10 uA into `ibias` from a source with a finite output resistance.

## Benches

Each bench is a plain ngspice deck in `benches/` that loads a block with its
next stage and feeds it through a real source impedance, except `trim`,
`loop`, `noise` and `model`, which are Tcl scripts that write and run their
own decks.

| bench | what it measures |
|---|---|
| `tia_ac`, `tia_noise`, `tia_supply` | the tia alone between a 1 pF photodiode and a 0.5 pF load |
| `core_ac` | the extracted core alone, out_sig - out_ref, each output loaded with 0.5 pF (`signoff/tia_core.toml`) |
| `ac` | transimpedance at the TIA outputs, bandwidth and peaking at outp - outn, post-amplifier gain, tail Vds |
| `noise` | input-referred noise current of the front end from 1 to 20 MHz, once with the core as signoff netlists it and once with the schematic core (`scripts/noise.tcl`) |
| `supply` | supply current after settling |
| `offset` | outp - outn at code 16, dark |
| `trim` | the trim search (`scripts/trim.tcl`) in one ngspice session |
| `receive` | PRBS7 photocurrent at 25 Mb/s, sliced at the UI centre; also the latency from the pattern's first edge and the vertical eye opening at the UI centre and one latency later (`scripts/receive.tcl`) |
| `loop` | Tian's double injection at the signal inverter's output (`scripts/loop.tcl`) |
| `startup` | settling after a 1 us supply ramp under 1 uA of light at code 0 (`scripts/settle.tcl`) |
| `startup_brownout` | settling after the supply returns from a 10 us dip to 0 V, from the operating point, code 0, 1 uA of light |
| `startup_late_bias` | settling after a bias current that arrives 50 us after the supply, code 0, 1 uA of light |
| `kick` | the dummy's output and pbias under a 20 uA photocurrent pulse, and the signal TIA's recovery after it |
| `model` | fits the Verilog-A model from the blocks at the corner and compares it with the transistors (`scripts/model.tcl`) |
| `noise_spectrum`, `trim_sweep` | the noise spectrum from 10 kHz to 100 MHz and outp - outn over every trim code, for the datasheet's plots (no row) |
| `starter_op` | the self-biased starter inverter, kept as the reason for the current bias (`make starter`) |

The trim search sets codes with `alter` on the trim-pin sources and `op`,
never `reset`, so one mismatch sample stays drawn. It runs a successive
approximation from the top bit, checks the neighbours of that code, and
measures the first code again at the end.

## Repository

| folder | contents |
|---|---|
| `cells/` | one block a file |
| `benches/` | ngspice decks; `receive_source.spice` is generated by `scripts/prbs.tcl` |
| `scripts/` | Tcl: trim search, bench measurements, loop-break netlists, the core's netlist writer, the model fit, the records and plots |
| `model/` | `vantia.va`, the Verilog-A model |
| `layout/` | `tia_core.tcl`, the Magic script of the drawn core (`make layout` builds it into `build/layout/`); `plot.py` renders it for the docs (`make plot`, KLayout's Python module) |
| `signoff/` | `vantia.toml` and `tia_core.toml`, the locked limits files they include, `pending` |
| `tests/` | Tcl tests (`tclsh tests/run.tcl`), inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `sweeps/` | runs outside CI: `crossings.toml` and the record `crossings.txt` that `make crossings` writes; the attempts at the crossing misses as patches in `attempts/` and the record `attempts.txt` that `make attempts` writes; `design_note.txt` (`make note`) and `pattern.txt` (`make pattern`) |
| `doc/` | datasheet and its generated `characteristics.rst`, design note, design review, failure notes, the plots (`make plots`, `make plot`) |
