Design review
=============

The plan of vantia went through independent reviews before any circuit was
drawn. Each review had only the specification, the reference document and
the plan, worked concrete cases through it and reported faults that it could
show with a failing case. The plan was fixed before design work began, and no
limit was eased. A second review of the plan reported three more cases, which
were checked against the first circuits.

The tables below give each failing case, its severity, the fix, and the test
or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A self-biased inverter at slow_cold. The nfet and pfet thresholds add
       to about 1.78 V against a 1.71 V supply, so the starter inverter
       loses most of its current.
     - Blocks bandwidth, peaking and receive at slow_cold.
     - The PMOS gate is AC-coupled to the input and DC-biased from the tree,
       which sets each TIA's current.
     - Bench ``starter_op`` (``make starter``) keeps the plain starter; it
       gives 2.79 uA and 10.6 MHz at slow_cold (see the note on the
       self-biased inverter). Benches ``tia_ac`` and ``ac`` at every corner.
   * - CF tuned for the reference check's 0.5 pF load, while in the front end
       the TIA drove only the pair's gate, about 90 fF. The front end then
       gives 18 to 20 MHz.
     - Blocks bandwidth.
     - Each post-amplifier input presented 0.5 pF (pair gates plus a MIM),
       so CF was tuned once for both benches. The MIM was removed later
       and CF tuned on the front end (see the review of the lighter
       post-amplifier input).
     - ``ac`` at every corner (row bandwidth), ``tia_ac`` at tt, ss and ff.
   * - The trim search reset ngspice between codes, which draws every
       mismatch term again, so each code saw another circuit.
     - Blocks trim.
     - Codes are set with ``alter`` on the trim-pin sources and ``op``, never
       ``reset``. The first code is measured again at the end, and a move
       over 10 uV stops the search.
     - The end check in every ``trim`` run. Tests in
       ``tests/test_trim.tcl`` with a curve that drifts between calls,
       which must fail.
   * - A series voltage injection at the inverter output reads
       Tv = T(1 + Zs/Zl) + Zs/Zl, and ``|Tv|`` never crosses unity, so no
       margin can be read.
     - Blocks stability.
     - Tian's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), with the
       post-amplifier in place.
     - Bench ``loop`` at every corner. Tests in ``tests/test_margin.tcl``
       on two textbook loops with known margins (52 and 70 degrees) whose
       source and load resistances differ, so Tv alone reads wrong.
   * - The model's TIA poles fitted on the 0.5 pF bench while the front end
       loaded the TIA with 90 fF, so the model's bandwidth is 19 % off.
     - Blocks model.
     - Every block is fitted with its real next stage as load, the TIA
       with the pair's inputs.
     - Bench ``model`` at every corner, which fits the TIA with the
       post-amplifier's inputs as its load (bandwidth error at most
       0.34 %, vantia run).
   * - Noise at 50 uA per TIA with the whole input capacitance counted gives
       1.36 to 1.48 pA/rtHz for the front end.
     - Costs margin.
     - Each TIA runs at about 71 uA, the input capacitance is budgeted whole,
       and the bias resistors' noise current is counted.
     - ``noise`` and ``tia_noise`` at tt.
   * - The offset sum left out the post-amplifier's load resistors, 3 to
       4.6 mV at the output for a narrow res_high_po.
     - Blocks trim, costs margin on offset.
     - Loads are drawn 8 um wide, every mismatch source is in the sum, and
       gate area is carried into the input capacitance.
     - ``offset`` with 30 samples.
   * - The trim step moves with RF and the pair's gain: the LSB at the output
       reaches 1.1 mV at slow_cold, and the 15-to-16 carry step of 1 um2
       units has a sigma of 0.84 LSB.
     - Blocks trim at slow_cold and fast_hot.
     - LSB and reach are budgeted at the TIA outputs at every corner, the
       DAC units are sized for 5 % sigma, the search checks the neighbours
       of its first code, and the pair's gain is set by a resistor ratio.
     - ``trim`` with 10 samples at each corner.
   * - Transimpedance at the crossings of passives against transistors:
       ss with low passives gives 82.5 kOhm and ff with high passives at
       85 C gives 117.8 kOhm, a spread wider than the window.
     - Blocks transimpedance at two crossings outside CI.
     - RF is drawn 1 um wide, which removes the width term. No length of RF
       fits both crossings.
     - ``make crossings``: 81.9 and 118.8 kOhm, listed in
       ``doc/crossings.rst`` and on ``signoff/pending``.
   * - The receive slicer sits at a fixed +100 mV while the pair's gain
       follows the sheet and temperature, which leaves 4 to 13 mV at ss,
       low passives and 85 C.
     - Costs margin.
     - The gain is set mainly by a resistor ratio, and the pair stays
       linear over 100 mV of input.
     - ``receive`` at every corner, and at every crossing in
       ``make crossings`` (no wrong bit).
   * - The NMOS pair's tail at slow_cold, fed from a TIA output near the NMOS
       gate-source voltage, loses about 120 mV of Vds and leaves saturation.
     - Blocks bandwidth and gain at slow_cold.
     - The pair runs at a lower current density than the TIA's NMOS, the
       tail sinks are wide, and a res_high_po from each TIA input to vss
       lifts the TIA outputs by Vin RF/Rs.
     - ``ac`` prints the tails' Vds; rows ``tail_headroom`` and
       ``postamp_gain`` of the project's own configuration.
   * - CI time: about 590 model loads, 350 of them from resets in the trim
       search.
     - Costs margin.
     - No reset in the search, one session a sample, only the needed nodes
       saved.
     - CI's wall time, written in the README from its run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The start-up bench compares two matched halves, so with no
       photocurrent and code 16 it reads about 0 us whether or not the
       front end starts.
     - Blocks start-up (a dead front end would pass).
     - The bench applies 1 uA of photocurrent and code 0. Its post script
       fails unless the final outp - outn agrees with the operating point
       of the working front end within 1 mV, both TIA outputs agree with
       theirs, and outp - outn ends more than 10 mV from zero.
     - ``startup`` at every corner. Tests in ``tests/test_settle.tcl``.
   * - No figure reads the post-amplifier's gain, so a pair with a gain of
       1.2 passes every row.
     - Blocks receive margin and offset rows.
     - ``ac`` prints the signed ratio (outp - outn)/(ref_out - sig_out) at
       10 kHz, and the pair runs at about 2 x 94 uA so resistors dominate
       its gain.
     - Row ``postamp_gain`` (1.8 to 2.2) of the project's own
       configuration, at every corner.
   * - The CF capacitors were placed side by side (AB), not common-centroid,
       and the RF resistors only interleaved. No row can show it, because
       the mismatch models hold no gradient.
     - Costs matching in silicon.
     - CF is two equal MIM units and RF four equal segments in the
       schematic, so the layout can place both ABBA about the inverter's
       axis without a schematic change.
     - The drawn ``tia_core`` places the inverter fingers, both CF units
       of each side and the RF segments ABBA (see the note on the drawn
       core). No run can show the gradient, so this stands on the layout
       script alone.

Review of the changes in the first build
----------------------------------------

The first transistor build changed the plan: a level-shift resistor in each
TIA, a post-amplifier at about 2 x 94 uA, a start-up helper on the DAC
reference, and a loop bench that rewrites the tia netlist to break the loop.
A fresh review, given only the specification and the change, simulated the
following cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The nbias start-up helper turns off late at high trim codes. At code
       31 nbias overshoots its final level by 38 mV, and ``startup`` reads
       5.79 us at tt, 5.41 us at slow_cold and 5.83 us at fast_hot. The
       bench at code 12 hid it, because only four units are out of balance
       there.
     - Blocks start-up at real trim codes.
     - The helper became a proportional regulator that lands nbias within
       about 1 mV and a timer that then turns it off for good. The bench
       runs at code 0, which settled slowest once the helper was mended.
     - ``startup`` at every corner at code 0. A power-down too short to
       discharge the timer is not simulated.
   * - Mismatch sample 11 at ss with low passives, -40 C and 1.71 V leaves
       11.2 mV at code 16, and code 0 still leaves 1.75 mV, because the
       reach follows RF and RF is lowest there. CI's trim row draws samples
       1 to 10 only.
     - Blocks trim at a crossing; costs margin at fast_hot (best code 2).
     - The search runs over all 30 samples of the offset row at every
       corner. The miss at the crossing comes with the transimpedance miss
       there and is listed.
     - Row ``trim_30`` of the project's own configuration;
       ``make crossings``.
   * - At the crossings the transimpedance leaves the window (118.8 kOhm
       with high passives at 85 C, 81.9 kOhm with low passives at -40 C),
       bandwidth falls to 18.7 MHz (ff, high passives, 85 C), peaking
       reaches 0.58 dB and the pair's gain 1.75 (ss, low passives, 85 C).
       res_high_po has a positive temperature coefficient, so slow_cold and
       fast_hot pair each sheet extreme with the temperature that cancels
       it.
     - Blocks four front-end rows at crossings outside CI.
     - None yet: the transimpedance spread of a res_high_po RF is wider than
       the window, as the first review found. The misses are listed.
     - ``make crossings`` (record in ``sweeps/crossings.txt``), and the
       rows under ``crossings`` on ``signoff/pending``.
   * - The tail-headroom row is read dark. Under 1 uA of light the signal
       side's tail falls from 0.155 to 0.086 V at slow_cold, and at 2 uA the
       sink is in triode.
     - Costs margin on gain and linearity.
     - The level-shift resistor is 0.45 MOhm (lift about 0.14 V), and the
       ``ac`` bench also reads the signal side's tail under 1 uA.
     - Rows ``tail_headroom`` and ``tail_headroom_lit``.
   * - The 1 uA receive eye keeps 41 mV to the slicer at ff with high
       passives and 85 C, and 47 mV at ss with low passives and 85 C,
       against at least 61 mV at the CI corners.
     - Costs margin.
     - None needed: both still cover an untrimmed 3 sigma offset.
     - ``receive`` in ``make crossings``.

The review also ran cases that held: the loop bench breaks the loop at the
inverter drains, and an independent break at the gate side gave 69.4
degrees against the bench's 70.7 at tt; the start-up bench fails with the
helper disabled; the helper carries under 1e-16 A in operation at every
corner and crossing; and the TIA's devices keep their headroom at
slow_cold with and without light.

Review of the start-up regulator
--------------------------------

The helper on nbias became a proportional regulator with a timer, the DAC
feed moved from twenty to eighteen devices, and the level shift from 0.65
to 0.45 MOhm. A further fresh review simulated the following cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The regulator lands nbias off target under mismatch by a few
       millivolts, and the timer fires late. At ff with high passives and
       85 C, 3 of 10 samples settle after 5 us, the worst at 6.23 us
       (``make crossings``).
     - Blocks start-up at a crossing; costs margin at ff.
     - Two forms were tried and failed (see the note on start-up). Listed.
     - Row ``startup_mismatch`` (10 samples at every corner);
       ``startup_crossing_mismatch`` on ``signoff/pending``.
   * - A power-down leaves the timer charged, so it fires early after the
       supply returns and cuts the regulator short.
     - Misses start-up after a brown-out.
     - A buffered diode fixed it but failed fast supply ramps. Listed until
       the start-up is redesigned at its cause.
     - Bench ``startup_brownout`` and its row at every corner: 7.63 us at
       slow_cold, met elsewhere (``signoff sim signoff/vantia.toml
       startup_brownout``); ``vantia:spec:startup_brownout`` on
       ``signoff/pending``.
   * - A bias current 50 us late lets the timer run on the bias source's
       leakage.
     - Misses start-up when the bias arrives late.
     - Listed until the start-up is redesigned at its cause.
     - Bench ``startup_late_bias`` and its row at every corner: 9.07 us at
       slow_cold, met elsewhere; ``vantia:spec:startup_late_bias`` on
       ``signoff/pending``.

The same review found sound: supply ramps of 10 ns and 100 us, a bias
current 2 or 5 us late, the trim residual and reach over 30 samples at every
corner, the leakage of the regulator after the timer at fast_hot, the noise
with the 0.45 MOhm level shift (1.244 pA/rtHz at tt), and the TIA under
5 uA of light.

Review of the drawn core
------------------------

Before the core was drawn, its plan went to a fresh review with the
specification, the plan, the locked limits, the circuits as built and the
PDK. The review ran one-corner benches with the devices under test changed.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - RF was 1 um wide, which no res_high_po generator draws. At 1.41 um
       each segment's body capacitance roughly doubles and acts against CF,
       and the front end peaked by 0.67 dB at fast_hot. At 0.69 um the
       bandwidth at slow_cold fell to 20.39 MHz.
     - Blocks peaking.
     - RF is drawn 1.41 um wide, and CF was tuned with it at fast_hot and
       slow_cold.
     - ``ac`` and ``tia_ac`` at every corner.
   * - Extraction costs bandwidth through coupling from a TIA's input to
       its output, about 0.2 MHz a femtofarad at slow_cold, while
       capacitance to ground costs little. Metal over a resistor body is
       written as capacitance to ground and hides coupling.
     - Blocks bandwidth at slow_cold.
     - Each TIA's input and output leave the inverter row on opposite
       sides, no signal metal crosses a resistor body, and CF was retuned
       on the extracted front end, equally on both sides.
     - ``ac`` on the extracted core at every corner; ``signoff extract``
       for the coupling (see the note on the drawn core).
   * - The schematic's single 80/0.6 NMOS and 40/0.3 PMOS would be drawn as
       narrow fingers in other model bins, which moves threshold, mismatch
       and peaking.
     - Costs margin.
     - Fingers of 10 um, written into the schematic as repeated
       instances, keep the bin of the wide device. CF was tuned after.
     - ``ac`` at every corner; LVS of ``tia_core``.
   * - The loop bench could not break an extracted loop. It looked for
       ``.subckt tia`` and moved a device only where the output was its
       first terminal, while Magic writes source and drain either way. With
       part of the width left behind it read a false margin.
     - Blocks stability.
     - The bench moves every source or drain on ``out_sig`` of each MOS
       gated by ``in_sig`` or ``gp_sig``, and fails unless none is left on
       that net and the moved widths equal the schematic's.
     - ``loop`` at every corner on the extracted core. Tests in
       ``tests/test_loopnet.tcl`` with swapped source and drain, a finger
       left behind and a short width.
   * - Two netlists of one TIA could drift apart: the reference check's
       rows bind to ``tia``, LVS to ``tia_core``.
     - Cosmetic.
     - ``cells/tia_core.spice`` is written from ``cells/tia.spice`` by
       ``scripts/coregen.tcl``. The noise row is judged on the extracted
       core, and the schematic figure is given beside it in the README.
     - ``tests/test_core.tcl``: the committed netlist is what the writer
       makes, and each half equals ``tia`` without its wire loads.

The layout itself met one more case, a long middle link in each RF chain
that raised the peaking of the core to 0.67 dB at fast_hot. It is described
with its fix in the note on the drawn core.

Repairs after the review of the first build
-------------------------------------------

A review of the first build with the drawn core's plan listed the repairs
below. Each was made on the schematic or in the benches before the core was
signed off.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bandwidth margin before extraction: 21.0 MHz at slow_cold and
       0.42 dB at fast_hot on the schematic, while the drawn core costs
       about 0.2 MHz a femtofarad of input-to-output coupling.
     - Blocks bandwidth with the core extracted.
     - The compensation was tried against the whole RF CF spread in nine
       recorded attempts. The post-amplifier's padding MIM came off and CF
       went one step down, which leaves 20.83 MHz at slow_cold and
       0.25 dB at fast_hot with the core extracted.
     - ``ac`` at every corner; ``make attempts`` (``sweeps/attempts.txt``)
       and the note on the crossings.
   * - The receive bench slices at the UI centre of the input and ignores
       the front end's own latency of 10 to 12 ns.
     - Costs margin (the figure says little about the eye).
     - ``errors`` keeps its rule, and the bench also prints the latency
       from the pattern's first edge and the vertical eye opening at the UI
       centre and one latency later.
     - ``receive`` at every corner; ``tests/test_receive.tcl`` (a known
       delay, twice that delay, a waveform with no edge).
   * - ``pbias`` is shared by both TIAs, so a 20 uA input moves it by
       about 22 mV and the dummy's output by 3 to 4 mV for a microsecond.
     - Costs margin (baseline wander after large inputs).
     - The PMOS reference diode sits in a loop with an NMOS follower, which
       holds ``pbias`` at low impedance (see the note on the pbias kick).
     - Bench ``kick`` and row ``pbias_kick`` (at most 2 mV) at every
       corner: 0.11 to 0.30 mV, against 2.75 to 4.11 mV with the diode.
   * - The noise sweep ended at 19.95 MHz, so the 20 MHz point was never
       read.
     - Costs margin.
     - Linear sweeps of 0.1 MHz steps end on 20 MHz in ``noise`` and
       ``tia_noise``, and ``measure::noise_peak`` fails on a sweep that
       stops short.
     - ``noise`` and ``tia_noise`` at tt; ``tests/test_noise.tcl``.
   * - Comments gave figures that the models do not: RB's noise, and the
       tia's supply figure without the shared PMOS reference branch.
     - Cosmetic.
     - The comments quote the simulated 0.27 MOhm and 0.35 pA/rtHz, and
       the README says what the tia's supply row leaves out.
     - ``tia_noise`` prints ``rb_noise_pa`` and ``rs_noise_pa``.
   * - Pending rows and the sizing note cited runs that were not kept.
     - Cosmetic.
     - The brown-out and the late bias current are kept benches with rows
       of their own, and the notes quote only kept benches.
     - ``startup_brownout`` and ``startup_late_bias`` at every corner,
       listed on ``signoff/pending``.
   * - Differential supply rejection rests on the dummy's MIM matching the
       photodiode, an outside capacitor that does not follow the MIM's
       corner. With 1.14 pF of MIM at slow_cold against 1 pF on the bench,
       supply ripple at 10 MHz reaches outp - outn almost unattenuated, and
       a 50 mV supply step gives a spike of about 38 mV.
     - Costs margin (no row of the specification).
     - Open. It is taken up with the supply rejection work after the
       specification stands.
     - No bench yet.

Review of the buffered pbias
----------------------------

The follower loop on ``pbias`` went to a fresh review with the
specification and the change. It ran the benches and its own decks at the
corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The late bias current then settled in 4.88 us at slow_cold, so its
       pending row stood over nothing that failed, while the crossings at
       -40 C still missed.
     - Blocks CI (a pending row must have something under it).
     - The start-up timer was made faster for the case below, after which
       the late bias misses at slow_cold again (8.95 us) and stays listed.
     - ``startup_late_bias`` at every corner; ``signoff/pending``.
   * - Row ``pbias_kick`` read ``ref_out`` from 0.3 us after each edge,
       where the core's coupling and the post-amplifier's fast kick are
       still decaying, so most of its figure came from paths that
       ``pbias`` does not carry.
     - Costs margin; the row's text was wrong.
     - The row reads from 1 us after each edge.
     - ``kick`` at every corner (0.11 to 0.30 mV with the loop, 2.75 to
       4.11 mV with the plain diode).
   * - XMPD keeps only 26 mV over its vdsat at fast_hot, and the loop's
       gain falls to about 8 there.
     - Costs margin.
     - None. A 5 uA follower sink with a wider follower raised the headroom
       but moved the start-up over mismatch at ff further from its limit.
       The comment states the figures.
     - ``kick`` and ``ac`` at fast_hot.
   * - The DAC reference comment gave an LSB range within 10 % of typical;
       it is 4.2 to 5.2 nA, within 13 %.
     - Cosmetic.
     - The comment is restated.
     - None (a comment).

The review also found sound: the loop's phase margin of 88 to 94 degrees
at every corner and crossing with its real loads, no resting state without
current, start-up with fast supply ramps and a late bias current, the TIA
currents within 2.2 % of the diode's, and the noise.

Review of the lighter post-amplifier input
------------------------------------------

The post-amplifier's padding MIM was removed, CF went from 3.12 to 3.02 um
units, and the degeneration and loads went from 1.25 and 2.4 kOhm to 1.57
and 2.9 kOhm. This reverses the first review's fix of a 0.5 pF load at each
post-amplifier input. The TIA now drives the pair's own 0.38 pF in the
front end and 0.5 pF on the reference check's bench, and CF is tuned on the
front end with the core extracted, while the tia alone keeps its rows at
tt, ss and ff with margin. A fresh review with the specification and the
change found the following.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Row ``startup_mismatch`` missed at ff: 5.21 us on sample 8. The
       buffered pbias adds devices ahead of the regulator, which redraws
       the fixed-seed mismatch, and the regulator's landing error then
       outlasted the timer.
     - Blocks a row.
     - The timer's PMOS went from 0.42/20 to 0.42/16, so it fires early
       enough at ff and late enough at slow_cold (see the note on
       start-up).
     - ``startup_mismatch`` at every corner: at most 4.31 us (ff).
   * - The 30-sample offset sigma rose from 4.34 to 5.42 mV at tt and
       reads 5.95 mV at slow_cold, against 6 mV. Removing the two MIMs
       redraws the fixed-seed samples, and over 100 samples the sigma is
       4.80 mV at tt both before and after.
     - Costs margin on the offset row.
     - None in the circuit. The row stays on its 30 samples at tt.
     - ``offset`` at tt; ``signoff sim signoff/vantia.toml offset
       --corner tt --samples 100`` on both trees.
   * - The crossing record, the pending list and the note on the
       crossings still described the tree before the change.
     - Cosmetic.
     - ``make crossings`` was run again on the final tree and the note and
       list rewritten.
     - ``sweeps/crossings.txt``.
   * - The first review's rows still named the padding MIM as the fix for
       the TIA's load and for the model's fit.
     - Cosmetic; the model's fit must use the real load.
     - This section records the change. The model's TIA is fitted with
       the pair as its load.
     - Bench ``model`` at every corner.
   * - The note on the drawn core still gave 3.12 um CF units, and two
       patch leftovers (``.orig``) were committed.
     - Cosmetic.
     - The note is updated and the leftovers removed.
     - None (records).
   * - The tia alone peaks by 0.49 dB at ss with low passives and 85 C
       (0.38 dB before), because CF is now tuned for the lighter load.
     - Costs margin on a crossing line that no row holds.
     - None needed. The reference check holds the tia at tt, ss and ff.
     - ``make crossings`` (``tia_ac`` lines).

The review also found sound: bandwidth and peaking at every corner, the
phase margin (75 to 83 degrees at the CI corners), the pair's linearity and
output common mode at slow_cold, the trim at every corner, the receive
bench, noise and supply, DRC and LVS of the redrawn core, and both planted
faults.

Findings of the large-input bench
---------------------------------

The ``kick`` bench showed two more cases. Neither has a row in the
specification, and both are open.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``ref_out`` moves by 24 to 27 mV in the first 0.1 us after each
       edge of a 20 uA pulse, through the couplings between the core's
       halves (7.3 fF between the inputs, 5.7 fF between the PMOS gates)
       and through the post-amplifier.
     - Costs margin for about two unit intervals after a large input.
     - Open.
     - ``kick`` prints ``ref_kick_mv``.
   * - After a 20 uA pulse ends, outp - outn reads 130 to 171 mV below
       its dark level at 0.2 us and 33 to 72 mV at 1 us, while the signal
       PMOS gate recovers through its own CC and RB. A 1 uA bit in that
       time can be read as a zero.
     - Costs overload recovery (no row).
     - Open, taken up with the DC offset-cancellation loop.
     - ``kick`` prints ``recovery_200n_mv`` and ``recovery_1u_mv``.

Findings of the design note
---------------------------

The derivations of the design note, set beside the schematic core, showed
one more case. It has no row of its own and is open.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ``pbias`` is not quiet in the band. The post-amplifier's tails swing
       with the signal, and ``ibias`` moves by about 620 V per A of
       photocurrent at 2 MHz with or without ``pbias`` held, most likely
       through the tail sinks' gate-drain capacitance. ``pbias`` then moves
       by about 1 kV per A at 2 MHz and reaches the signal PMOS gate
       through RB, which adds about 0.1 dB to the TIA output's peaking
       (0.135 against 0.031 dB at tt with ``pbias`` held by 10 uF).
     - Costs margin on peaking.
     - Open. A separate mirror for the tails, or a cascode on them, would
       keep the signal off ``ibias``.
     - ``make note`` (``sweeps/design_note.txt``, the runs with ``pbias``
       held).

Review of the drawn core as built
---------------------------------

The core as first drawn went to a fresh review with its layout script, its
GDS and its extraction. The review computed each finger's distance to its
diffusion ends from the GDS, simulated the core with those distances,
tabulated the extracted capacitances of both halves and ran ``core_ac``
with the asymmetries taken out one at a time. It ran no DRC or LVS of its
own. The same review found that the start-up fix of the time could not
work, which is the first row. Every figure in the last column is from the
final ``make signoff`` (``signoff run`` of both configurations, each ending
SIGNOFF PASS) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A diode of unit geometry charges its own gates on its own current
       (49 fF through 0.47 V on 4.7 nA, about 5 us), so it cannot land
       ``nbias`` within a microsecond. A short diode moves the unit current
       by 6 to 13 % over the corners and has more threshold mismatch, while
       the trim reach had 3 % to spare.
     - Blocked the start-up redesign and the trim reach.
     - The unit is 1.2/5, and a 46-finger diode of 2/1 takes about 1 uA
       from the bench current's NMOS mirror through a PMOS mirror. The
       regulator and its timer are gone. The trim reach is held with the
       reference's 3-sigma mismatch in it (note on start-up).
     - ``startup`` (at most 3.49 us), ``startup_mismatch`` (3.55 us),
       ``startup_brownout`` (3.41 us), ``startup_late_bias`` (1.91 us)
       and ``startup_slow_ramp`` (0 us) at every CI corner, the worst at
       slow_cold. ``trim_reach`` at least 7.13 mV (ss), and 5.65 mV at ss
       with low passives and -40 C in ``make crossings``, where every
       start-up row is met too (at most 3.69 us).
   * - Length of diffusion. The signal fingers sat at the ends of the NMOS
       row (1.18 against at least 4.74 um from the edge, PMOS 0.88 against
       1.47 um), and with each finger's ``sa`` and ``sb`` the TIA outputs
       differed by 10.6 mV at tt. No netlist carried ``sa`` or ``sb``.
     - Blocked the trim on silicon (21.7 mV at the outputs against a
       reach near 14 mV).
     - Both TIAs' fingers are placed from one plan in which they share
       every diffusion distance, and ``make layout`` writes each finger's
       ``sa`` and ``sb`` into the extracted netlist and the schematic
       core.
     - ``core_offset`` (under 1e-6 mV at tt and slow_cold, limit 1.5 mV).
       ``offset``, ``trim`` and ``trim_30`` run with the drawn ``sa`` and
       ``sb`` (sigma 4.23 mV at tt, at most 0.57 and 0.63 mV trimmed).
   * - The two RF chains were wired differently, so one middle node
       carried 1.83 fF to vss against 0.99 fF and the halves differed by
       0.94 % at 20 MHz.
     - Cost margin on supply rejection.
     - Each side's segments are neighbour pairs crossed between the two
       arrays, every link in met1.
     - ``core_halves`` at most 0.021 % (slow_cold), limit 0.3 %.
   * - The input trunks ran 107 um side by side, so 1.64 % of the signal
       reached ``out_ref`` at 20 MHz.
     - Cost margin on the differential output.
     - vss shields run between the two sides' trunks and buses.
     - ``core_dummy_share`` at most 0.273 % (ss), limit 0.3 %.
   * - The extraction counts each MIM's met4 over its own bottom plate as
       plate-to-plate capacitance on top of the device's value (53.2 fF on
       CC, 1.05 fF on a CF unit).
     - tool: the extraction. Costs margin on peaking.
     - Listed on ``signoff/pending`` as ``mim_plate_extraction``. The front
       end's peaking and bandwidth are held with those plates taken out
       too.
     - ``peaking_without_plates`` (0.310 dB at fast_hot) and
       ``bandwidth_without_plates`` (21.29 MHz at slow_cold), bench
       ``ac_plates``.
   * - The dummy's 1 pF MIM does not follow the photodiode's coupling to
       the supplies, so a supply step reaches outp - outn.
     - Open.
     - Held for the supply rejection work after the receive lane, and
       listed on ``signoff/pending`` as ``dummy_supply_coupling``.
     - ``core_ac`` prints the halves' largest difference for 10 mV on the
       supply (146 uV at tt). No row holds it yet.

The redesign brought four more findings of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A feed taken from ``pbias`` carries XMPD's mismatch into the LSB
       (reference sigma 6.38 % at slow_cold against 2.89 %).
     - Would have cost the trim reach.
     - The feed comes from the bench current's NMOS mirror. The form is
       kept as the patch ``feed_from_pbias``.
     - ``trim_sweep`` prints ``reference_sigma_pct`` (2.89 % at
       slow_cold, ``signoff sim signoff/vantia.toml trim_sweep --corner
       slow_cold --samples 0``).
   * - The pbias follower around XMPD is a feedback loop whose margin no
       bench showed, and XMPD keeps only about 25 mV over its vdsat at
       fast_hot.
     - Unknown until run.
     - A loop bench of its own with a 60 degree row.
     - ``pbias_stability``, at least 90.6 degrees at every CI corner
       and 90.3 degrees over the crossings.
   * - The smaller unit raises the units' own mismatch, which could make
       the carry to code 16 non-monotonic.
     - Would break the trim search.
     - The unit keeps 1.2/5, whose current sigma of 4.5 % at slow_cold
       stays under the 5 % that the carry allows.
     - ``dac_monotonic``, smallest step 0.39 LSB over 30 samples at
       slow_cold.
   * - The larger LSB that holds the reach widens the residual after trim,
       and the 0.5 mV stretch row misses on some samples.
     - Stretch row only.
     - None within a 5-bit DAC that must reach 5.4 mV at ss with low
       passives and -40 C. Listed on ``signoff/pending`` as
       ``stretch_trim``.
     - ``trim_stretch``, 0.571 mV at slow_cold on 2 of 50 samples.
   * - After the redraw the shielded core brings the dummy's wander near
       0.06 mV at fast_hot, which the kick bench's floor of printing read
       as a missing figure.
     - Bench only.
     - The kick bench prints ``ref_wander_mv`` as it is.
     - ``pbias_kick`` at every CI corner (at most 0.143 mV).
   * - The redraw lowered the TIA's current through ``sa`` and ``sb`` and
       added shield capacitance at the TIA outputs, so the bandwidth at ff
       with high passives and -40 C fell from 20.17 to 19.95 MHz.
     - Broke a crossing.
     - The post-amplifier's loads and degeneration are 8 % lower and its
       tails 8 % stronger, which keeps the gain and raises its pole by
       8 % (note on the crossings).
     - ``make crossings``: 20.17 MHz there, gain at least 1.822 (ss, low
       passives, 85 C).

Review of the model
-------------------

The Verilog-A model went to a check on cases it was not fitted on, with
the core extracted, at tt and slow_cold. Each fix is described in the note
on the model's fit.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The outputs were ideal voltage sources, so a load moved nothing.
       With 1 pF on each output the model read 20.78 MHz at slow_cold
       against 19.05 MHz (+9.1 %).
     - Blocked a chip team's use of the model.
     - Each output is its load resistor, its own capacitance and a sink
       steered by the pair.
     - ``model_load``, 2.07 % at tt and 2.01 % at slow_cold, limit 3 %.
   * - The fitted signal TIA was not the circuit (gm_p 0.407 mS against
       the dummy's 0.909 mS, CC 0.72 pF), and the model read 4.8 % low
       with a 1.5 pF photodiode.
     - Blocked the model outside its one case.
     - A third drive into each PMOS gate, no refinement of the TIAs on
       the front end's response, and a post-amplifier of three poles and
       three zeros.
     - ``model_photodiode``, 0.55 % at tt and 0.74 % at slow_cold,
       limit 3 %.
   * - The supply current counted the bench's 10 uA of bias twice.
     - 10.1 uA of error.
     - ``idd`` leaves out the bias pin's and the loads' currents.
     - ``model_supply``, 0 % at every CI corner, limit 1 %.
   * - The model was linear, so 20 uA drove ``outp`` to 3.58 V and
       ``outn`` to -0.53 V.
     - Broke any system run with overload.
     - The inverter's current, each TIA output and the pair's steering
       are limited where the transistors limit.
     - ``model_rails``, 0 mV beyond the rails at every CI corner, and
       ``make pattern`` (a 20 uA burst in a PRBS7 with noise, no wrong bit
       after it, at every corner).
   * - The design note's f1 and f2 only followed with the post-amplifier's
       input term in P(s), while the text put it in D1 alone.
     - Document only.
     - The text puts the term in P(s) and prints the roots without it.
     - ``make note`` (``sweeps/design_note.txt``, f1 1.17 and f2
       14.31 MHz at tt, 1.38 and 12.11 MHz without the term).

Two gaps stay and have no row of their own. With 1 pF loads the model is
about 2 % fast at every corner, because a heavier load raises the Miller
conductance that the pair's gate-drain capacitance puts on the TIA
outputs, which the model's TIA load, fitted with the post-amplifier in
place, does not follow. After a 20 uA pulse the model swings 1.3 to 1.8
times as far below its dark level as the transistors, while it recovers
within 1.3 % of their time. Both are described in the note on the model's
fit, with their runs.

Review of the bias, core and post-amplifier changes
---------------------------------------------------

The DAC reference's redesign, the redrawn core with its ``sa`` and ``sb``,
the post-amplifier's 8 % mend and the model's output stage and limits went
to one fresh reviewer with the specification and the change alone. It made
about 54 single-thread ngspice runs with fixed seeds, at the CI corners, at
the recorded crossings and at seven more crossings at 1.71 and 1.89 V, and
did not run the whole of ``signoff run``, DRC, LVS, ``trim``, ``offset``,
``receive``, ``kick``, ``core_ac`` or the start-up benches through
signoff. It showed three cases, none of which a CI row holds.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Over 10 mismatch samples at ss with low passives and 85 C, the
       peaking exceeds 0.5 dB on some samples, the more so at 1.71 V
       (nominal 0.419 dB there, 0.499 dB with the MIM plates taken out).
       ``make crossings`` reads 0.517 dB on 1 of 10 samples at 1.8 V and
       0.543 dB on 2 of 10 at 1.71 V, and without the plates 0.604 and
       0.630 dB on 5 and 6 of 10.
       The post-amplifier's mend adds 0.025 to 0.03 dB a sample, and the
       tree before it missed on 2 of 10 samples as well.
     - Costs margin at a crossing under mismatch. No row of the
       specification is held there.
     - Open. The reviewer saw the peaking sort with ``pbias`` and
       proposed a larger XMPD. A test copy with XMPD and its sink four
       times wider (not a design, it costs 30 uA) left the samples at
       0.350 to 0.543 dB, so XMPD is not the cause, and the spread most
       likely comes from the TIA's own devices. The peaking and the
       bandwidth crossings share one window of RF times CF, which the
       bandwidth miss at ff with high passives and 85 C already shows is
       used up. Listed on ``signoff/pending`` as ``crossings_mismatch``.
     - ``make crossings``: rows ``peaking_mismatch`` and
       ``peaking_mismatch_without_plates`` at ``ss_lowrc_hot`` and
       ``ss_lowrc_hot_1v71``.
   * - Over 10 mismatch samples at ff with high passives and -40 C, the
       crossing that the post-amplifier's mend was made for, the
       bandwidth falls under 20 MHz on some samples. The reviewer's decks
       read 19.99 MHz at 1.8 V and 19.88 MHz at 1.71 V. ``make
       crossings``, with signoff's own samples, reads at least 20.04 MHz
       at 1.8 V and 19.94 MHz on 1 of 10 at 1.71 V. With the MIM plates
       taken out every sample reads at least 20.34 MHz.
     - Costs margin at a crossing under mismatch, on the pessimistic
       netlist only.
     - Open, with the case above.
     - ``make crossings``: rows ``bandwidth_mismatch`` and
       ``bandwidth_mismatch_without_plates`` at ``ff_highrc_cold`` and
       ``ff_highrc_cold_1v71``.
   * - The model's bandwidth does not follow average light. With 2 uA of
       DC light at slow_cold the model reads 20.94 MHz against the
       transistors' 16.96 MHz (+23.5 %), at tt 23.76 against 21.71 MHz;
       with 1 uA at slow_cold it is within 2.7 %.
     - Limits the model's use with light above 1 uA.
     - The model's guide and the datasheet state that the model holds up
       to 1 uA of average light. Listed on ``signoff/pending`` as
       ``model_light``. The likely cause, not isolated by a run, is the
       signal side's tail sink leaving saturation, which the model's
       linear post-amplifier poles do not follow.
     - No bench of the project's own yet. The reviewer's decks compared
       an ``ac`` run with the light on against the model card of the same
       corner.

The probes that showed no fault: the DAC feed's headroom (XMNS2 at 0.32 V
against a vdsat near 0.05 V at slow_cold, the unit at 4.95 to 5.97 nA),
XMPD at 0.170 V of Vsd against 0.146 V of vdsat at fast_hot, no second
state of the reference (a bias current 5 us before the supply settled in
3.41 us, a droop to 1.2 V for 10 us in 0.82 us, both at slow_cold), the
post-amplifier's gain of 1.816 to 2.140 and lit tail Vds of at least
0.135 V over the seven added crossings, the trim reach of 5.59 mV at ss
with low passives, -40 C and 1.71 V, the lit tail Vds of at least 0.106 V
over 10 samples at slow_cold, the peaking over 10 samples at fast_hot (at
most 0.357 dB) and the bandwidth over 10 samples at slow_cold (at least
20.55 MHz), and the model with 0.2 pF loads at slow_cold (21.59 against
21.78 MHz).

Review of the receive lane plan
-------------------------------

Before the lane was built, its plan went to a fresh review with the
specification and the whole plan. The review worked by reading and
arithmetic, with one front-end bench at slow_cold and single-device decks.
Every figure in the last column is from ``signoff run
signoff/vantia.toml`` on the tree with the lane.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Limiting-amplifier tails mirrored from the fixed bench current
       spread gm times RL so far over the corners that four stages sized
       for 3 each at slow_cold give 19.3 dB at fast_hot.
     - Blocked the gain at fast_hot.
     - The tails come from a constant-gm reference whose resistor is a
       res_high_po 0.35 um wide, like every load, with a start-up and no
       timer.
     - ``lane_limamp_gain``, 33.20 to 35.45 dB over the CI corners and at
       least 32.78 dB over the crossings (``make crossings``);
       ``limamp_startup``, at most 0.108 us.
   * - The front end is already 2.64 dB down at 20 MHz at slow_cold, so
       four poles near 140 MHz and a padding MIM would take the lane under
       20 MHz.
     - Blocked the lane's bandwidth.
     - Every stage's pole is at least 250 MHz at slow_cold with its real
       load, the last one with 50 fF, and the first stage presents about
       0.2 pF with no padding.
     - ``lane_bandwidth``, 20.95 MHz at slow_cold; ``limamp_pole1`` to
       ``limamp_pole4``, at least 259.9 MHz; ``limamp_input_capacitance``,
       at most 213 fF.
   * - A sink-only loop rails at dark on the dies whose offset needs a
       negative sink current, and light must then slew the sink's gate
       through its threshold.
     - Blocked the loop at dark and the acquisition.
     - A keep-alive PMOS source mirrored from ``ibias`` pushes 40 to
       80 nA into ``in`` while ``dcoc_en`` is high, and is off with it.
     - ``lane_offset_dark``, at most 3.18 mV over 10 samples a corner;
       ``lane_keepalive``, at least 42.3 nA; ``lane_acquire`` from dark.
   * - A weak-inversion OTA is slew-limited, and the gate's swing from
       dark to 5 uA would take about 2 ms at slow_cold.
     - Cost margin on acquisition.
     - The OTA's tail rises by 16 times once one input leads the other by
       about 150 mV, through two auxiliary pairs of 64:1, which leaves
       G_int and the corner nearly unchanged at balance.
     - ``lane_acquire``, at most 0.279 ms (slow_cold); ``lane_highpass_dim``
       and ``lane_highpass_bright``, at most 1.567 kHz.

Review of the receive lane as built
-----------------------------------

The lane as first built went to one fresh reviewer with the specification
and the change alone. It made about 75 ngspice runs at the CI corners and
at seven crossings, with decks of its own for the loop's enable, the
operating point over mismatch and an over-range light step, and did not
run the whole of ``signoff run`` or the planted fault. It showed three
cases and one figure off the architecture's estimate. None of them breaks a
row that CI holds, and all stay open.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After ``dcoc_en`` rises, and likewise at power-up, the integrator
       starts at vss. The error that reaches the OTA (about 12 mV at dark,
       30 to 47 mV at 0.15 uA) is under the boost's threshold, so the sink
       reaches 90 % of its current only after 2.0 to 2.3 ms at 0.15 uA and
       5.3 to 10.0 ms at dark. A 0.3 uA PRBS7 started 1 ms after the enable
       at slow_cold read 126 of 254 bits wrong, and 0 with the integrator
       preset to its settled level.
     - Blocks receiving for milliseconds after each enable or power-up.
       No row holds it.
     - Open. The reviewer proposes precharging Cint while ``dcoc_en`` is
       low to a replica of the sink's gate at dark, with the sink's gate
       held at vss by its own switch. The architecture asks for the
       integrator's output held at vss while the loop is off, so the fix
       changes that statement and needs its own review. Listed on
       ``signoff/pending`` as ``lane_enable_acquire``.
     - The reviewer's decks only. No bench of the project's own yet; it
       comes with the fix.
   * - The limiting amplifier's own offset, with the loop's residual,
       moves its last stage toward its limit at DC, so its small-signal
       gain in the lane falls under 32 dB on 6 of 10 mismatch samples at
       tt (26.5 to 28.6 dB, and 5.8 dB on one). ``lane_limamp_gain`` is
       held on the nominal circuit only (34.33 dB). The signal of the
       lowest light (about 60 mV peak to peak at outp - outn) is far
       larger than these offsets, so wrong bits are not expected, but that
       was not run.
     - Costs the gain row over mismatch.
     - Open. An offset cancellation of the limiting amplifier itself, or
       less gain ahead of the last stage's limit. Listed on
       ``signoff/pending`` as ``lane_limamp_offset``.
     - The reviewer's run of ``lane_ac`` over 10 samples at tt.
   * - At ff with high passives the limiting amplifier's stage poles fall
       under 250 MHz (236.6 to 244.5 MHz at 85 C, 245.7 MHz for stage 3 at
       -40 C). The architecture asks for 250 MHz at slow_cold, where they
       read 259.9 MHz at the least.
     - Information. The lane's bandwidth there, 18.75 MHz, is the front
       end's own crossing miss.
     - None taken. The lane's bandwidth miss is listed with the front
       end's.
     - ``make crossings`` (``lane_ac``); the reviewer's ``limamp_ac`` at
       the crossings.
   * - During the 10 uA pattern at slow_cold the post-amplifier's dark-side
       tail falls to 0.040 V, against the architecture's estimate of about
       0.07 V.
     - Information. The pattern is received without a wrong bit.
     - None needed for the rows. ``lane_receive`` prints the figure.
     - ``lane_receive`` at every corner (0.040 to 0.095 V).

The probes that showed no fault: ``lane_ac`` at seven crossings (gain
32.78 to 36.58 dB, corner at most 1.73 kHz), ``limamp_ac`` at the same
crossings (gain at least 32.89 dB), ``lane_offset`` with 2 or 3 samples at
five crossings (residual at most 1.84 mV, at dark at most 2.41 mV,
keep-alive at least 44.4 nA), ``lane_acquire`` at three crossings (0.12 to
0.21 ms), a step from 10 uA of average light to 0.15 uA (the integrator
rails at vdd and recovers within 10 % in 0.81 ms at slow_cold), and
``lane_receive`` at slow_cold. The reviewer read the benches' measures and
found the loop break exact, the crossings of ``lane_ac`` and the plots of
``lane_noise`` correctly taken, and the pattern's switch from its average
to the data before the first edge.
