Photocurrent kick through pbias
===============================

Each TIA's PMOS gate is coupled to its input through CC (1.2 pF) and held at
``pbias`` through RB (about 0.27 MOhm). The bias block makes ``pbias`` for
both TIAs, and the drawn core takes it through one port, so anything that
moves ``pbias`` also moves the dummy's PMOS current and with it ``ref_out``.

Testbench
---------

The ``kick`` bench runs the front end at code 16 and drives a photocurrent
pulse of 20 uA, twenty times the receive level, from 2 to 12 us with 1 ns
edges. Each figure is the largest distance from the value at 2 us.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - ``ref_kick_mv``
     - ``ref_out`` from 2 to 30 us
   * - ``ref_wander_mv``
     - ``ref_out`` from 1 us after each edge, the part that ``pbias``
       carries (row ``pbias_kick``, at most 2 mV)
   * - ``pbias_kick_mv``
     - ``pbias`` from 2 to 30 us
   * - ``nbias_wander_mv``
     - ``nbias`` from 1 us after each edge, the part that the DAC reference
       carries into the pedestal and the trim current

You run it at one corner with
``signoff sim signoff/vantia.toml kick --corner tt``. The limit of 2 mV at
``ref_out`` gives at most 4.4 mV at the output with a post-amplifier gain of
2.2, which is under 5 % of the 100 mV slicing level.

Cause
-----

At the rising edge the signal TIA saturates and its input climbs by about a
volt. CC carries the step to the signal PMOS gate, which then settles back
to ``pbias`` through RB with a time constant of 0.32 us, so a few
microamperes flow into ``pbias`` and decay over a microsecond. The falling
edge drives the same charge the other way. The plain 5/0.3 diode presented
a few kilohms, so ``pbias`` moved by 21 to 23 mV, and the dummy's PMOS gate
followed through its own RB. ``ref_out`` moved by 8.1 to 8.9 mV after the
edges had passed.

A MIM from ``pbias`` to vdd does not help at a size that can be built. The
dummy's gate follows every excursion of ``pbias`` that is slower than
RB CC, and a MIM only stretches the excursion. A first-order model of the
injected charge and the two RB CC filters needs a MIM of the order of a
nanofarad to bring the dummy's gate under a millivolt, and the diode's
10 uA would need about 100 us to pull 1 nF down by 1 V at power-up, against
5 us for start-up.

Fix
---

The diode XMPD is now the input of a loop. XMNP sinks the 10 uA reference
from the drain of XMPD, and the NMOS follower XMPF drives ``pbias`` from
that drain, so the loop holds the current of XMPD at the reference and
lowers the impedance of ``pbias`` by its gain. The devices are sized as
follows:

* XMNF sinks 10 uA under the follower, over twice the largest RB current,
  so the follower never turns off.
* A 1 pF MIM from the drain of XMPD to vdd sets the loop's dominant pole.
  Because it is tied to vdd, ``pbias`` follows the supply as it did with the
  diode.
* XMPD now runs at about 0.3 V of Vsd instead of 1 V, so it is 7/0.3
  instead of 5/0.3. This keeps ``pbias`` within 2.1 mV of the plain diode's
  at every corner, so the TIA PMOS, which take their gates from ``pbias``,
  keep their currents.

The follower's 10 uA is the only current added.

Results
-------

The core is extracted and the other blocks are schematic in every run.
The "before" figures are from the ``kick`` bench run on the tree with the
plain 5/0.3 diode (the commit before the change, with this bench added),
and the "after" figures are from the last ``signoff run
signoff/vantia.toml``. ``ref_wander_mv`` is read from 1 us after each edge.

==========  ==============  =============  ============  ===========  =============  ============
corner      wander before   wander after   kick before   kick after   pbias before   pbias after
==========  ==============  =============  ============  ===========  =============  ============
tt          3.54            0.24           26.2          25.1         22.1           11.4
ss          3.44            0.22           26.3          24.2         23.4           12.2
ff          3.64            0.27           26.0          26.1         21.2           10.8
slow_cold   4.11            0.30           27.7          25.9         21.7           11.8
fast_hot    2.75            0.11           24.8          26.9         21.3           10.4
==========  ==============  =============  ============  ===========  =============  ============

Wander is ``ref_wander_mv``, kick is ``ref_kick_mv`` and pbias is
``pbias_kick_mv``, all in mV.

The row ``pbias_kick`` (at most 2 mV) fails with the plain diode at every
corner and holds with the loop. pbias itself still moves by about 11 mV
right after each edge, before the loop responds, but that part is shorter than
RB CC and barely reaches the dummy's gate.

The change was run with ``ac``, ``noise``, ``supply``, ``loop`` and the
start-up benches in the same ``signoff run``. It adds 10 uA to the supply
(374.4 uA at tt).

The start-up redesign (see the note on start-up) later gave ``nbias`` a
diode with about 13 times the former conductance. Part of the wander above
had come through ``nbias``, whose pedestal drains on the signal input are
kicked by the input's swing. ``nbias`` now comes back within 0.034 to
0.045 mV by 1 us after each edge (``nbias_wander_mv``), and
``ref_wander_mv`` reads 0.036 to 0.109 mV over the five corners (``signoff
sim signoff/vantia.toml kick --corner C``).

Loop stability
--------------

The follower loop is a feedback amplifier with two poles, at the drain of
XMPD (the 1 pF MIM) and at ``pbias``. The ``pbias_loop`` bench
(``scripts/pbias_loop.tcl``) breaks it at the source of XMPF, which it
moves from ``pbias`` onto a net of its own, and reads the return ratio by
Tian's double injection with the front end in place at code 16, as the
TIA's ``loop`` bench does. ``scripts/margin.tcl`` reads the margin, and the
row ``pbias_stability`` holds it at 60 degrees or more at every corner.

==========  ==============  ===============
corner      margin (deg)    crossover (MHz)
==========  ==============  ===============
tt          91.27           17.30
ss          91.12           17.02
ff          91.45           17.57
slow_cold   90.60           18.00
fast_hot    95.98           16.75
==========  ==============  ===============

The figures are from ``signoff sim signoff/vantia.toml pbias_loop --corner
C``. At fast_hot, where XMPD keeps only about 25 mV over its vdsat, the loop
gain is 8.2 at low frequency, falls through 1 at 16.75 MHz, and its phase
stays within -90 degrees up to about 30 MHz. The dominant pole sits near 2 MHz
and the second well above the crossover, so the margin holds where the
loop's gain is lowest. The crossings (``signoff sim sweeps/crossings.toml
pbias_loop --corner C``) read 90.29 to 94.71 degrees.

Open cases
----------

Fast kick
  ``ref_kick_mv`` stays at 24 to 26 mV, because in the first 0.1 us after
  each edge ``ref_out`` is moved by paths other than ``pbias``: the
  extracted couplings between the two halves of the core (7.3 fF from
  ``in_sig`` to ``in_ref`` and 5.7 fF from ``gp_sig`` to ``gp_ref`` in
  ``signoff extract signoff/vantia.toml tia_core``) and the post-amplifier,
  whose signal input swings by about a volt while its split tails are tied
  through the degeneration. No row holds this part. It lasts about two unit
  intervals at 25 Mb/s, while the signal is twenty times the receive level.

Signal TIA recovery
  After the falling edge, ``outp - outn`` reads -130 to -171 mV at 0.2 us
  and -33 to -72 mV at 1 us against its dark level (``recovery_200n_mv``
  and ``recovery_1u_mv`` of ``kick`` over the five corners). The signal PMOS gate recovers
  through its own CC and RB, which ``pbias`` does not carry, so a 1 uA bit
  within about a microsecond of a 20 uA pulse can be read as a zero. The
  specification sets no overload, and the case is an open finding in the
  design review, taken up with the DC offset-cancellation loop.
