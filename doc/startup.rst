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
1.08 to 3.06 us over the five corners at code 0 (``startup``), and at most
4.31 us (ff) over 10 mismatch samples at each corner (row
``startup_mismatch``).

Open cases
----------

Three start-up cases still miss the 5 us limit, and they share one cause.
The DAC reference feeds about 74 nA into nbias, which carries about 6 pF of
unit gates, so nbias cannot land in time on its own feed. The regulator
lands it, and a one-shot timer then turns the regulator off for good. The
timer is a patch over that cause. Whenever it fires before nbias has
landed, or is still charged when a new start begins, the front end falls
back to the 74 nA feed. The three cases stand on ``signoff/pending``.

Mismatch at a crossing
  Mismatch moves the level where the regulator lands by a few millivolts.
  The error stays on nbias until the timer fires and then decays through
  the nbias diode. ``make crossings`` finds 3 of 10 samples over 5 us at ff
  with high passives and 85 C, the worst at 6.23 us
  (``sweeps/crossings.txt``).

Brown-out
  The ``startup_brownout`` bench starts from the operating point at full
  supply, which is where a normal power-up ends, with the timer's capacitor
  charged. The supply falls to 0 V in 1 us, stays there for 10 us and ramps
  back in 1 us, and the bias current falls and returns with it. The
  settling time is counted from the end of the return ramp. As the supply
  falls, the drain junction of XMST discharges the capacitor only down to
  a few hundred millivolts, so the timer fires early after the supply
  returns, before nbias has landed. The bench prints the capacitor's
  voltage at the start of the return ramp as ``timer_v``.

Late bias current
  The ``startup_late_bias`` bench ramps the supply in 1 us and starts the
  1 us ramp of the bias current 50 us later. Until then the bias source's
  10 MOhm leakage alone feeds the bias tree, and the timer runs on it. The
  settling time is counted from the end of the bias ramp, and ``timer_v``
  is read as the bias ramp starts.

Both benches keep the code, the photocurrent and the source impedances of
the ``startup`` bench, and ``scripts/settle.tcl`` measures them with the
same 1 mV band, taking the file stem and the end of the event from the
bench's post line. The 10 us dip and the 50 us delay are the slowest cases
that the second review found. Each is a row of its own
(``startup_brownout`` and ``startup_late_bias``, at most 5 us at every
corner).

The table gives each bench at each corner from the last ``signoff run
signoff/vantia.toml`` (core extracted, bias tree, DAC and post-amplifier
as schematics).

=========  ==================  =================  ==================  =================
corner     brown-out timer_v   brown-out settle   late bias timer_v   late bias settle
=========  ==================  =================  ==================  =================
tt         0.481 V             5.12 us            0.124 V             1.34 us
ss         0.481 V             4.67 us            0.176 V             1.19 us
ff         0.480 V             5.77 us            0.093 V             1.52 us
slow_cold  0.635 V             7.71 us            0.589 V             8.95 us
fast_hot   0.316 V             1.07 us            0.122 V             0.89 us
=========  ==================  =================  ==================  =================

The brown-out misses at tt, ff and slow_cold, and the late bias at
slow_cold. After a brown-out the capacitor holds about 0.48 V (0.64 V at
slow_cold) as the supply returns, so the timer fires within a few hundred
nanoseconds. Before the bias current arrives it charges to 0.59 V at
slow_cold, against at most 0.18 V at the other corners.

The timer's PMOS is 0.42/16. At 0.42/20 the regulator's landing error
under mismatch outlasted the 5 us limit at ff (5.15 us on sample 8 of row
``startup_mismatch``, ``signoff sim signoff/vantia.toml startup --corner
ff --samples 10`` with the buffered pbias), while the late bias met its
row at slow_cold by 0.04 us and the brown-out missed only at slow_cold. At
0.42/16 the row ``startup_mismatch`` reads at most 4.31 us (ff, sample 8),
and at 0.42/14 the landing at slow_cold starts to be cut short (4.32 us on
one sample). The binding row is held, and the two open cases, which share
the timer's cause, get worse.

You can run one bench at one corner, for example
``signoff sim signoff/vantia.toml startup_late_bias --corner slow_cold``.
ngspice takes about 5 s for the brown-out (33 us simulated) and 10 s for
the late bias (71 us simulated) at one corner.

Rejected forms
--------------

A buffered diode, in which the diode's drain drives an NMOS follower onto
nbias with a MIM from the drain to vdd, lands nbias exactly and rides out
a brown-out, but fails fast supply ramps. The follower drives nbias past
its final level, the diode pulls its drain to ground, and the drain then
recovers only on the 74 nA feed. A PMOS limit on the follower's current
did not stop this. In weak inversion the follower's bias cannot both keep
the loop stable and let the drain recover before nbias falls.

A regulator whose load stack and detectors had four times the area, to
cut the landing error, lost the 2:1 ratio between load and feed and
settled more slowly than the present one.

Both forms were tried on scratch copies of the ``startup`` deck that are
not kept, so no figures are given for them here. Both keep the 74 nA feed
and the 6 pF of gates, and only change the helper around them.

The start-up will be redesigned at that cause after the specification
stands. Until then the cells stay as they are and the three cases stay
open.
