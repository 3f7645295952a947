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
(`layout/tia_core.tcl`, see `doc/tia-core-layout.rst`). Both TIAs see the
same diffusion ends, so the length of diffusion moves them alike. It is DRC
and LVS clean, and every front-end row is simulated with it extracted:
`make layout` draws it, extracts it with Magic and writes the netlist that
both sign-off runs simulate, each finger with the `sa` and `sb` of its
place in the diffusion, which Magic does not write. The post-amplifier,
the bias tree and the DAC are simulated as schematics, with junction areas
and estimated wire loads.

The DAC reference feeds about 1 uA from the NMOS mirror into a diode of
46 short fingers, so `nbias` lands about a microsecond after power-up with
no start-up circuit or timer (see `doc/startup.rst`).

## Receive lane

The top cell `lane` (`cells/lane.spice`) holds `vantia` unchanged, a
limiting amplifier `limamp` on its outputs and a DC offset-cancellation
loop `dcoc`, and hands a slicer a limited signal at `dp` and `dn` with the
average light and the offsets taken out.

```
                  +-------------------- dcoc ---------------------+
                  |  sink <- integrator (OTA, Cint) <- outp - outn |
                  v                                                |
  in ---+--> vantia (front end) --- outp, outn ---+---> limamp ---> dp, dn
        |                                         |     4 stages    (slicer, 50 fF each)
    photodiode                          limamp input, about 0.2 pF each
```

`limamp` is four resistively loaded NMOS pairs with tails from a
constant-gm reference whose resistor is drawn like the loads, so its gain
of 33 to 36 dB holds over the corners. `dcoc` integrates outp - outn on
8.3 pF with a slew-boosted OTA running on a few nanoamps, and drives a
degenerated NMOS sink on `in`. A keep-alive source pushes 40 to 80 nA into
`in` while `dcoc_en` is high, so the sink conducts at dark too, and
`dcoc_en` low turns the loop off for the trim search. The lane's ports are
in dp dn ibias trim0 trim1 trim2 trim3 trim4 dcoc_en vdd vss. See
`doc/lane.rst`, `doc/limamp.rst` and `doc/dcoc.rst`.

## Results

Every figure below comes from one run on this tree. "vantia run" is
`signoff run signoff/vantia.toml` and "core run" is `signoff run
signoff/tia_core.toml` (the tables that they leave in
`build/signoff/NAME/spec/table.md`). Front-end figures are taken with the
core extracted, each finger with its drawn `sa` and `sb`, and the other
blocks as schematics. The tia rows of the reference check are taken on the
schematic `tia`. Corners are tt, ss and ff at 27 C and 1.8 V, slow_cold
(ss, 1.71 V, -40 C, passives high) and fast_hot (ff, 1.89 V, 85 C, passives
low).

| figure | limit | worst | where | netlist | run |
|---|---|---|---|---|---|
| transimpedance, front end | 85 to 115 kOhm | 88.55 / 109.96 kOhm | fast_hot / slow_cold | extracted core | vantia run |
| bandwidth of outp - outn | at least 20 MHz | 20.84 MHz | slow_cold | extracted core | vantia run |
| bandwidth, stretch | at least 25 MHz | 20.84 MHz (missed) | slow_cold | extracted core | vantia run |
| peaking | at most 0.5 dB | 0.247 dB | fast_hot | extracted core | vantia run |
| bandwidth / peaking with each MIM's own plates taken out | at least 20 MHz / at most 0.5 dB | 21.29 MHz / 0.310 dB | slow_cold / fast_hot | extracted core less the plates | vantia run |
| input noise, 1 to 20 MHz | at most 1.5 pA/rtHz | 1.284 pA/rtHz | tt | extracted core | vantia run |
| input noise, 1 to 20 MHz | at most 1.5 pA/rtHz | 1.250 pA/rtHz | tt | schematic core | vantia run, printed beside it |
| supply current | at most 400 uA | 386.3 uA | tt | extracted core | vantia run |
| untrimmed offset, sigma of 30 samples | at most 6 mV | 4.23 mV | tt | extracted core | vantia run |
| offset after trim, 10 and 30 samples a corner | at most 1 mV | 0.627 mV | ff | extracted core | vantia run |
| offset after trim, stretch | at most 0.5 mV | 0.571 mV (missed, 2 of 50 searches) | slow_cold | extracted core | vantia run |
| trim reach at the TIA outputs, 3-sigma reference mismatch | at least 5.4 mV | 7.13 mV | ss | extracted core | vantia run |
| smallest DAC step, 30 samples | at least 0 LSB | 0.39 LSB | slow_cold | extracted core | vantia run |
| wrong bits, 1 uA PRBS7 at 25 Mb/s | 0 | 0 | every corner | extracted core | vantia run |
| eye opening at the UI centre / one latency later | no row | 160.7 / 168.2 mV | slow_cold / fast_hot | extracted core | vantia run |
| phase margin of the TIA loop | at least 60 deg | 70.8 deg | fast_hot | extracted core | vantia run |
| phase margin of the pbias follower loop | at least 60 deg | 90.6 deg | slow_cold | extracted core | vantia run |
| start-up after a 1 us supply ramp, code 0 | at most 5 us | 3.49 us | slow_cold | extracted core | vantia run |
| start-up, 10 mismatch samples a corner | at most 5 us | 3.55 us | slow_cold | extracted core | vantia run |
| start-up after a 10 us brown-out | at most 5 us | 3.41 us | slow_cold | extracted core | vantia run |
| start-up with the bias 50 us late | at most 5 us | 1.91 us | slow_cold | extracted core | vantia run |
| start-up after a 100 us supply ramp, from its end | at most 5 us | 0 us (settled within the ramp) | every corner | extracted core | vantia run |
| dummy output wander after a 20 uA pulse | at most 2 mV | 0.14 mV | fast_hot | extracted core | vantia run |
| post-amplifier gain | 1.8 to 2.2 | 1.926 / 2.150 | fast_hot / slow_cold | extracted core | vantia run |
| tail sink Vds, dark | at least 0.15 V | 0.189 V | slow_cold | extracted core | vantia run |
| tail sink Vds, 1 uA of light | at least 0.1 V | 0.115 V | slow_cold | extracted core | vantia run |
| model's bandwidth against the transistors' | at most 10 % | 0.50 % | slow_cold | model | vantia run |
| model's bandwidth | at least 20 MHz | 20.97 MHz | slow_cold | model | vantia run |
| model against the transistors, 1.5 pF photodiode / 1 pF loads | at most 3 % | 0.74 / 2.07 % | slow_cold / tt | model | vantia run |
| model's supply current against the transistors' | at most 1 % | 0 % | every corner | model | vantia run |
| model's outputs beyond the rails, 20 uA pulse | at most 1 mV | 0 mV | every corner | model | vantia run |
| PRBS15 with noise through the model, wrong bits | no row | 0 | every corner | model | `make pattern` |
| core alone: transimpedance | 85 to 115 kOhm | 88.48 / 109.98 kOhm | fast_hot / slow_cold | extracted core | core run |
| core alone: systematic offset, no mismatch | within 1.5 mV | under 1 nV | tt, slow_cold | extracted core | core run |
| core alone: halves' difference at 20 MHz | at most 0.3 % | 0.021 % | slow_cold | extracted core | core run |
| core alone: dummy output's share of a signal at 20 MHz | at most 0.3 % | 0.273 % | ss | extracted core | core run |
| core area | | 14622 um2 (115.23 x 126.89 um) | | layout | core run |
| tia alone: transimpedance at tt | 99 to 101 kOhm | 100.02 kOhm | tt | schematic | vantia run |
| tia alone: bandwidth at tt, ss, ff | at least 20 MHz | 25.76 MHz | ff | schematic | vantia run |
| tia alone: peaking at tt, ss, ff | at most 0.5 dB | 0.128 dB | ss | schematic | vantia run |
| tia alone: input noise | at most 1.2 pA/rtHz | 0.890 pA/rtHz | tt | schematic | vantia run |
| tia alone: supply current | at most 80 uA | 75.2 uA, the tia's own supply only: the PMOS reference and its follower in `bias` (20 uA), which both TIAs share, are not counted | tt | schematic | vantia run |
| lane: limiting amplifier gain | at least 32 dB | 33.20 dB | ff | extracted core | vantia run |
| lane: bandwidth of dp - dn, 1 uA of light | at least 20 MHz | 20.95 MHz | slow_cold | extracted core | vantia run |
| lane: high-pass corner, 0.15 / 5 uA of light | at most 5 kHz | 0.672 / 1.567 kHz | ff | extracted core | vantia run |
| lane: supply current at dark | at most 450 uA | 442.1 uA | tt | extracted core | vantia run |
| lane: input noise at dark, 1 to 20 MHz | at most 1.5 pA/rtHz | 1.310 pA/rtHz (1.377 at 5 uA of light) | tt | extracted core | vantia run |
| lane: residual offset at outp - outn, 5 uA of light, 10 samples a corner | at most 5 mV | 4.03 mV | slow_cold | extracted core | vantia run |
| lane: acquisition from dark to 5 uA | at most 2 ms | 0.279 ms | slow_cold | extracted core | vantia run |
| lane: loop phase margin, 0.15 to 5 uA | at least 60 deg | 71.0 deg | ff | extracted core | vantia run |
| lane: wrong bits, PRBS7 at 25 Mb/s, 0.3 to 10 uA peak to peak, sliced at 0 V | 0 | 0 | every corner | extracted core | vantia run |
| lane: limamp reference start-up | at most 5 us | 0.108 us | slow_cold | schematic | vantia run |

The specification holds the noise on the schematic. CI judges it with the
core extracted (`noise_pa`), which reads higher, and the bench prints the
schematic core's figure beside it (`noise_schematic_pa`) and says which core
each came from. signoff labels every front-end row "met on the schematic",
because the post-amplifier, the bias tree and the DAC are not drawn yet.

Magic's extraction counts the met4 over each MIM's own bottom plate as
plate-to-plate capacitance on top of the device's value (53.18 fF on the
coupling capacitor, 1.05 fF on a CF unit). The project's netlist of the
core keeps that capacitance as separate elements, so the bench `ac_plates`
can take it out, and the rows `bandwidth_without_plates` and
`peaking_without_plates` hold the front end without it. The item stays on
`signoff/pending` as the extraction's (see `doc/tia-core-layout.rst`).

The post-amplifier gain, both tail rows, the 30-sample trim run, the trim
reach and the DAC's monotonicity, every start-up case beyond the 1 us ramp,
the pbias follower's margin, the dummy's wander, the plate-free rows, the
model's rows beyond its bandwidth error and the core's offset, halves and
share rows are rows of the project's own, added where a review showed that
the specification's rows could pass a broken post-amplifier, tail bias,
trim, start-up, layout or model, draw too few mismatch samples, or miss a
large input's effect on the reference. The crossings of the ranges (for
example ss with low passives at 85 C) run outside CI with `make crossings`,
which records every figure in `sweeps/crossings.txt`, and the attempts at
their misses run with `make attempts` (`sweeps/attempts.txt`). The misses
that stay are listed in `signoff/pending` and described in
`doc/crossings.rst`.

Both runs end SIGNOFF PASS. Every row of the specification is met in CI,
the model's included, and every item on `signoff/pending` is printed and
not judged:

- out of reach after analysis and three recorded attempts, each with its
  best figure: the transimpedance with high passives at 85 C and with low
  passives at -40 C, and the bandwidth with high passives at 85 C, at
  every transistor corner (no res_high_po RF fits both ends of the
  transimpedance window, `doc/crossings.rst`; `make attempts`);
- the peaking and the bandwidth at two crossings over mismatch samples,
  found by the review of the latest changes (`make crossings`,
  `doc/design_review.rst`);
- the stretch rows: bandwidth (20.84 MHz against 25 MHz at slow_cold) and
  the residual after trim (0.571 mV against 0.5 mV, 2 of 50 searches at
  slow_cold), which a 5-bit DAC that must hold the trim reach at ss with
  low passives and -40 C cannot meet (`doc/startup.rst`);
- `mim_plate_extraction`, a 'tool:' item for the plate capacitance above;
- the model's bandwidth under more than 1 uA of average light;
- the dummy's supply coupling, held for the supply rejection work;
- two open cases of the lane found by its review: the loop's slow start
  after `dcoc_en` rises or at power-up (2 to 10 ms, with wrong bits
  meanwhile), and the limiting amplifier's gain over mismatch
  (`doc/design_review.rst`);
- two targets of the lane that are not met (the limiting amplifier's
  current and the lane's supply at dark, both under their limits), and
  the lane's offset bench running its mismatch samples at code 16.

Four planted faults, each a patch in `tests/faults/` that signoff applies
to a copy, must be caught: the second CF unit of the tia wired to vss
(caught by `tia_peaking`), a CF unit of the drawn core given to the dummy
side (caught by the core's LVS), the PMOS reference sink drawn 20/1
instead of 40/1 (caught by `model_bandwidth`, the model's bandwidth at
least 20 MHz, a row of the project's own that comes with this fault), and
the offset loop's sense inputs swapped in `lane`, which turns the loop into
positive feedback (caught by `lane_offset`).

The datasheet, `doc/datasheet.rst`, gives every row with its minimum,
typical and maximum over the corners, each marked schematic, extracted or
model with the run that made it, and includes the design note.

## Model

`model/vantia.va` is a Verilog-A model of the whole front end with the
ports of `vantia`, written as the circuit's node equations: each TIA's
input, output and PMOS gate nodes with the inverter's finite gain and its
clipping, RF as two halves around its body capacitance, CF, and the
post-amplifier's input as its load; the post-amplifier as a
transconductance with three poles and three zeros that steers its tail
current into each output's load resistor and own capacitance, so that
your load moves the model; the input noise current (white, 1/f and the
inverter's voltage noise); the output offset, the trim DAC's step and the
supply current. `make model` compiles it with OpenVAF into
`build/model/vantia.osdi`, and `model/README.md` says how to load it.

The bench `model` (`model/model.tcl`, fit in `model/fit.tcl`) simulates the
front end's blocks at its corner with the core extracted, each loaded by
its real next stage, with a current into each TIA's input, PMOS gate and
output, into the post-amplifier's output, and DC sweeps for the limits. It
fits every parameter from those runs, simulates the model with the fitted
card, and prints its figures beside the transistors', also with a 1.5 pF
photodiode, with 1 pF loads and under a 20 uA pulse, none of which the fit
sees. `make model-cards` runs it at each corner and writes the cards that
the chip team loads into `model/cards/` (generated, do not edit). With
1 pF loads the model reads about 2 % more bandwidth than the transistors,
and after an overload it swings further below its dark level than they do
while it recovers in the same time (`doc/model-fit.rst`). It holds up to
1 uA of average light. Above that it reads more bandwidth than the
transistors (20.94 against 16.96 MHz with 2 uA at slow_cold, in the runs of
the review in `doc/design_review.rst`).

`make pattern` runs a PRBS15 at 25 Mb/s with the fitted input noise added
as a seeded points file through the model fitted at each corner, and an
overload burst that the model must recover from within the rails, and
records the wrong bits and the eye in `sweeps/pattern.txt`.

## Getting started

You need ngspice 45, the SKY130A kit under `$PDK_ROOT`, Magic with the
kit's tech files, OpenVAF, Tcl 8.6 with tcllib, GNU make, and `signoff`, the
project's sign-off tool, which runs Magic, netgen and KLayout for DRC, LVS
and extraction. `signoff` is installed on the project's machines and is not
part of this repository. On a fresh machine, run:

```
make        # the core's layout, then the front end at typical with its figures printed
make test   # the Tcl tests, the core's layout and the model, then signoff run on every configuration in signoff/
```

Records and documents outside CI have targets of their own: `make
crossings`, `make attempts`, `make note` (the design note's figures),
`make pattern`, `make model-cards`, `make plots` (needs gnuplot with its pngcairo terminal, the
Debian package `gnuplot-nox`), `make plot` (the layout picture, KLayout's
Python module) and `make datasheet` (the characteristics table from the
last `make signoff`, which it asks for when its tables are missing).

`make test` is the test command that CI calls through `.ci/run`, which also
installs the Debian packages it needs (`tcl`, `tcllib`, `make`).

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

`.ci/run` took 413 s of wall time on an 8-core machine from a clean clone
with an empty HOME and the packages already installed, the core's layout,
the receive lane's benches and both sign-off runs included. In that run the
front end's and the lane's spec rows took 279 s and their three faults
81 s. It has not been timed on 2 cores.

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
| `lane` | in dp dn ibias trim0 trim1 trim2 trim3 trim4 dcoc_en vdd vss | top level of the receive lane, connections only |
| `limamp` | inp inn outp outn vdd vss | constant-gm reference, four NMOS pairs with res_high_po loads |
| `dcoc` | sensp sensn sink en ibias vdd vss | slew-boosted OTA integrator on Cint, degenerated NMOS sink and keep-alive source on `sink`, enable switches |

Trim pins take 0 V or vdd, and b4 is the MSB. The bench bias current is
10 uA into `ibias` from a source with a finite output resistance.

## Benches

Each bench is a plain ngspice deck in `benches/` that loads a block with its
next stage and feeds it through a real source impedance, except `trim`,
`loop`, `pbias_loop`, `noise` and `model`, which are Tcl scripts that write
and run their own decks.

| bench | what it measures |
|---|---|
| `tia_ac`, `tia_noise`, `tia_supply` | the tia alone between a 1 pF photodiode and a 0.5 pF load |
| `core_ac` | the extracted core alone, out_sig - out_ref, each output loaded with 0.5 pF: transimpedance, systematic offset, the halves' difference and the dummy output's share of a signal at 20 MHz, and the bandwidth and peaking without the MIM plates (`signoff/tia_core.toml`) |
| `ac` | transimpedance at the TIA outputs, bandwidth and peaking at outp - outn, post-amplifier gain, tail Vds |
| `noise` | input-referred noise current of the front end from 1 to 20 MHz, once with the core as signoff netlists it and once with the schematic core (`scripts/noise.tcl`) |
| `supply` | supply current after settling |
| `offset` | outp - outn at code 16, dark |
| `trim` | the trim search (`scripts/trim.tcl`) in one ngspice session |
| `receive` | PRBS7 photocurrent at 25 Mb/s, sliced at the UI centre; also the latency from the pattern's first edge and the vertical eye opening at the UI centre and one latency later (`scripts/receive.tcl`) |
| `ac_plates` | bandwidth and peaking of outp - outn with and without each MIM's own plate capacitance in the core's netlist |
| `loop` | Tian's double injection at the signal inverter's output (`scripts/loop.tcl`) |
| `pbias_loop` | Tian's double injection at the pbias follower's source, front end in place at code 16 (`scripts/pbias_loop.tcl`) |
| `startup` | settling after a 1 us supply ramp under 1 uA of light at code 0 (`scripts/settle.tcl`) |
| `startup_brownout` | settling after the supply returns from a 10 us dip to 0 V, from the operating point, code 0, 1 uA of light |
| `startup_late_bias` | settling after a bias current that arrives 50 us after the supply, code 0, 1 uA of light |
| `startup_slow_ramp` | settling after a 100 us supply ramp, counted from its end, code 0, 1 uA of light |
| `kick` | the dummy's output and pbias under a 20 uA photocurrent pulse, and the signal TIA's recovery after it |
| `model` | fits the Verilog-A model from the blocks at the corner and compares it with the transistors (`model/model.tcl`) |
| `trim_sweep` | outp - outn over every trim code: the LSB and reach at the TIA outputs, the reach with the DAC reference at its 3-sigma mismatch, and the smallest step |
| `noise_spectrum` | the noise spectrum from 10 kHz to 100 MHz, for the datasheet's plot (no row) |
| `starter_op` | the self-biased starter inverter, kept as the reason for the current bias (`make starter`) |
| `lane_ac`, `lane_supply`, `lane_noise` | the lane: limamp gain, bandwidth of dp - dn and high-pass corner under light; supply at dark; input noise at dark and under light |
| `lane_offset`, `lane_acquire`, `lane_loop` | the offset loop on the lane: residual offset and keep-alive, acquisition from dark to 5 uA, loop gain broken at the integrator's inputs |
| `lane_receive` | PRBS7 at 25 Mb/s at 0.3, 1, 3 and 10 uA peak to peak, sliced at 0 V at dp - dn (`scripts/lane_receive.tcl`) |
| `limamp_ac`, `limamp_offset`, `limamp_startup` | the limiting amplifier alone: gain, stage poles, input capacitance, offset, and its reference's start-up |

The trim search sets codes with `alter` on the trim-pin sources and `op`,
never `reset`, so one mismatch sample stays drawn. It runs a successive
approximation from the top bit, checks the neighbours of that code, and
measures the first code again at the end.

## Repository

| folder | contents |
|---|---|
| `cells/` | one block a file |
| `benches/` | ngspice decks; `receive_source.spice` is generated by `scripts/prbs.tcl` |
| `scripts/` | Tcl: trim search, bench measurements, loop-break netlists, the core's finger plan and netlist writers, the records and plots |
| `model/` | `vantia.va`, the Verilog-A model; its bench and fit (`model.tcl`, `fit.tcl`); the fitted cards in `cards/` and their writer `cards.tcl` (`make model-cards`); a guide to loading a card |
| `layout/` | `tia_core.tcl`, the Magic script of the drawn core, and `extract.tcl`, its extraction (`make layout` builds both into `build/layout/`, and `scripts/extracted.tcl` writes the netlist with each finger's `sa` and `sb`); `plot.py` renders it for the docs (`make plot`, KLayout's Python module) |
| `signoff/` | `vantia.toml` and `tia_core.toml`, the locked limits files they include, `pending` |
| `tests/` | Tcl tests (`tclsh tests/run.tcl`), inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `sweeps/` | runs outside CI: `crossings.toml` and the record `crossings.txt` that `make crossings` writes; the rejected forms of the DAC reference as patches in `dac_reference/` (see `doc/startup.rst`); the attempts at the crossing misses as patches in `attempts/` and the record `attempts.txt` that `make attempts` writes; `design_note.txt` (`make note`) and `pattern.txt` (`make pattern`) |
| `doc/` | datasheet and its generated `characteristics.rst`, design note, design review, failure notes, the plots (`make plots`, `make plot`) |
