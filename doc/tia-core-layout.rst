Drawn TIA core
==============

The signal and dummy TIAs are drawn as one cell, ``tia_core``, so that both
feedback loops are extracted whole and every matched pair sits about a
common centroid. ``layout/tia_core.tcl`` places the PDK's device generators
in Magic and wires them, and ``make layout`` writes
``build/layout/tia_core.gds``. The rest of the front end stays schematic.

.. image:: tia_core_layout.png

Floorplan
---------

In the table, A is the signal TIA and B the dummy. Every array has a dummy
device at each end with all its terminals on the rail, and a tap ring.

===========  ==========================================  ==========================
group        arrangement                                 devices
===========  ==========================================  ==========================
NMOS         one diffusion: dummy, A4 B4 B4 A4, dummy    16 fingers 10/0.6
PMOS         one diffusion in nwell: dummy, A2 B2 B2     8 fingers 10/0.3
             A2, dummy
CF           dummy, A B B A, dummy                       4 MIM units 3.02 x 3.02 um
CC           two units side by side, mirrored            2 MIM 24.5 x 24.5 um
RF           two arrays of dummy, A B B A, dummy         8 segments 1.41 x 110.6 um
RS           ABBA, 8 segments a side                     16 segments 0.35 x 60.625 um
RB           ABBA, 4 segments a side                     8 segments 0.35 x 67.5 um
===========  ==========================================  ==========================

The inverters and CF form one row at the top. Its outputs leave upward on
met2 buses, and its inputs and PMOS gates leave downward. A TIA's input and
output come near each other only over the heads of the second RF array,
where each input leaves 3.3 to 4.6 um under its output bus. CC sits under
the row, and the resistor arrays fill the rest. No metal crosses a resistor
body, because Magic would write that coupling as capacitance to ground. Only
the generators' own terminal metal overlaps the ends of each body, by
slivers of about 0.03 um2 (a KLayout count on the built GDS). Each side's RF
chain runs from its output down and up the first array, across the tops to
the second array, and down and up again to its input. The ports are labelled
on met2, and vdd on met3.

The cell is 91.24 um by 125.69 um, 11468 um2 (``signoff run
signoff/tia_core.toml``, figure ``tia_core.area_um2``).

Schematic
---------

``cells/tia_core.spice`` is written by ``scripts/coregen.tcl`` (``make
core``) from ``cells/tia.spice``, so both TIAs take their sizes from one
file. The writer suffixes each half's nets and instances with ``_sig`` and
``_ref`` and leaves out the estimated wire loads, which LVS would refuse.
``tests/test_core.tcl`` checks that the committed file is what the writer
makes and that each half equals ``tia`` without its wire loads. The fingers
and resistor segments are written into ``tia`` as they are drawn, so the
reference check's rows see the drawn devices in the same model bins.

Extraction
----------

The front end is simulated with the core extracted (capacitance only). The
coupling from each TIA's input to its output is 5.65 fF on the signal side
and 5.90 fF on the dummy side (``signoff extract signoff/tia_core.toml
tia_core``). Most of it is fringe from the NMOS drain stripes to their gates
and the plate fringe that Magic adds to each CF unit. The schematic ``tia``
carries 6 fF from input to output as an estimated wire load.

The last ``signoff run signoff/vantia.toml`` on this tree, with the core
extracted, gave:

==========  ================  =============  ==========
corner      transimpedance    bandwidth      peaking
==========  ================  =============  ==========
tt          100.02 kOhm       23.67 MHz      0.094 dB
ss          99.27 kOhm        24.07 MHz      0.123 dB
ff          100.78 kOhm       23.27 MHz      0.065 dB
slow_cold   109.99 kOhm       20.83 MHz      0.028 dB
fast_hot    88.57 kOhm        27.09 MHz      0.247 dB
==========  ================  =============  ==========

The core alone (bench ``core_ac``) gives 100.01 kOhm at tt, 110.01 kOhm at
slow_cold and 88.51 kOhm at fast_hot (``signoff sim signoff/tia_core.toml
core_ac`` at each corner). Its outputs carry 0.5 pF each there, more than
the 0.38 pF of the post-amplifier's inputs that CF is tuned against, so the
core alone peaks by 0.54 dB at fast_hot. No row holds the core's peaking.

Failures met
------------

Long middle link of RF
  The first placement took each RF chain from the top of the first array
  down a 110 um channel to the bottom of the second, so that the input
  could leave at the bottom. Each chain's middle node then carried 8 fF to
  vss and 11 fF to the other side's middle node, and the core alone peaked
  by 0.67 dB at fast_hot (``core_ac``). With only those capacitors taken
  out of the extracted deck, the same run gave 0.25 dB, so the middle node
  acts against CF much as RF's own body capacitance does.

  Fix: the two arrays are linked across their tops, and the input leaves
  from the top of the second array, away from the output buses. The middle
  node now carries 2.0 fF to vss and 1.9 fF to the other side.

CF after extraction
  With CF as tuned on the schematic (units of 3.2 um), the extracted front
  end gave 20.12 MHz at slow_cold and 0.38 dB at fast_hot. Taking the whole
  input-to-output coupling out of CF (units of 2.97 um) gave 21.53 MHz but
  0.60 dB, because the capacitance on RF's inner nodes and on the outputs
  also raises the peaking. Units of 3.05, 3.10 and 3.15 um gave 0.52, 0.47
  and 0.42 dB at fast_hot against 21.05, 20.74 and 20.43 MHz at slow_cold
  (``signoff sim signoff/vantia.toml ac`` on each size, runs not kept).

  Fix: CF units of 3.12 um on both sides, about 2.1 fF less per side than
  before extraction, which left 0.048 dB and 0.62 MHz of margin.

  Later the MIM that padded each post-amplifier input to 0.5 pF was
  removed, which raised the TIA's output pole, and CF went one 0.1 um step
  down to 3.02 um units to spend the freed peaking margin on bandwidth (see
  the note on the crossings). The front end now keeps 0.25 dB of peaking
  margin at fast_hot and 0.83 MHz of bandwidth margin at slow_cold.

Bias tree in the core's bench
  The first ``core_ac`` bench fed the core from the bias tree and the DAC,
  which have no layout. A configuration of kind analog holds every block
  of a bench to its layout, so the row failed as not laid out.

  Fix: the bench takes pbias from a plain 5/0.3 PMOS diode at the 10 uA
  bench current, which lands within 2.1 mV of the tree's buffered
  reference for both TIAs at every corner, and leaves
  both inputs without a pedestal or trim current.
