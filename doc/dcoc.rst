DC offset-cancellation loop
===========================

The cell ``dcoc`` senses ``outp - outn`` of the front end, integrates it on
``Cint`` and drives the gate of a degenerated NMOS sink on the front end's
input, so the average photocurrent and the front end's own offset leave the
signal path. In the lane it is placed as
``Xdc outp outn in dcoc_en ibias vdd vss dcoc``.

Design
------

All currents come from ``ibias``. A stack of four 1/3 NMOS devices on the
bias diode's gate sets a reference of about 30 nA into a PMOS diode, which
feeds the keep-alive (two units, about 60 nA at tt) and an NMOS diode of ten
units. The OTA's tail and the two boost pairs' tails are two of those units
in series each, about 1.7 nA.

The integrator is a symmetric OTA. Its NMOS input pair (2/16) takes
``sensp`` on the side whose PMOS diode is mirrored straight to the output, so
a positive ``outp - outn`` raises the sink's gate and its current. The PMOS
diodes and their copies are low-Vt devices, because a standard PMOS diode
leaves the pair no drain-source voltage at an input common mode near 1.5 V.
Every mirror is a self-cascode (a 200 um2 source-side device under one eight
times stronger), which keeps the loop gain above 50 dB with no cascode bias.
``Cint`` is nine MIM units of 21.5 um, about 8.3 pF.

Two auxiliary pairs with a 64:1 size ratio each steer their tail to a boost
mirror once one input leads the other by about 150 mV at tt (115 mV at
slow_cold). The mirror adds 16 times that current to the OTA's tail, so by
the sizes the integrator slews about ten times faster than its idle tail
allows. At
balance the boost adds under a nanoamp, so the small-signal G_int and the
corner change little.

The sink is a 10/1 NMOS over 80 kOhm of res_high_po (0.69 um wide). At 5 uA
it drops 0.40 V across the degeneration and keeps 0.24 V of drain-source
voltage against a saturation voltage of 0.08 V at tt.

``en`` low pulls the PMOS reference to vdd, the NMOS tail reference and the
integrator's output to vss, and opens the reference stack. The sink and the
keep-alive then carry nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - ``sensp``, ``sensn``
     - integrator inputs, joined to ``outp`` and ``outn``
   * - ``sink``
     - sink and keep-alive output, joined to the front end's ``in``
   * - ``en``
     - logic level, high enables the loop
   * - ``ibias``
     - gate of the front end's 10 uA bias diode
   * - ``vdd``, ``vss``
     - supplies

Testbenches
-----------

The loop is run on the lane by ``lane_loop``, ``lane_acquire`` and
``lane_offset`` (see the lane's note). While the cell was designed, the same
three benches ran on ``vantia`` and ``dcoc`` alone, with 0.5 pF on each
output in place of the limiting amplifier's input, a 1 pF photodiode, 10 uA
of bias through 10 MOhm and trim code 16. They were named ``dcoc_loop``,
``dcoc_acquire`` and ``dcoc_offset``, and were replaced by the lane's
benches once ``limamp`` was in place, so the figures below are from the
tree in which the cell was first committed (commit b2bd31d).

``lane_loop`` injects a differential voltage in series with the
integrator's inputs and prints the loop gain at 1 Hz, its unity-gain
frequency (the lane's high-pass corner) and its phase margin at 150 nA,
1 uA and 5 uA of average light. The inputs are gates, so the break is
exact. ``lane_acquire`` steps the light from dark to 5 uA at 0.1 ms with a
2 ns edge and prints the time until the sink's current stays within 10 % of
its final value. ``lane_offset`` prints ``|outp - outn|`` with the loop
settled under 5 uA and at dark, the keep-alive and the sink's current at
dark.

Results
-------

Loop gain and high-pass corner, from
``signoff sim signoff/vantia.toml dcoc_loop --corner C --samples 0`` on that tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - Corner at 0.15 / 1 / 5 uA (kHz)
     - Phase margin at 0.15 / 1 / 5 uA (deg)
     - Loop gain at 1 Hz, 5 uA (dB)
   * - tt
     - 0.616 / 1.292 / 1.694
     - 83.2 / 75.6 / 71.3
     - 62.1
   * - ss
     - 0.495 / 1.069 / 1.408
     - 83.6 / 76.2 / 71.9
     - 60.9
   * - ff
     - 0.750 / 1.531 / 1.991
     - 82.8 / 75.3 / 71.0
     - 62.9
   * - slow_cold
     - 0.638 / 1.227 / 1.543
     - 82.1 / 74.9 / 71.1
     - 61.1
   * - fast_hot
     - 0.587 / 1.330 / 1.832
     - 84.0 / 76.3 / 71.2
     - 62.6

Acquisition from dark to 5 uA, from
``signoff sim signoff/vantia.toml dcoc_acquire --corner C --samples 0``:
0.189 ms at tt, 0.216 ms at ss, 0.167 ms at ff, 0.280 ms at slow_cold and
0.139 ms at fast_hot, with at most 0.7 % of overshoot.

Residual offset and dark figures over 10 mismatch samples, from
``signoff sim signoff/vantia.toml dcoc_offset --corner C --samples 10``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual at 5 uA, worst (mV)
     - Residual sigma (mV)
     - Residual at dark, worst (mV)
     - Keep-alive, least (nA)
     - Sink's own current at dark, least (nA)
     - Supply at dark, most (nA)
   * - tt
     - 3.30
     - 1.41
     - 4.00
     - 54.1
     - 16.0
     - 139.5
   * - slow_cold
     - 2.89
     - 1.36
     - 3.77
     - 43.7
     - 7.1
     - 117.0
   * - fast_hot
     - 3.46
     - 1.45
     - 4.06
     - 64.2
     - 22.0
     - 162.9

With ``en`` low and 1 uA of light the sink node carries 1.0 pA at tt and
28.6 pA at fast_hot, and the cell draws 0.33 and 0.93 nA
(``dcoc_offset --samples 0``). The mismatch runs at ss and ff have not been
made.

Design failures met
-------------------

Pair headroom. With standard PMOS diodes the OTA's diodes dropped 0.89 V at
1.8 nA, and the input pair kept 37 mV of drain-source voltage at tt, below
the four thermal voltages that weak inversion needs (operating point of the
``dcoc_offset`` deck at tt with the nodes printed). Low-Vt PMOS diodes
dropped 0.39 V in the same deck and left the pair 0.53 V.

Offset of the low-Vt mirrors. The low-Vt PMOS has 10.9 mV um of Vt
mismatch against 3.4 mV um for the NMOS, and in weak inversion each mirror's
mismatch reaches the input at full size. With 16 um2 and 8 um2 devices the
residual sigma was 4.07 mV, the worst sample 9.35 mV, and one sample's
integrator railed at dark with its gate at 0.11 V (``dcoc_offset`` at tt, 10
samples). 200 um2 source-side PMOS devices, a 32 um2 pair and 80 um2 NMOS
mirrors bring it to the figures above.

Output resistance. Single long devices in place of the self-cascodes gave
40 to 50 dB of loop gain, and the gate's swing of 0.67 V from dark to 5 uA
then left a systematic residual of about 4 mV (samples from 1.4 to 7.0 mV,
all of one sign, ``dcoc_offset`` at tt). The self-cascodes restored 52 to
62 dB and 0.79 mV on the nominal sample.

Idle boost. With a 16:1 boost pair and a 16-times boost mirror, the current
that the narrow devices carry at balance raised G_int, and the corner at
5 uA reached 2.30 kHz at fast_hot (``dcoc_loop``). The 64:1 pair brought it
to 1.83 kHz with the acquisition at slow_cold still 0.28 ms.

Choice of Cint. The sink's gate sits at 0.30 to 0.53 V at dark over the
corners (``gate_dark_v``), at or below the NMOS threshold, and at 150 nA it
is higher only by the degeneration's 12 mV and a few thermal voltages. An NMOS capacitor on that node would be depleted at
dark and low light, so its value would follow the light and the corner, and
MIM was used. The MOS option was not simulated.

Open points
-----------

The integrator's inputs add the pair's 32 um2 and the boost pairs' 12 um2 of
NMOS gate to each of ``outp`` and ``outn``. That load was not measured, and
the lane's bandwidth should be checked with it. The reference stack's ratio
is about 1/340 where the sizes give 1/480, so the keep-alive runs near 60 nA
and the supply at dark reaches 163 nA at fast_hot.
