# vantia model

`vantia.va` is a Verilog-A model of the whole front end with the ports of
the cell `vantia`. Each corner has its own parameter card in `cards/`,
fitted from the front end's blocks with the core extracted. You can
simulate the front end with it in ngspice in a fraction of the time that
the transistors take, for example over a long pattern.

## Loading a card

Compile the model once with OpenVAF (`make model` writes
`build/model/vantia.osdi`), then load it before the netlist is read and
include the card of the corner that you want:

```
* receiver with the vantia model at tt
.control
pre_osdi build/model/vantia.osdi
.endc
.include model/cards/vantia_tt.spice

N1 in outp outn ibias trim0 trim1 trim2 trim3 trim4 vdd vss vantia_tt
```

The instance is an N device, its nodes are in the order of the ports
below, and its model is `vantia_CORNER`. Give the netlist the card's
supply (1.8 V at tt, ss and ff, 1.71 V at slow_cold, 1.89 V at fast_hot),
10 uA into `ibias` from `vdd`, the photodiode's 1 pF beside the
photocurrent source on `in`, and your own load on `outp` and `outn`.

| port | use |
|---|---|
| `in` | photocurrent in, positive into the pin |
| `outp`, `outn` | differential output, positive for a positive photocurrent |
| `ibias` | bias current in, 10 uA |
| `trim0` to `trim4` | trim code, 0 V or vdd, `trim4` the MSB, code 16 nominal |
| `vdd`, `vss` | supply |

## What the model holds

The figures below come from the bench `model` in `signoff run
signoff/vantia.toml` on this tree, each against the transistors at its
corner. That run fits the same cards that `make model-cards` wrote.

- The transimpedance and the response of both TIAs from their node
  equations, so a different photodiode capacitance moves the bandwidth as
  it does on the transistors (within 0.8 % with 1.5 pF at every corner).
- Each output's load resistor and own capacitance, so your load moves the
  bandwidth. With 1 pF on each output the model reads about 2 % more
  bandwidth than the transistors (2.2 % at most over the corners), because
  the pair's Miller conductance, which grows with the load, is held at its
  value with 0.5 pF.
- The input noise current (white, 1/f and the inverter's voltage noise),
  for `.noise` with the photocurrent source as input.
- The clipping of both TIAs and the post-amplifier's limiting, so an
  overload stays within the rails and recovers. After a 20 uA pulse the
  model recovers to 10 mV of its dark level within 1.7 % of the
  transistors' time, but it swings 1.3 to 1.8 times as far below that
  level on the way.
- The output offset of the fitted circuit (zero at the nominal corners),
  the trim DAC's step, the supply current and the bias pin's conductance.

The card is fitted at one supply, temperature and bias current. The model
does not follow a change in any of them, so use the card of the corner
that you simulate and leave `.temp` and the supply at its values.

The model holds up to 1 uA of average light. Above that its bandwidth does
not follow the transistors': with 2 uA at slow_cold it reads 20.94 MHz
against 16.96 MHz, and with 1 uA it is within 2.7 % (runs of the review of
the latest changes, in `doc/design_review.rst`). The item is listed as
pending (`model_light`).

## Fitting the cards again

`make model-cards` runs the bench `model` at every corner (`signoff sim
signoff/vantia.toml model --corner CORNER --samples 0`) and writes its
cards into `cards/`. The bench (`model.tcl`, fit in `fit.tcl`) prints
every fitted value and the model's figures beside the transistors', and
`doc/model-fit.rst` describes the fit.
