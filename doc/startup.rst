Start-up under light
====================

The front end must settle within 5 us of every start. Each start-up bench
runs it at code 0 with 1 uA of photocurrent and the bench's source
impedances, and ``scripts/settle.tcl`` reads the time after the event until
outp - outn stays within 1 mV of the operating point. Code 0 is the far end
from the pedestal, where the DAC reference carries the pedestal alone.

=====================  ================================================  ====================
bench                  event                                             settling counted from
=====================  ================================================  ====================
``startup``            supply ramp of 1 us, bias current with it         1 us
``startup_brownout``   from the operating point, supply down to 0 V in   13 us
                       1 us, 10 us at 0 V, back in 1 us
``startup_late_bias``  supply ramp of 1 us, bias current ramped in 1 us  51 us
                       from 50 us, only the source's 10 MOhm before
``startup_slow_ramp``  supply ramp of 100 us, bias current with it       100 us
=====================  ================================================  ====================

Each bench has a row of at most 5 us at every corner (``startup``,
``startup_brownout``, ``startup_late_bias``, ``startup_slow_ramp``), and
``startup_mismatch`` holds ``startup`` over 10 mismatch samples at each
corner. You can run one bench at one corner, for example
``signoff sim signoff/vantia.toml startup_late_bias --corner slow_cold``.

DAC reference
-------------

The trim DAC and the pedestal are unit NMOS sinks whose gates all sit on
``nbias``. Their reference is a diode on ``nbias`` fed with about 1 uA.

=========================  ==============================  =====================================
device                     size                            job
=========================  ==============================  =====================================
unit (XU1 to XU31, XPED)   1.2/5                           one LSB, about 5.4 nA at tt
nbias diode (XMD1 to 46)   46 fingers of 2/1 in parallel   sets nbias from the feed
feed sinks (XMNS1, 2)      8/1, two in series              1 uA from the bench current's XMR
feed mirror (XMFD, XMFF)   4/10 each                       turns the sink into a source
=========================  ==============================  =====================================

The units keep their 1:1 ratio with the pedestal, so code 16 still balances
it. A unit sinks 5.39 nA at tt (the DAC's current at code 31 less that at
code 0, over 31, in the bench ``model``). The diode runs at about 12 times
a unit's current density, so the feed lands ``nbias`` within 1 mV 1.0 to
1.2 us after the 1 us supply ramp (``nbias_land_us`` of ``startup`` over
the five corners). Both figures come from ``signoff run
signoff/vantia.toml`` on this tree. Its conductance is
about 13 times that of the former 16-unit diode, which also holds the DAC's
drain kicks down. No timer or regulator is left.

Cause
~~~~~

Every start-up case that stayed open came from ``nbias``. It carried the
gates of 79 units of 1.2/10 (about 6 pF) and was fed with about 74 nA
through a 16-unit diode. A 1.2/10 unit charges its own gate (about 49 fF
through 0.47 V) on its own 4.7 nA in about 5 us, and a diode of unit
geometry at the unit's current density can do no better, so the node took
15 to 20 us. A regulator landed ``nbias`` early and a one-shot timer then
turned it off. The timer failed whenever it was still charged at a new
start or fired before ``nbias`` had landed. ``signoff run
signoff/vantia.toml`` on the tree of commit da9a9af read 7.71 us at
slow_cold after a brown-out and 8.95 us at slow_cold with the late bias
current, and ``make crossings`` read 5.53 us on one of 10 mismatch samples
at ff with high passives and 85 C.

Fix
~~~

The fix works on the gate charge over the current at both ends of the node.

* The unit is 1.2/5, half the area of 1.2/10. The kit's matching model
  gives it a threshold sigma of 1.62 mV, which is a current sigma of 4.5 %
  at the units' gm/I at slow_cold (about 28 per volt, the deepest weak
  inversion of the corners). That is under the 5 % that keeps the carry to
  code 16 monotonic (0.28 LSB of sigma over 31 units). A 1.2/4 unit would
  reach 5.0 %.
* The diode is 46 fingers of 2/1, which pass the feed's 1 uA at about 12
  times a unit's current density. A finger 2 um wide stays in a model bin
  close to the unit's, so the LSB moves by -5 and +6 % from tt at ss and ff,
  where a single 92/1 device moves it by -13 and +14 % (``diode_wide``
  below).
* The feed comes from the NMOS mirror of the bench current, not from
  ``pbias``. XMPD's 2.1 um2 would raise the LSB's sigma from 2.9 to 6.4 %
  at slow_cold (``feed_from_pbias`` below). The feed sinks have 16 um2 and
  the PMOS pair runs in strong inversion at a low gm/I.

On the earlier layout of the core, before its redraw and the
post-amplifier's 8 % mend, the supply current rose from 374.4 to 376.2 uA at
tt with this reference (``signoff sim signoff/vantia.toml supply --corner
tt``). ``signoff run signoff/vantia.toml`` on this tree reads 386.3 uA.

Trim reach
~~~~~~~~~~

The trim must reach at least 5.4 mV each way at the TIA outputs at the
lowest LSB, at every corner and crossing. A shorter diode moves the LSB over
the corners and has more threshold mismatch than 16 units did, so the
``trim_sweep`` bench prints the reach with both in it:

=======================  ==========================================================
figure                   meaning
=======================  ==========================================================
``lsb_mv``               (code 31 - code 0)/31 at ref_out - sig_out
``reach_mv``             the lesser of 15 LSB up and 16 LSB down from code 16
``reference_sigma_pct``  LSB sigma from the threshold mismatch of XMR, XMNS1,
                         XMNS2, XMFD, XMFF and the diode, from the kit's matching
                         model and each device's simulated sensitivity
``reach_3sigma_mv``      the reach with those devices moved to the point of their
                         3-sigma ellipse that lowers the LSB most (row
                         ``trim_reach``, at least 5.4 mV)
``smallest_step_lsb``    smallest step of outp - outn from one code to the next
                         (row ``dac_monotonic``, at least 0 over 30 samples at
                         slow_cold)
=======================  ==========================================================

The bench checks the diode's finger count against the feed current and
stops if they disagree. Each figure below is from ``signoff sim
signoff/vantia.toml trim_sweep --corner C --samples 0`` on this tree, or
from ``signoff sim sweeps/crossings.toml trim_sweep --corner C --samples 0``
at a crossing (``make crossings``, ``sweeps/crossings.txt``).

==============  ===========  ===========  =========  ====================
corner          LSB (mV)     reach (mV)   sigma (%)  reach, 3 sigma (mV)
==============  ===========  ===========  =========  ====================
tt              0.539        8.09         2.37       7.53
ss              0.510        7.66         2.37       7.13
ff              0.569        8.54         2.37       7.95
slow_cold       0.544        8.16         2.89       7.48
fast_hot        0.528        7.93         2.04       7.46
ss_cold_1v89    0.556        8.33         2.88       7.64
ff_hot_1v71     0.520        7.81         2.04       7.34
ss_lowrc_cold   0.411        6.16         2.89       5.65
ss_lowrc_hot    0.467        7.00         2.05       6.59
ff_highrc_cold  0.605        9.08         2.88       8.33
ff_highrc_hot   0.702        10.53        2.04       9.91
==============  ===========  ===========  =========  ====================

The binding case is ss with low passives at -40 C, where RF is lowest
(82.2 kOhm in ``make crossings``), and the diode's finger count is chosen to
hold it there with about 5 % to spare. Over 30 samples at slow_cold the
smallest step is 0.39 LSB (row ``dac_monotonic``), and ``lsb_mv`` has a
sigma of 2.3 %, which also holds the units' own mismatch, against the 2.9 %
that the bench computes for the reference (bench ``trim_sweep`` at
slow_cold in ``signoff run signoff/vantia.toml``).

The larger LSB widens the residual after trim. In the same run the row
``trim`` reads at most 0.571 mV (slow_cold) and ``trim_30`` at most
0.627 mV (ff), against 1 mV, while the stretch row ``trim_stretch``
(0.5 mV) misses on 2 of its 50 searches. A 5-bit DAC cannot hold both
the stretch and the reach at the crossing, because RF spreads by 1.34
between ss with low passives at -40 C and slow_cold. The untrimmed offset
sigma is 4.23 mV at tt (row ``offset`` of the same run).

Rejected forms
~~~~~~~~~~~~~~

Each form is a patch in ``sweeps/dac_reference/`` against this tree. You run
one by applying it to a copy (``patch -p1 < sweeps/dac_reference/NAME.patch``
in a tree from ``git archive HEAD``, with ``make layout``) and running the
bench named in the table there. The table's figures were made on the
earlier layout of the core, before its redraw and the post-amplifier's 8 %
mend, and the forms were not run again on this tree.

===================  ====================================================  =====================================================
patch                figures                                               run in the patched copy
===================  ====================================================  =====================================================
``diode_unit``       16 units of 1.2/5 as the diode at 80 nA: ``startup``  ``signoff sim signoff/vantia.toml startup_brownout
                     does not settle within its 12 us run (tt and          --corner C`` and ``startup --corner C``
                     slow_cold), ``startup_brownout`` reads 6.82 us at
                     tt and 8.82 us at slow_cold
``diode_wide``       one 92/1 diode: LSB -13 % at ss and +14 % at ff       ``signoff sim signoff/vantia.toml trim_sweep --corner
                     against tt, ``reach_3sigma_mv`` 5.00 mV at ss with    C --samples 0``, and ``sweeps/crossings.toml`` at the
                     low passives and -40 C                                crossing
``diode_narrow``     46 fingers of 1.2/1: LSB +17 % at slow_cold and       as for ``diode_wide``
                     -9 % at fast_hot against tt
``feed_from_pbias``  1 uA from ``pbias`` through five 4.6/0.35 PMOS:       as for ``diode_wide``
                     ``reference_sigma_pct`` 6.38 % at slow_cold against
                     2.89 %
===================  ====================================================  =====================================================

A diode of unit geometry at the unit's density cannot land ``nbias`` within
the limit even with the smaller unit. The wide diode sits in another model
bin than the unit and misses the reach at the crossing. The narrow fingers
track process but not temperature, and would push the LSB at slow_cold
toward the trim row's limit. The feed from ``pbias`` carries XMPD's
mismatch into the LSB. The ``diode_unit`` copy's feed sinks are small, so
its ``reference_sigma_pct`` (9.3 % at tt) is not a figure of that form.

Results
-------

``nbias`` lands 1.0 to 1.2 us after the ramp, and the rest of each
``startup`` figure is the TIA's PMOS coupling node, which settles through
its bias resistor (note below). ``startup_slow_ramp`` reads 0 because the front end
has settled by the end of the ramp. Each figure is from ``signoff run
signoff/vantia.toml`` on this tree, and the mismatch column gives the worst
of 10 samples. You can run one bench at one corner with ``signoff sim
signoff/vantia.toml BENCH --corner C``.

=========  =======  ===========  ==========  =========  ==========
corner     startup  10 samples   brown-out   late bias  slow ramp
=========  =======  ===========  ==========  =========  ==========
tt         2.48     2.51         2.43        1.37       0
ss         2.39     2.42         2.33        1.35       0
ff         2.56     2.59         2.51        1.40       0
slow_cold  3.49     3.55         3.41        1.91       0
fast_hot   1.56     1.60         1.52        1.03       0
=========  =======  ===========  ==========  =========  ==========

All figures are in us. At the crossings (``signoff sim sweeps/crossings.toml
BENCH --corner C``, recorded by ``make crossings`` on this tree) the worst
are 3.69 us over 10 samples at ff with high passives and -40 C, 3.57 us
after a brown-out and 1.71 us with the late bias current at the same
crossing, and 0 for the slow ramp.

PMOS coupling node under light
------------------------------

With the photocurrent present before the supply, the signal TIA's input
sits near 0.5 V while the supply is still 0 V, so its coupling capacitor
starts charged about 0.35 V away from its final state. With 0.4 MOhm of
bias resistor it discharged with a time constant near 1 us at slow_cold,
and the bench read 5.76 us there.

The bias resistor is 0.25 MOhm (tau 0.32 us at tt), for 0.26 pA/rtHz of
input noise instead of 0.20. This node now sets the start-up time at every
corner.
