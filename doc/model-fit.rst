Model fit
=========

The Verilog-A model (``model/vantia.va``) is written as the circuit's node
equations. Each TIA has its input, output and PMOS gate nodes, RF as two
halves around its body capacitance, CF, the AC-coupled PMOS and the
post-amplifier's input as a series RC load. The NMOS's current bends with
its gate voltage, the inverter's current can move from its operating point
by at most its bias current, and its output is clamped where the
transistors clip. The post-amplifier is a
transconductance with three poles and three zeros, which steers the loads'
current into each output's load resistor and own capacitance, so a load on
``outp`` and ``outn`` acts on the model as it does on the transistors.

The bench ``model`` (``model/model.tcl``, fit in ``model/fit.tcl``) fits
it at its corner from the front end's blocks with the core extracted:

* each TIA from AC currents into its input, its PMOS gate and its output,
  by linear least squares on the three node equations, with RF's body
  capacitance and the series RC found by a simplex around it;
* each output's load resistor and capacitance from a current into
  ``outp`` below 3 MHz;
* the post-amplifier from the signal TIA's output to the current into the
  loads, by linear least squares reweighted by the last denominator;
* the pair's limiting from a DC sweep of the photocurrent to 20 uA, the
  NMOS's curvature from a DC sweep of a current into the signal PMOS gate,
  and the inverter's clipped levels from 20 uA into and out of the input;
* offset, trim step, supply current and the bias pin from operating
  points, and the input noise from ``.noise``.

It then simulates the model with the fitted card and prints its figures
beside the transistors': the bandwidth on the bench it was fitted on, with
a 1.5 pF photodiode and with 1 pF on each output (neither of which the fit
sees), the supply current, and a 20 uA, 2 us photocurrent pulse with its
recovery. The rows ``model``, ``model_bandwidth``, ``model_photodiode``,
``model_load``, ``model_supply`` and ``model_rails`` hold them.

The fit failed in the ways below. The runs of the first four were made
while the fit was written and are not kept, so those entries give causes
and fixes only, apart from the dummy's share in the third, which is read
from the current run. The figures that the later entries give before
their fixes were made on the earlier layout of the core, before its
redraw, the new DAC reference and the post-amplifier's 8 % mend. The
current run, which gives the figures after each fix, is the bench
``model`` in ``signoff run signoff/vantia.toml`` on this tree.

One drive could not tell the TIA's admittances apart
  With a current into the input alone, the output follows the input by the
  inverter's gain over most of the band, so the input's admittance and
  RF's enter the equations almost in a fixed ratio. A linear least-squares
  fit returned a negative gm on exact synthetic data, and its normal
  equations lost the rest to rounding.

  Fix: each TIA is also driven at its output, and the fit solves the node
  equations of every drive together by modified Gram-Schmidt on scaled
  columns. On exact synthetic data it returns every parameter
  (``tests/test_fit.tcl``).

A lumped RF and CF could not follow the loop past 20 MHz
  RF's body capacitance makes the feedback a distributed line, and the
  post-amplifier's degenerated input acts as a capacitance in series with a
  conductance. With a lumped RF, CF and load, the model's TIA read a
  bandwidth several percent off the transistors'.

  Fix: the model carries RF as two halves around a middle capacitance and a
  series RC at each TIA's output. These enter the equations nonlinearly and
  are found by a simplex, each step a linear fit of the other twelve.

The dummy's output moves with the signal
  Above about 10 MHz the pair's gates couple the dummy's output to the
  signal through the shared tails, and the dummy's closed loop answers.
  At tt ``ref_out`` reaches 16 % of ``sig_out`` between 40 and 60 MHz, so
  ``ref_out - sig_out`` is not the signal TIA's output alone. A
  post-amplifier fitted on that difference, fed by a model whose dummy
  stays still, read the front end's bandwidth low.

  Fix: the post-amplifier is fitted from the signal TIA's output alone, so
  the coupling is part of its response.

The model's operating point failed
  The trim pins are read as fractions of the supply. On the first Newton
  step the supply is still at 0 V, the division gave NaN, and no operating
  point was found.

  Fix: the supply in that division has a floor of 0.1 V.

The outputs ignored their load
  The outputs were ideal voltage sources, so a load moved nothing. With
  1 pF on each output the transistors read 19.05 MHz at slow_cold and the
  model 20.78 MHz (+9.1 %).

  Fix: each output is its load resistor to ``vdd``, its own capacitance
  and a current sink steered by the pair, fitted from a current into
  ``outp`` with the inputs quiet (2843 Ohm and 403 fF at slow_cold). The
  post-amplifier's response is fitted as a transconductance into that
  stage. With 1 pF the model reads 19.62 MHz against 19.23 MHz at
  slow_cold (2.01 %) and 22.42 against 21.97 MHz at tt (2.07 %). The model
  stays about 2 % fast at every corner (2.20 % at most, at ff). A heavier
  load lowers the output pole, which raises the Miller conductance that the
  pair's gate-drain capacitance puts on the TIA outputs. In a run of the
  bench's signal deck at tt on the earlier layout, with ``v(sig_out)``
  written for the 1 pF case (not kept), the signal TIA's output fell by
  1.5 % near 25 MHz, while the transconductance
  into the output stage stayed within 0.3 % up to 25 MHz. The model's TIA
  load is the one fitted with 0.5 pF.

The signal TIA's fitted values were not the circuit's
  The fit ended with a refinement of the signal TIA and the post-amplifier
  together on the front end's response. It moved the signal TIA's
  elements to absorb the post-amplifier fit's error, and set gm_p to
  0.407 mS at tt (0.279 mS at slow_cold) while the identical dummy fitted
  0.909 mS, RF's middle capacitance to 7.1 fF against 49.9 fF, and CC to
  0.72 pF against 1.215 pF in the design note of that time. Both TIAs had
  CC low, because with no current into the PMOS gate its node equation has
  no source term, so CC, RB and the gate's capacitances were known only as
  ratios. With a 1.5 pF photodiode the model read 4.8 % low at tt.

  Fix: a current into each PMOS gate is a third drive (the bench writes a
  copy of the extracted core with ``gp_sig`` and ``gp_ref`` as ports), no
  TIA element is refined on the front end's response, and the
  post-amplifier carries three poles and three zeros, which follow the
  dummy's answer to the coupling within 0.86 % at tt. The two TIAs now
  agree at tt, with gm_p 0.893 mS and CC 1.274 pF on both sides and RF's
  middle capacitance 61.3 and 64.6 fF. At slow_cold gm_p is 0.981 and
  0.980 mS against the design note's 0.996 mS. With a 1.5 pF photodiode
  the model is within 0.55 % at tt and 0.74 % at slow_cold.

A post-amplifier of two poles and a zero had a pole in the right half-plane
  Once the output stage was taken out of the post-amplifier's response,
  what is left is nearly flat to 10 MHz, dips where the dummy answers the
  coupling (by 11 % near 48 MHz at tt, from the signal deck of the current
  run divided by the fitted output stage) and rises above 100 MHz. Two
  poles and a zero returned p1 = -0.21 ns at tt, and the fit stopped.

  Fix: three poles and three zeros, with the Hurwitz condition checked on
  the fitted denominator. The least squares are weighted again by the last
  denominator, so that the points above 100 MHz do not outweigh the band.

The supply current counted the bias twice
  ``idd`` held the bench's whole supply current, which includes the 10 uA
  of bias that the bench draws from ``vdd`` into ``ibias``, and the bias
  pin sank that current again, so the model read 10.1 uA high.

  Fix: ``idd`` is the supply current less the bias pin's current and the
  loads' currents, which the output stage draws itself. The model now
  reads the transistors' supply current at every corner (386.26 uA at tt).

The model had no limits
  The node equations were linear, so 20 uA drove ``outp`` to 3.58 V and
  ``outn`` to -0.53 V, beyond the rails.

  Fix: the inverter's current can move from its operating point by at
  most its bias current (a tanh), and a clamp of 10 mS with a 5 mV knee
  holds each TIA output at the levels where the transistors clip with
  20 uA into and out of the input. The pair steers the loads' current with
  ``f(x) = x/(1 + |x|^n)^(1/n)``, n fitted from the DC sweep (7.63 at tt,
  14.7 at slow_cold), and the total falls from its dark value to the one
  that the fully steered pair keeps. The outputs therefore stay between
  ``vdd`` less the loads' drop and ``vdd``. Under a 20 uA pulse the model
  holds outp - outn within 0.2 mV of the transistors' level.

The model swung too far after an overload
  During a 20 uA pulse the PMOS gate relaxes to pbias through RB, so when
  the input falls back CC kicks the gate about 0.5 V below pbias, and the
  output stays up until RB lets the gate back. With a linear inverter the
  model swung 2.4 to 3.3 times as far below its dark level as the
  transistors (409 against 155 mV at tt) and recovered to within 10 mV of
  it 4 to 7 % later. The transistors balance the PMOS's extra current with
  less input swing, because the NMOS's current rises faster than linearly
  with its gate.

  Fix: the NMOS's current moves by gm_n dv (1 + dv/(2 V_c)) until it turns
  off, with V_c fitted from a DC sweep of a current into the signal PMOS
  gate (0.442 V at tt, 0.286 V at slow_cold) where both devices stay in
  saturation. Its slope at the operating point stays gm_n, so no AC figure
  moves. The swing below the dark level is now 1.3 to 1.8 times the
  transistors' (247 against 156 mV at tt, 175 against 134 mV at
  slow_cold), and the model recovers within 1.7 % of the transistors' time
  at every corner (2096 against 2079 ns at tt, 2608 against 2589 ns at
  slow_cold). The row ``model_rails`` holds the outputs within the rails,
  and the bench prints the swing and the recovery beside the transistors'.

You can run the bench at one corner with ``signoff sim
signoff/vantia.toml model --corner C --samples 0``.
