Limiting amplifier
==================

The limiting amplifier ``limamp`` follows the post-amplifier in the receive
lane and drives the slicer. It is four resistively loaded NMOS differential
pairs in cascade, with their tails mirrored from a constant-gm reference
inside the cell. Its inputs sit at the front end's output level and it needs
no bias pin.

Ports
-----

=========  =========  ==================================================
port       direction  function
=========  =========  ==================================================
``inp``    input      positive input, from the post-amplifier's ``outp``
``inn``    input      negative input, from the post-amplifier's ``outn``
``outp``   output     positive output, to the slicer (50 fF)
``outn``   output     negative output, to the slicer (50 fF)
``vdd``    supply     1.71 to 1.89 V
``vss``    supply     0 V
=========  =========  ==================================================

A positive ``inp - inn`` gives a positive ``outp - outn``.

Design
------

The gain of each stage is gm times RL. The reference is a beta multiplier
in which XMN2 is four times XMN1, so its current is near n kT/q ln 4 over
XRREF and the gm of a pair mirrored from it follows 1/XRREF. XRREF and every
load are res_high_po drawn 0.35 um wide, so gm times RL holds over process,
sheet and temperature. Over the five corners the gain stays within 2.3 dB
with the inputs at 1.52 V.

The stages share out the gain by their load. A stage of gain A whose pole
must sit at f on a load C needs gm = 2 pi f C A, and the pairs run near weak
inversion, where gm/Id is about 20 /V at tt. The fourth stage drives the
slicer's 50 fF and so costs the most current for each unit of gain, while the
third stage drives only the small fourth pair. The gains are therefore about
3.0, 3.0, 4.0 and 1.4.

=======  ===============  ==========  ================  ===========
stage    pair (W/L, um)   load        tail at tt (uA)   gain at tt
=======  ===============  ==========  ================  ===========
1        40/1, 4 fingers  16 kOhm     16.4              3.03
2        6/0.67           28 kOhm     11.3              3.05
3        4/0.3            39 kOhm     10.3              3.98
4        6/0.18           10 kOhm     13.5              1.43
=======  ===============  ==========  ================  ===========

The first pair is sized for the offset, 40 um2 a side, and its channel is
kept at 1 um. Low-threshold cascodes with their gates on vdd take the pair's
drain and gate-to-drain capacitance off the first stage's output. The second
pair has 4 um2 a side, because its offset is divided only by the first
stage's gain of 3.

Every stage's output sits between 1.53 and 1.81 V over the corners, so the
next tail keeps at least 0.64 V of Vds over its vdsat.

Start-up
--------

The reference has a second stable state with no current. A long PMOS
(XMSU, about 0.5 uA) always pulls the node ``x`` up, and while ``nb`` is low
XMSK pulls the PMOS gate ``pb`` down, so the state with no current cannot
hold. Once the reference runs, XMSD sinks more than XMSU gives, holds ``x``
near 20 mV and turns XMSK off. There is no timer. With XMSK taken out, the
``limamp_startup`` bench at tt reads a first-stage load drop of 0.002 mV
after the ramp, so the reference does not start on its own.

Stage poles
-----------

``limamp_ac`` takes each stage's pole as the single pole that loses what the
stage loses at 20 MHz, the band in which the lane's bandwidth is set. It
does not use a stage's -3 dB point (see Design failures). A stage that loses
nothing at 20 MHz reads 10 GHz.

Results
-------

You can reproduce each column with
``signoff sim signoff/vantia.toml limamp_ac --corner CORNER``. The inputs
sit at 1.52 V unless a row names 1.41 or 1.64 V, and each output carries
50 fF.

==============================  ========  ========  ========  =========  =========
figure                          tt        ss        ff        slow_cold  fast_hot
==============================  ========  ========  ========  =========  =========
gain (dB)                       34.42     35.57     33.26     35.38      33.94
gain at 1.41 V in (dB)          34.31     35.47     33.15     35.27      33.84
gain at 1.64 V in (dB)          34.51     35.65     33.37     35.41      34.04
loss at 20 MHz (dB)             0.081     0.078     0.085     0.096      0.066
-3 dB bandwidth (MHz)           132.6     135.4     129.6     121.7      147.0
stage 1 pole (MHz)              292       296       287       267        323
stage 2 pole (MHz)              295       301       289       270        328
stage 3 pole (MHz)              285       292       278       260        318
stage 4 pole (MHz)              297       307       287       277        326
input capacitance a side (fF)   204       205       204       213        202
least tail Vds over vdsat (V)   0.715     0.696     0.734     0.649      0.733
first tail Vds at 1.41 V (V)    0.696     0.679     0.713     0.647      0.733
first pair Vds at 1.64 V (V)    0.270     0.230     0.321     0.142      0.407
supply current (uA)             55.7      60.3      51.5      45.1       70.2
==============================  ========  ========  ========  =========  =========

Of the 55.7 uA at tt, the four tails take 51.5 uA, the reference 3.7 uA and
the start-up pull-up 0.5 uA. The current rises with temperature, because a
constant gm in weak inversion needs a current in proportion to kT/q.

The start-up figures come from
``signoff sim signoff/vantia.toml limamp_startup --corner CORNER``, which
ramps the supply and the inputs together and reads the time after the ramp
until the drop across the first stage's loads stays within 1 % of its final
value.

==============================  ========  =========  =========
figure                          tt        slow_cold  fast_hot
==============================  ========  =========  =========
settling after a 1 us ramp      0.073 us  0.108 us   0.058 us
settling after a 100 us ramp    0 us      0 us       0 us
==============================  ========  =========  =========

On the 100 us ramp the tails follow the supply and are within 1 % of their
final value before the ramp ends.

Offset
------

The kit's mismatch draws each device's vth0 with a sigma of 3.356 mV um over
the square root of W L and, in weak inversion, its voff with 7 mV um, which
shifts the current like a threshold. A pair's difference carries the square
root of two of each, and each load strip's sheet carries 3.55 % um.

===============================  ======================  =====================
contribution at the input        vth0 alone (mV)         vth0 and voff (mV)
===============================  ======================  =====================
pair 1 (40 um2)                  0.75                    1.74
pair 2 (4 um2), over 3.03        0.78                    1.81
pair 3 (1.2 um2), over 9.2       0.47                    1.08
pair 4 (1.08 um2), over 37       0.12                    0.29
loads of stages 1 and 2          0.54                    0.54
total                            1.30                    2.80
===============================  ======================  =====================

The pairs run in moderate inversion, between the two columns. The mismatch
run gives a sigma of 1.05 mV over the row's 10 samples
(``signoff sim signoff/vantia.toml limamp_offset --corner tt``) and 1.16 mV
over 30 samples (the same with ``--samples 30``), against a limit of 2 mV.

Design failures
---------------

Stage poles read at -3 dB
  On the first cuts (first pair 48/1.5 in four fingers) the first stage's
  output held near 2.2 from 300 MHz to 10 GHz, 150 degrees behind its input
  at 1 GHz, while its gain at 1 kHz was 2.76 (``limamp_ac`` at tt, measures
  of the first stage at 100 MHz, 1, 3 and 10 GHz added to the bench). The
  pair's gate-to-drain capacitance and its transcapacitance feed the input
  forward, so a -3 dB point read 416 MHz on one cut and nothing on the next.

  Fix: each stage's pole is taken from its loss at 20 MHz.

A long first pair
  A first pair of 24/3.5 (84 um2 a side) held the offset to 1.26 mV over 10
  samples, and its stage lost nothing at 20 MHz. A fit of its magnitude and phase at 100 MHz gave a pole at 181 MHz and a
  right-half-plane zero at 155 MHz at tt. A channel of 3.5 um in weak
  inversion has a transit time of a few nanoseconds (L squared over twice
  the mobility times kT/q), which the kit's models do not show, because they
  are quasi-static (``acnqsmod = 0``).

  Fix: the first pair is 40/1 in four fingers, 40 um2 a side, and the
  offset still holds at 1.05 mV over the row's 10 samples.

Cascode without headroom
  With standard-threshold cascodes (10/0.15) the first pair ran out of Vds
  at slow_cold with 1.64 V at the inputs, because the cascodes' gates on
  vdd (1.71 V) sat barely above the pair's, and both sources sit a Vgs
  below. Its gain fell from 35.31 dB at 1.52 V to 33.95 dB (``limamp_ac``
  at slow_cold).

  Fix: low-threshold cascodes of the same size. The pair then keeps
  0.142 V and the gain reads 35.41 dB at 1.64 V in. The row
  ``limamp_pair1_high_input`` holds at least 0.1 V.

Supply current over its target
  The target for the reference and the four tails is about 50 uA, and the
  cell draws 55.7 uA at tt. The fourth stage alone must give gm = 2 pi f C A
  on 50 fF with its pole at 250 MHz at slow_cold, and near weak inversion
  sky130's nfet gives about 20 /V of gm/Id at tt. A first cut with gains of
  3.3 to 3.6 in the first three stages and tails from a 4.7 uA reference
  drew 78 uA at tt with 37.8 dB. The present cut gives up gain to 33.3 dB at
  ff, the lowest corner. Its cascodes save about 6 uA of first tail, since
  without them a 20 uA tail put the first stage's pole at 254 MHz at tt.
  With the front end's 386.3 uA, the lane's supply at dark is then about
  442 uA before ``dcoc``. That is under its 450 uA limit and over its 425 uA
  target.
