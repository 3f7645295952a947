Model fit
=========

The bench ``model`` fits the Verilog-A model's node equations from AC runs
of the front end's blocks at its corner, then simulates the model with the
fitted card. The first versions of the fit failed in four ways. Their runs
were made while the fit was written and are not kept, so this note gives
causes and fixes only. The figures that the fit reaches now are in the
last ``signoff run signoff/vantia.toml`` (bench ``model``) and in the
datasheet's section Model.

One drive could not tell the TIA's admittances apart
  With a current into the input alone, the output follows the input by the
  inverter's gain over most of the band, so the input's admittance and
  RF's enter the equations almost in a fixed ratio. A linear least-squares
  fit returned a negative gm on exact synthetic data, and its normal
  equations lost the rest to rounding.

  Fix: each TIA is driven twice, once at its input and once at its output,
  and the fit solves the three node equations of both runs together by
  modified Gram-Schmidt on scaled columns. On exact synthetic data it
  returns every parameter (``tests/test_fit.tcl``).

A lumped RF and CF could not follow the loop past 20 MHz
  RF's body capacitance makes the feedback a distributed line, and the
  post-amplifier's degenerated input acts as a capacitance in series with a
  conductance. With a lumped RF, CF and load, the model's TIA read a
  bandwidth several percent off the transistors'.

  Fix: the model carries RF as two halves around a middle capacitance and a
  series RC at each TIA's output. These enter the equations nonlinearly and
  are found by a simplex, each step a linear fit of the other twelve. The
  closed loop is then refined on the transimpedance itself.

The dummy's output moves with the signal
  Above about 20 MHz the pair's gates couple the dummy's output to the
  signal through the shared tails, so ref_out - sig_out is not the signal
  TIA's output alone. A post-amplifier fitted on that difference, fed by a
  model whose dummy stays still, read the front end's bandwidth low.

  Fix: the post-amplifier is fitted from the signal TIA's output alone to
  outp - outn, with two poles and a zero, so the coupling is part of its
  response. The signal TIA and the post-amplifier are then refined together
  on the front end's response, the figure that the row reads.

The model's operating point failed
  The trim pins are read as fractions of the supply. On the first Newton
  step the supply is still at 0 V, the division gave NaN, and no operating
  point was found.

  Fix: the supply in that division has a floor of 0.1 V.
