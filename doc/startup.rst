Start-up under light
====================

The ``startup`` bench ramps the supply in 1 us with 1 uA of photocurrent and
a trim code away from 16 (first 12, now 0), and the front end must settle
within 1 mV in 5 us.

DAC reference too slow
  The nbias node carries the gates of 63 unit devices (about 6 pF) and is fed
  with about 64 nA, so it needed 15 to 20 us to charge. The trim current and the
  pedestal lagged, and the end of the run did not agree with the operating
  point.

  First fix: a helper pushed about 0.8 uA into nbias until a detector on
  nbias took its current, then held it off. A review found that it turned
  off late at the ends of the trim range. At code 31 nbias overshot by
  38 mV, the units carried 2.8 times their final current for a while, and
  the bench read 5.8 us. At code 0 the drains of the 31 off DAC units float
  up during power-up and, once nbias has landed, pull 20 to 30 mV off it as
  they discharge. The bench at code 12 hid both.

  Fix: the helper is a proportional regulator. A stack of the feed's own
  PMOS sets a load at twice the feed current, five detector devices on nbias
  compare against it, and a 1:10 NMOS mirror pushes ten times the difference
  into nbias, so nbias lands within about 1 mV without overshoot and is held
  there through the drain discharge. A timer (a long PMOS charging a 125 fF
  MIM) then shorts the regulator's gate node to vss for good, so nothing
  depends on the detector ratio in operation. The bench now runs at code 0.

PMOS coupling node under light
  With the photocurrent present before the supply, the signal TIA's input
  sits near 0.5 V while the supply is still 0 V, so its coupling capacitor
  starts charged about 0.35 V away from its final state. With 0.4 MOhm of
  bias resistor it discharged with a time constant near 1 us at slow_cold,
  and the bench read 5.76 us there.

  Fix: the bias resistor is 0.25 MOhm (tau 0.32 us at tt), for 0.26 pA/rtHz
  of input noise instead of 0.20.

With both fixes the last ``signoff run`` (with the core extracted) reads
1.06 to 3.26 us over the five corners at code 0 (``startup``), and at most
4.79 us (ff) over 10 mismatch samples at each corner (row
``startup_mismatch``).

Open cases
  A second review found three cases that the regulator and its timer do not
  meet, all outside the CI corners. They stand on ``signoff/pending``.

  * Mismatch moves the level where the regulator lands by about 3 mV
    (sigma). The error stays on nbias until the timer fires, which takes
    2.9 to 7.4 us over the corners and crossings, and then decays on the
    nbias diode's own time constant of about 3 us. At ff with high passives
    and 85 C, 5 of 30 samples took over 5 us in the review's run (worst
    6.22 us), and ``make crossings`` finds 3 of 10.
  * A power-down of 10 us to 1 ms at -40 C leaves 0.5 to 0.8 V on the
    timer's capacitor, held by XMST's drain junction, so the timer fires
    within 0.4 us of the next power-up and the front end takes up to
    7.54 us.
  * A bias current that arrives 50 us after the supply lets the timer run
    on the source's 10 MOhm leakage, and the front end takes 9.05 us at
    slow_cold.

Attempts that failed
  A buffered diode, in which the diode's drain drives an NMOS follower onto
  nbias with a MIM from the drain to vdd, lands nbias exactly and starts in
  3.2 us after a brown-out at slow_cold. It fails fast supply ramps. With a
  ramp of 300 ns or less, the follower drives nbias past its final level,
  the diode pulls its drain to ground, and the drain then recovers only on
  the 74 nA feed, so the front end took 7.8 to 12.3 us at every corner. A
  PMOS limit on the follower's current did not stop the collapse (5.4 to
  7.3 us at tt, ff and fast_hot with a 1 us ramp). In weak inversion the
  follower's bias cannot both keep the loop stable and let the drain
  recover before nbias falls, so this form was dropped.

  A regulator whose load stack and detectors had four times the area, to
  cut the landing error, lost the 2:1 ratio between load and feed and took
  7.2 to 9.0 us.

  These runs used scratch copies of the ``startup`` deck with other supply
  and bias waveforms, measured with the same ``measure::settle_time``, and
  are not kept.
