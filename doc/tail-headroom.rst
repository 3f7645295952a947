Tail headroom of the post-amplifier
===================================

The NMOS pair takes its inputs from the TIA outputs, which sit at the TIA
NMOS gate-source voltage, so its tail sinks get only that voltage less the
pair's own gate-source voltage.

Gain out of window at slow_cold
  With the first tail sinks (40/1) the sinks left saturation at slow_cold,
  their output resistance fell to a few kOhm across the degeneration, and
  the pair's gain rose to 2.37 (post-amplifier bench of its own, not kept).
  The sinks became 400/1 from a 40/1 reference diode, which brought the gain
  back to 2.15.

Headroom lost with the wider TIA NMOS
  The 80/0.6 NMOS that fixed the offset runs nearer weak inversion, and the
  TIA outputs fell to about 0.70 V at slow_cold. The ``ac`` bench then read
  0.070 V of tail Vds and a gain of 2.24 at slow_cold.

  Fix: a res_high_po from each TIA input to vss draws a DC current through
  RF, which lifts each output above its input. The lift follows the ratio
  RF/RS, so it holds over the sheet corners. At 0.65 MOhm (about 0.1 V of
  lift) the ``ac`` bench read 0.156 V of dark tail Vds at slow_cold. A
  review then found that under 1 uA of light the signal side's tail fell to
  0.086 V there. RS is now 0.45 MOhm as sized, 0.49 MOhm in the kit's model at tt (about 0.14 V of lift, 0.19 pA/rtHz of
  noise), and the rows ``tail_headroom`` (dark) and ``tail_headroom_lit``
  (1 uA) hold the tails.
