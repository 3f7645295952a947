vantia photodiode receiver front end
====================================

vantia turns the current of a 1 pF photodiode into a differential voltage on
SKY130. A signal TIA, a CMOS inverter with RF and CF in feedback, gives
100 kOhm of transimpedance over a bandwidth of more than 20 MHz. A dummy TIA
of the same cell, whose input carries a 1 pF MIM capacitor in place of the
photodiode, gives a reference level that follows the signal TIA's DC level
over process, supply and temperature. A resistively loaded NMOS pair with a
gain of 2 takes the difference of the two TIA outputs and drives outp and
outn. You supply one bias current of 10 uA, and a bias tree derives every
current from it. The tree also sinks a fixed pedestal of 16 units from the
signal input, and a 5-bit current DAC sinks 0 to 31 of the same units from
the dummy input, so code 16 balances the pedestal and the trim can correct
an offset of either sign.

Photocurrent that flows into ``in`` is positive, and it makes
v(outp) - v(outn) positive.

Every figure in this datasheet names the run that made it. The vantia run
is ``signoff run signoff/vantia.toml`` and the tia_core run is ``signoff run
signoff/tia_core.toml``, both made by ``make signoff`` on this tree.

Block diagram
-------------

::

              pedestal sink, 16 units
                  |
    in o----------+---->[ signal TIA ]--- sig_out --->[ inn               ]
                               ^                      [   post-amplifier  ]---o outp
                             pbias                    [   gain 2          ]---o outn
                               v                      [                   ]
    ref_in -------+---->[ dummy TIA  ]--- ref_out --->[ inp               ]
    (internal)    |
                  +--- 1 pF MIM, trim DAC <--- trim0 to trim4

    ibias o---->[ bias tree ]---> pbias, post-amplifier tails, pedestal, DAC reference

The PMOS gate of each inverter is AC-coupled to its input and held at
``pbias`` through a resistor, so the bias tree sets the TIA current at every
corner while both devices amplify in the band. outp - outn is the gain of
the pair times ref_out - sig_out.

Pins
----

The levels are the operating point of the ``kick`` bench's deck at code 16
without light, over the five corners (the decks of the vantia run, each
solved with ngspice ``op``, typical value at tt in parentheses).

=============  =========  ===============================  ==========================================
pin            direction  level                            function
=============  =========  ===============================  ==========================================
``in``         input      0.59 to 0.69 V (0.636 V)         photodiode input of the signal TIA, held
                                                           near the NMOS gate-source voltage
``outp``       output     1.41 to 1.64 V (1.524 V)         positive output of the post-amplifier
``outn``       output     1.41 to 1.64 V (1.524 V)         negative output of the post-amplifier
``ibias``      input      0.53 to 0.64 V (0.582 V)         bias current input, 10 uA into the pin
                                                           from a current source to vdd
``trim0``      input      0 V or vdd                       trim code, bit 0 (LSB)
``trim1``      input      0 V or vdd                       trim code, bit 1
``trim2``      input      0 V or vdd                       trim code, bit 2
``trim3``      input      0 V or vdd                       trim code, bit 3
``trim4``      input      0 V or vdd                       trim code, bit 4 (MSB)
``vdd``        supply     1.71 to 1.89 V                   supply
``vss``        supply     0 V                              ground
=============  =========  ===============================  ==========================================

The trim pins drive MOS gates and draw no DC current. Tie each of them to
0 V or vdd, because a floating gate leaves the state of its DAC group
undefined.

Operating conditions
--------------------

=================================  =====  =====  =====  =====
condition                          min    typ    max    unit
=================================  =====  =====  =====  =====
supply, vdd                        1.71   1.8    1.89   V
temperature                        -40    27     85     C
bias current into ``ibias``               10            uA
photodiode capacitance at ``in``          1             pF
load on ``outp`` and on ``outn``          0.5           pF
average photocurrent into ``in``                  1      uA
=================================  =====  =====  =====  =====

The front end holds its rows up to 1 uA of average light. With 2 uA the
bandwidth at slow_cold falls to 16.96 MHz (a run of the review of the bias,
core and post-amplifier changes, in ``doc/design_review.rst``), and the
receive lane's loop removes the average light.

The front-end benches feed the bias current from a 10 uA source with
10 MOhm beside it, and each trim pin through 1 kOhm from 0 V or vdd.

Electrical characteristics
--------------------------

CI holds the front end at five corners: tt, ss and ff at 1.8 V and 27 C,
slow_cold (ss, 1.71 V, -40 C, passives high) and fast_hot (ff, 1.89 V,
85 C, passives low). Each figure below is marked with the netlist that made
it:

extracted
  The signal and dummy TIAs as the drawn cell ``tia_core``, with its
  capacitance extracted from the layout, and the post-amplifier, the bias
  tree and the trim DAC as schematics. signoff reports these rows as met on
  the schematic, because those three blocks are not drawn yet.
schematic
  The cell ``tia`` alone between a 1 pF photodiode and a 0.5 pF load, from
  its SPICE netlist with junction areas and estimated wire loads.
model
  The Verilog-A model (``model/vantia.va``), fitted at each corner by the
  bench ``model`` from the blocks with the core extracted, and simulated in
  the same run.

Mismatch is drawn with fixed seeds. The offset row gives the sigma of
outp - outn over 30 samples at tt, and the trim and start-up rows give the
worst sample at each corner. These are the figures that signoff judges.

.. include:: characteristics.rst

The noise row is taken with the core extracted. The same bench gives
1.250 pA/rtHz at tt with the schematic core (``noise_schematic_pa`` of bench
``noise``, vantia run).

Further figures of the vantia run, over the five corners with the core
extracted:

==========================================  ===================  ==========  ===========
figure                                      range                tt          bench
==========================================  ===================  ==========  ===========
outp - outn over photocurrent at 10 kHz     170.6 to 236.4 kOhm  204.4 kOhm  ``ac``
one level of outp - outn, 1 uA of light     168.5 to 234.5 mV    202.3 mV    ``receive``
latency from the input edge                 10.06 to 11.94 ns    11.08 ns    ``receive``
eye opening at the UI centre                160.7 to 165.9 mV    165.9 mV    ``receive``
eye opening one latency after the centre    168.2 to 233.4 mV    201.3 mV    ``receive``
supply current, whole front end                                  386.3 uA    ``supply``
==========================================  ===================  ==========  ===========

The ``receive`` bench drives a 1 uA PRBS7 photocurrent at 25 Mb/s and slices
outp - outn at 100 mV, half the nominal swing.

Typical performance
-------------------

.. image:: transimpedance.png

Transimpedance of outp - outn against frequency at tt: bench ``ac`` with the
schematic core and with the core extracted, and the model fitted by bench
``model`` (``make plots``).

.. image:: noise.png

Input-referred noise current of the front end from 10 kHz to 100 MHz at tt,
bench ``noise_spectrum`` with the core extracted (``make plots``). The
specification reads it from 1 to 20 MHz.

.. image:: eye.png

Eye of outp - outn for a 1 uA PRBS7 photocurrent at 25 Mb/s, bench
``receive`` with the core extracted, at tt (``make plots``).

.. image:: trim.png

outp - outn against trim code in the dark at tt, on the nominal circuit and
on mismatch sample 1, bench ``trim_sweep`` with the core extracted (``make
plots``).

Model
-----

``model/vantia.va`` is the Verilog-A view of the whole front end, with the
ports of ``vantia``. You compile it with ``make model`` (OpenVAF) into
``build/model/vantia.osdi``, load it in ngspice with ``pre_osdi``, and
instantiate it as an N device with a ``.model`` card of type ``vantia``.
One card a corner is committed in ``model/cards/`` (``vantia_tt.spice``
to ``vantia_fast_hot.spice``), written by ``make model-cards`` from the
bench ``model``'s fit, and ``model/README.md`` shows a deck that loads one.
Each output is the post-amplifier's fitted load resistor to vdd with its
own capacitance, so a load that you add on ``outp`` or ``outn`` moves the
model as it moves the circuit. The TIA outputs and the pair clip where the
transistors clip, so the outputs stay within the supply under overload.
The trim pins are read as fractions of the supply, so drive them to 0 V or
vdd as on the transistors. The model holds up to 1 uA of average light, and above that
it reads more bandwidth than the transistors (``model/README.md``).

The model is fitted from the blocks with the core extracted at each corner
and simulated in the same run. The table compares it with the transistors
in the vantia run (bench ``model``; noise is the highest from 1 to 20 MHz).

=========  ===============  =============  =============  =================  ======  ==========  ==========
corner     transimpedance   bandwidth      peaking        noise              error,  error,      error,
           kOhm, m. / tr.   MHz, m. / tr.  dB, m. / tr.   pA/rtHz, m. / tr.  fitted  1.5 pF      1 pF loads
                                                                             case    photodiode
=========  ===============  =============  =============  =================  ======  ==========  ==========
tt         100.13 / 99.99   23.78 / 23.67  0.126 / 0.094  1.266 / 1.284      0.45 %  0.55 %      2.07 %
ss         99.40 / 99.24    24.17 / 24.07  0.155 / 0.125  1.276 / 1.294      0.43 %  0.37 %      2.04 %
ff         100.84 / 100.75  23.37 / 23.27  0.101 / 0.065  1.255 / 1.273      0.43 %  0.76 %      2.20 %
slow_cold  110.06 / 109.96  20.97 / 20.86  0.031 / 0.028  1.112 / 1.116      0.50 %  0.74 %      2.01 %
fast_hot   88.69 / 88.55    27.16 / 27.06  0.292 / 0.247  1.383 / 1.417      0.38 %  0.32 %      2.04 %
=========  ===============  =============  =============  =================  ======  ==========  ==========

The errors are of the -3 dB bandwidth, model against transistors. The
model is fitted with the 1 pF photodiode and 0.5 pF loads, so the last two
columns are cases that the fit does not see. The supply current agrees
exactly at every corner (386.26 uA at tt, both with the bench's 10 uA of
bias). The model's peaking is up to 0.045 dB higher (fast_hot), and its
noise is up to 2.4 % low, because the fitted spectrum is a sum of white,
1/f and the inverter's voltage noise shaped by the fitted TIA. With 1 pF
loads the model is about 2 % fast at every corner, because a heavier load
raises the Miller conductance that the pair puts on the TIA outputs, and
the model's TIA load is the one fitted with 0.5 pF. Under a 20 uA, 2 us
pulse the model holds outp - outn within 0.02 mV of the transistors'
level (510.8 mV at tt), swings 247 mV below the dark level after it
against the transistors' 156 mV, and recovers in 2096 against 2079 ns.
At the nominal circuit the output offset is zero in both, so the offset
parameter carries an offset only when the model is fitted on a mismatch
sample. Every figure is from bench ``model`` in the vantia run.

``make pattern`` runs a PRBS15, once through (32767 bits) at 25 Mb/s and
1 uA, through the model fitted at each corner, with white input noise at
the model's density at 20 MHz added from a seeded points file. No bit was
wrong at any corner, and the eye at the UI centre was 152.7 mV (slow_cold)
to 159.7 mV (tt) (``sweeps/pattern.txt``). A burst of 50 bits of 20 uA in a
PRBS7 with noise left no wrong bit from 75 bits after the burst, and the
outputs stayed within the supply at every corner (same record). The white noise overstates the
noise below 20 MHz, where the front end's own density is lower. Under the
receive bench's PRBS7 without noise, the model's eye at the UI centre is
0.2 % (slow_cold) to 2.4 % (fast_hot) wider than the transistors' (same
record).

Trim
----

The untrimmed offset comes from mismatch between the two TIAs and within
the post-amplifier. You trim it with no light on the photodiode, as the
bench does, and you start from code 16, which balances the pedestal. A
higher code sinks more current from the dummy input, which raises ref_out
and with it outp - outn, so raise the code if outp - outn is negative and
lower it if it is positive.

The search that CI runs in the ``trim`` bench (``scripts/trimsearch.tcl``)
finds the code as follows:

1. Measure outp - outn at codes 0 and 31. Their difference gives the
   direction of the trim. If the two have the same sign, the offset is out
   of the trim's reach and the search ends at the end of the range where
   the offset is smaller.
2. Find the code by successive approximation from trim4 down to trim0. Set
   each bit in turn, and keep it while outp - outn is still on the same side
   of zero as at code 0.
3. Measure the two codes next to the one found, and take the one of the
   three with the smallest offset, the lower code on a tie.
4. Measure the first code found again. In the bench a move of more than
   10 uV stops the search, because it shows that the circuit changed
   between codes.

Let outp - outn settle after each code before you read it. A change of
trim4 disturbs the DAC reference, which takes longer to settle than the
other bits.

In the vantia run the ``trim`` bench found codes from 7 to 23 over 30
mismatch samples at each of the five corners. The offset at code 16 ranged
from -8.23 to +11.01 mV there. The mean step of outp - outn from code 0 to
code 31 was 0.98 to 1.24 mV a code. The lowest LSB reaches at least
7.13 mV each way at the TIA outputs over the CI corners with the DAC
reference at its 3-sigma mismatch (row ``trim_reach``), and 5.65 mV at ss
with low passives and -40 C (``make crossings``). At tt the reach is
15.4 mV at outp - outn through the pair's gain of 2.04, 3.6 times the
untrimmed offset's sigma of 4.23 mV. The residual after trim is in rows
``trim`` and ``trim_30`` above.

Drawn core
----------

The signal and dummy TIAs are drawn as one common-centroid cell,
``tia_core``, which is DRC and LVS clean in the tia_core run. It covers
14622 um2 (figure ``tia_core.area_um2`` of the tia_core run) in a bounding
box of 115.23 by 126.89 um (``make layout``). Both TIAs' fingers share
every diffusion distance, and ``make layout`` writes each finger's ``sa``
and ``sb`` into the simulated netlists, so the offset, trim and start-up
rows include the length of diffusion. The core's systematic offset is
under 1e-6 mV at tt and slow_cold, its two halves differ by at most
0.021 % at 20 MHz, and the dummy output's share of a signal input is at
most 0.273 % at 20 MHz (rows ``core_offset``, ``core_halves`` and
``core_dummy_share`` of the tia_core run).

.. image:: tia_core_layout.png

Layout of ``tia_core``, as built by ``make layout`` and rendered by ``make
plot``.

The post-amplifier, the bias tree, the trim DAC and the dummy's 1 pF MIM are
not drawn, so the area of the whole front end is not known yet.

Not yet drawn or met
--------------------

The post-amplifier, the bias tree and the trim DAC are simulated as
schematics with junction areas and estimated wire loads, as are the
limiting amplifier and the DC offset-cancellation loop of the receive
lane. Both runs
end SIGNOFF PASS, because every row that CI holds is met at every CI
corner. The items below stay open, each on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Open item
     - Best figure
     - Run
   * - Transimpedance with high passives at 85 C and with low passives at
       -40 C, at every transistor corner. No res_high_po RF fits both ends
       of the 85 to 115 kOhm window.
     - 82.2 kOhm at ss, low passives, -40 C, and 118.5 kOhm at ff, high
       passives, 85 C
     - ``make crossings``
   * - Bandwidth with high passives at 85 C, at every transistor corner,
       under 20 MHz after three recorded attempts.
     - 18.6 MHz
     - ``make crossings``, ``make attempts``
   * - Bandwidth stretch goal of 25 MHz.
     - 20.84 MHz at slow_cold
     - vantia run
   * - Trim stretch goal of 0.5 mV.
     - 0.571 mV at slow_cold, 2 of 50 samples over
     - vantia run
   * - The extraction counts each MIM's met4 over its own bottom plate on
       top of the device's value. The rows with those plates taken out
       stand in.
     - 0.310 dB of peaking at fast_hot, 21.29 MHz at slow_cold
     - vantia run, bench ``ac_plates``
   * - The dummy's 1 pF MIM does not follow the photodiode's coupling to
       the supplies.
     - 146 uV between the halves for 10 mV on vdd at tt
     - tia_core run, bench ``core_ac``
   * - The lane's loop starts with its integrator at vss after
       ``dcoc_en`` rises or at power-up, and takes milliseconds to reach
       the sink's threshold, with wrong bits meanwhile.
     - 2.0 to 2.3 ms at 0.15 uA, 5.3 to 10.0 ms at dark
     - review of the lane as built (``doc/design_review.rst``)
   * - The limiting amplifier's gain in the lane over mismatch, moved by
       its own offset at DC.
     - under 32 dB on 6 of 10 samples at tt
     - review of the lane as built
   * - Targets of the receive lane: the limiting amplifier's current and
       the lane's supply at dark (both under their limits).
     - 55.7 uA against 50 uA, 442.1 uA against 425 uA, at tt
     - vantia run

No row holds the recovery after a large input. After a 20 uA, 10 us
photocurrent pulse, outp - outn reads 131 to 171 mV below its dark level
0.2 us after the pulse ends and 33 to 73 mV below it after 1 us (bench
``kick``, vantia run), so a 1 uA bit shortly after such a pulse can be read
as a zero.

Receive lane
------------

The receive lane ``lane`` places a limiting amplifier behind the front end
and closes a DC offset-cancellation loop around both. The front end keeps
every figure above, because the lane holds ``vantia`` unchanged. The lane's
own figures follow.

.. include:: lane.rst

Design note
-----------

The design note of vantia follows.

.. include:: design_note.rst
