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

The levels are the operating point of the ``kick`` bench at code 16 without
light, before its pulse, over the five corners (vantia run, typical value
at tt in parentheses).

=============  =========  ===============================  ==========================================
pin            direction  level                            function
=============  =========  ===============================  ==========================================
``in``         input      0.60 to 0.70 V (0.641 V)         photodiode input of the signal TIA, held
                                                           near the NMOS gate-source voltage
``outp``       output     1.41 to 1.64 V (1.522 V)         positive output of the post-amplifier
``outn``       output     1.41 to 1.64 V (1.522 V)         negative output of the post-amplifier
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
=================================  =====  =====  =====  =====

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
1.239 pA/rtHz at tt with the schematic core (``noise_schematic_pa`` of bench
``noise``, vantia run).

Further figures of the vantia run, over the five corners with the core
extracted:

==========================================  ===================  ==========  ===========
figure                                      range                tt          bench
==========================================  ===================  ==========  ===========
outp - outn over photocurrent at 10 kHz     171.5 to 237.5 kOhm  205.3 kOhm  ``ac``
one level of outp - outn, 1 uA of light     169.4 to 235.4 mV    203.2 mV    ``receive``
latency from the input edge                 10.12 to 12.01 ns    11.15 ns    ``receive``
eye opening at the UI centre                160.4 to 166.1 mV    166.1 mV    ``receive``
eye opening one latency after the centre    169.2 to 234.4 mV    202.2 mV    ``receive``
supply current, whole front end                                  374.4 uA    ``supply``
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
The bench ``model`` writes the card it fitted at its corner into its run
folder as ``model_card.spice``. The trim pins are read as fractions of the
supply, so drive them to 0 V or vdd as on the transistors.

The model is fitted from the blocks with the core extracted at each corner
and simulated in the same run. The table compares it with the transistors
in the vantia run (bench ``model``; noise is the highest from 1 to 20 MHz).

==========  ==================  ==================  ================  ================  ==================
corner      transimpedance      bandwidth           peaking           noise             bandwidth error
            kOhm, model / tr.   MHz, model / tr.    dB, model / tr.   pA/rtHz, m. / tr.
==========  ==================  ==================  ================  ================  ==================
tt          100.02 / 100.02     23.72 / 23.69       0.078 / 0.094     1.259 / 1.278     0.11 %
ss          99.23 / 99.27       24.15 / 24.09       0.122 / 0.124     1.270 / 1.288     0.25 %
ff          100.72 / 100.78     23.30 / 23.29       0.055 / 0.065     1.249 / 1.267     0.06 %
slow_cold   109.98 / 109.99     20.78 / 20.85       0.000 / 0.028     1.104 / 1.109     0.34 %
fast_hot    88.36 / 88.57       27.15 / 27.11       0.281 / 0.247     1.380 / 1.413     0.13 %
==========  ==================  ==================  ================  ================  ==================

The model and the transistors disagree on two figures. The model's peaking
differs by up to 0.034 dB, and at slow_cold it shows none where the
transistors show 0.028 dB. Its noise is up to 2.3 % low, because the fitted
spectrum is a sum of white, 1/f and the inverter's voltage noise shaped by
the fitted TIA. At the nominal circuit the output offset is zero in both,
so the offset parameter carries an offset only when the model is fitted on
a mismatch sample.

``make pattern`` runs a PRBS15, once through (32767 bits) at 25 Mb/s and
1 uA, through the model fitted at each corner, with white input noise at
the model's density at 20 MHz added from a seeded points file. No bit was
wrong at any corner, and the eye at the UI centre was 154.6 mV (slow_cold)
to 160.9 mV (tt) (``sweeps/pattern.txt``). The white noise overstates the
noise below 20 MHz, where the front end's own density is lower. Under the
receive bench's PRBS7 without noise, the model's eye at the UI centre is
2 to 3 % wider than the transistors' at every corner (same record).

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

In the vantia run the ``trim`` bench found codes from 7 to 29 over 30
mismatch samples at each of the five corners. The offset at code 16 ranged
from -12.15 to +8.86 mV there. The mean step of outp - outn from code 0 to
code 31 was 0.76 to 1.05 mV a code. The residual after trim is in rows
``trim`` and ``trim_30`` above.

Drawn core
----------

The signal and dummy TIAs are drawn as one common-centroid cell,
``tia_core``, which is DRC and LVS clean in the tia_core run. It covers
11468 um2 (figure ``tia_core.area_um2`` of the tia_core run) in a bounding
box of 91.24 by 125.69 um (``make layout``).

.. image:: tia_core_layout.png

Layout of ``tia_core``, as built by ``make layout`` and rendered by ``make
plot``.

The post-amplifier, the bias tree, the trim DAC and the dummy's 1 pF MIM are
not drawn, so the area of the whole front end is not known yet.

Not yet drawn or met
--------------------

The post-amplifier, the bias tree and the trim DAC are simulated as
schematics with junction areas and estimated wire loads. The items below
are open. The vantia run ends SIGNOFF OPEN, because every row that it
misses is among them, and the tia_core run ends SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Open item
     - Best figure
     - Run
   * - Transimpedance at the crossings of passives against transistors.
       No res_high_po RF fits both ends of the 85 to 115 kOhm window.
     - 82.2 kOhm at ss, low passives, -40 C, and 118.5 kOhm at ff, high
       passives, 85 C
     - ``make crossings``
   * - Bandwidth at ff with high passives and 85 C, under 20 MHz after
       three recorded attempts.
     - 18.6 MHz
     - ``make crossings``, ``make attempts``
   * - Bandwidth stretch goal of 25 MHz.
     - 20.83 MHz at slow_cold
     - vantia run
   * - Start-up over mismatch at ff with high passives and 85 C. The start-up
       regulator lands off target and its timer fires late.
     - 5.53 us on sample 8, 1 of 10 samples over 5 us
     - ``make crossings``
   * - Start-up after a 10 us brown-out. The timer still holds 0.48 to
       0.64 V when the supply returns and turns the regulator off before
       the DAC reference has landed.
     - 7.71 us at slow_cold, 5.77 us at ff, 5.12 us at tt
     - vantia run, bench ``startup_brownout``
   * - Start-up with the bias current 50 us late. The timer charges before
       the bias arrives, with the same effect.
     - 8.95 us at slow_cold
     - vantia run, bench ``startup_late_bias``

No row holds the recovery after a large input. After a 20 uA, 10 us
photocurrent pulse, outp - outn reads 130 to 171 mV below its dark level
0.2 us after the pulse ends and 33 to 72 mV below it after 1 us (bench
``kick``, vantia run), so a 1 uA bit shortly after such a pulse can be read
as a zero.

Design note
-----------

The design note of vantia follows.

.. include:: design_note.rst
