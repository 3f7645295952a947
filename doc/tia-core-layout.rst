Drawn TIA core
==============

The signal and dummy TIAs are drawn as one cell, ``tia_core``, so that both
feedback loops are extracted whole and every matched pair sits about a
common centroid. ``layout/tia_core.tcl`` places the PDK's device generators
in Magic and wires them. ``make layout`` writes ``build/layout/tia_core.gds``,
extracts it and writes the netlist that every run simulates,
``build/layout/tia_core.spice``. The rest of the front end stays schematic.

.. image:: tia_core_layout.png

Floorplan
---------

In the table, A is the signal TIA and B the dummy. Every array has dummy
devices with all their terminals on a rail, and a tap ring.

===========  =================================================  ==========================
group        arrangement                                        devices
===========  =================================================  ==========================
NMOS         one diffusion: d A2 d B4 d A2 d B2 d A4 d B2 d     16 fingers 10/0.6
PMOS         two diffusions: d A2 d B2 d d, then d B2 d A2 d d  8 fingers 10/0.3
CF           d A d B d B d A d                                  4 MIM units 3.02 x 3.02 um
CC           two units side by side, mirrored                   2 MIM 24.5 x 24.5 um
RF           two arrays: d B B A A d, then d A A B B d          8 segments 1.41 x 110.6 um
RS           d B8 A8 d                                          16 segments 0.35 x 60.625 um
RB           d A4 B4 d, under the gap between the CCs           8 segments 0.35 x 67.5 um
===========  =================================================  ==========================

The finger plan of both inverters is ``scripts/fingers.tcl``, which the
layout script, the schematic writer and their tests read. A dummy finger
sits wherever the two TIAs meet, and neighbours of one TIA share their
drain. The inverters and CF form one row at the top. Its outputs leave
upward on met2 buses, and its inputs and PMOS gates leave downward. CC sits
under the row, RB under the gap between the two CCs, and the resistor arrays
fill the rest. No signal metal crosses a resistor body, because Magic would
write that coupling as capacitance to ground. The ports are labelled on
met2, vdd on met3, and the PMOS gates carry the plain labels ``gp_sig`` and
``gp_ref``, which the loop bench looks for.

Each side's RF segments are a neighbour pair in each array. The chain runs
down and up the pair in the array next to the row's left end, crosses over
the tops of both arrays and runs down and up the pair in the other. The
dummy's cross link runs outside the signal's, both in met1, with a vss
shield between them that is tied up to the row's shield through the
channel. The signal's cross link runs on past its ends to weigh about as
much as the dummy's longer one (``rf_inner_trim``). In the first array the
two outputs sit two columns apart with the signal's middle node between
them, and a vss line rises in met3 between the two output lifts. In the
second array the two inputs meet. The signal input leaves in met3 over the
dummy's heads with a met2 vss strip under it. A met1 vss finger separates
the two sides' heads wherever they meet, at the tops and bottoms of both
arrays and at the middle of RB.

RS carries each side's eight segments together, the dummy's from the
column next to its trunk and the signal's from the middle, fed straight down
from its bus. RB carries no DC current, and RS sets the level shift from
its ratio to RF, whose random mismatch is the same in either order, so
neither needs a common centroid. Keeping the sides apart there removes the
far links of the ABBA order, which ran over the other side's heads.

Every bus of one side has vss at the same spacing on both sides: from the
row up, a row shield, ``out_ref``, a shield, ``out_sig`` and the vss rail;
from the row down, a shield, ``in_ref``, ``gp_ref``, a shield, ``gp_sig``,
``in_sig`` and a shield over the CCs. A bus is narrowed to 0.2 um for 1.25
um either side of every wire of the other side that crosses it, because the
overlap at a crossing was most of the coupling left between the two sides.
``out_ref`` is drawn 0.65 um wide and ``in_ref`` 0.7 um, against 0.5 um for
the signal's buses, so that each dummy-side net weighs as much as its
signal-side twin.

The cell is 115.23 um by 126.89 um, 14622 um2 (``signoff run
signoff/tia_core.toml``, figure ``tia_core.area_um2``), against 11468 um2
before this redraw. The extra dummy fingers and CF units widen the row by
about 20 um.

Length of diffusion
-------------------

The kit's MOS models shift a finger's threshold and mobility with its
distances to the two ends of its diffusion (``sa`` and ``sb``, in microns
under the kit's scale option). Magic writes neither. A finger at the end of
an island sits 0.29 um from it, and each finger further in adds the gate
length and 0.29 um. Both TIAs must own the same set of distances. In one
island the ABBA BAAB order of the NMOS pairs does that with the centroids
together. Four PMOS pairs cannot do both in one island, so the PMOS takes
two equal islands, AB and BA.

``make layout`` carries the distances into every netlist:

1. ``layout/tia_core.tcl`` writes the diffusion box of each MOS instance,
   measured in the generator's own cell, to ``build/layout/tia_core.islands``.
2. ``layout/extract.tcl`` extracts the flattened core with Magic.
3. ``scripts/extracted.tcl`` writes every MOS again from Magic's ``.ext``,
   where each device carries its gate's position, with its ``sa`` and ``sb``
   from the island that holds it, and checks that the drawn fingers see the
   same distances that ``cells/tia_core.spice`` carries. A finger that lies
   in no island, or a plan that the drawing does not follow, stops the
   build.

``signoff/tia_core.toml`` and ``signoff/vantia.toml`` name this netlist with
``extracted``, so the core's run, every front-end bench and the crossings
simulate each finger with its own distances. ``scripts/coregen.tcl`` writes
the same distances from the finger plan into the schematic core.

With the distances written in, the earlier layout (one NMOS diffusion
dummy, A4 B4 B4 A4, dummy) put the signal fingers at the island's ends,
1.18 um from the edge against at least 4.74 um for the dummy's. The
systematic offset, with no mismatch drawn, was:

==========  ===================  ==================  ==================
corner      layout               ref_out - sig_out   outp - outn
==========  ===================  ==================  ==================
tt          earlier, no sa/sb    -0.0009 mV          -0.0018 mV
tt          earlier              -10.59 mV           -21.74 mV
tt          redrawn              -0.0017 mV          -0.0035 mV
slow_cold   earlier, no sa/sb    -0.0021 mV          -0.0044 mV
slow_cold   earlier              -10.98 mV           -23.71 mV
slow_cold   redrawn              -0.0034 mV          -0.0072 mV
==========  ===================  ==================  ==================

Each row comes from ``signoff sim signoff/vantia.toml offset --corner C
--samples 0``. The earlier layout's rows were run before the redraw, with
the former DAC reference and post-amplifier, and the redrawn rows on this
tree. The earlier layout's 10.6 mV between the TIA outputs (21.7 mV at the
output) was beyond the trim's reach, which is 8.09 mV there at tt on this
tree (figure ``reach_mv`` of ``trim_sweep`` in ``signoff run
signoff/vantia.toml``). The core alone reads less than 1e-6 mV at every
corner (row ``core_offset``, held within 1.5 mV at tt and slow_cold).

The absolute shift moves both TIAs together. On the redrawn core, before
the new DAC reference and the post-amplifier's 8 % mend, the distances
lowered each TIA's current by about 2.6 uA (3.6 %), and the front end's
supply current read 369.3 uA at tt against 374.4 uA with the same layout
and no ``sa`` or ``sb`` (``signoff sim signoff/vantia.toml supply --corner
tt`` on both netlists). ``signoff run signoff/vantia.toml`` on this tree
reads 386.3 uA at tt (row ``supply``). Most of the rise comes from the
post-amplifier's tails, which now run at 10.8 times the bias current
instead of 10.

Coupling between the two sides
------------------------------

The core's own rows, from ``signoff run signoff/tia_core.toml`` (bench
``core_ac``), hold the two halves' difference and the dummy output's share
at every corner, each within 0.3 % at 20 MHz. The halves' difference drives
each half alone with 1 pF on both inputs and 0.5 pF on both outputs, and
compares the two transimpedances as complex numbers. The share is
``|out_ref|`` over ``|out_sig|`` for a current into ``in_sig``, with the
photodiode beside the signal input and the 1 pF MIM on the dummy's.

==========  ==============  =============  ======================
corner      halves' diff.   dummy share    supply, 10 mV on vdd
==========  ==============  =============  ======================
tt          0.020 %         0.269 %        146 uV
ss          0.020 %         0.273 %        149 uV
ff          0.020 %         0.265 %        143 uV
slow_cold   0.021 %         0.265 %        140 uV
fast_hot    0.019 %         0.256 %        151 uV
==========  ==============  =============  ======================

The supply column is the largest ``out_sig - out_ref`` over frequency for
10 mV of AC on vdd, on the half with equal inputs. It has no row. The
schematic core gives 0. On the earlier layout the same figures at tt were
1.00 % (halves), 1.64 % (share) and 646 uV (supply) with no ``sa`` and
``sb``, and 6.39 %, 1.71 % and 4646 uV with them, because the length of
diffusion also set the two TIAs' currents apart.

Magic's coupling between the two sides (``build/layout/tia_core.spice``,
the sum over every pair of nets):

====================  ===========  ==========
nets                  earlier      redrawn
====================  ===========  ==========
in_sig to in_ref      7.29 fF      1.33 fF
gp_sig to gp_ref      5.74 fF      0.89 fF
out_sig to out_ref    4.06 fF      0.80 fF
RF middle nodes       1.87 fF      0.05 fF
all pairs             31.6 fF      4.9 fF
====================  ===========  ==========

What is left is mostly the fingers where the two TIAs meet in the rows,
the crossings under each bus's neck and the heads where the sides meet.

Schematic
---------

``cells/tia_core.spice`` is written by ``scripts/coregen.tcl`` (``make
core``) from ``cells/tia.spice`` and the finger plan, so both TIAs take
their sizes from one file. The writer suffixes each half's nets and
instances with ``_sig`` and ``_ref``, leaves out the estimated wire loads,
which LVS would refuse, and gives each MOS the ``sa`` and ``sb`` of its
finger, the smaller first. It stops if the plan gives the two TIAs different
distances or another finger count than ``tia``. ``tests/test_core.tcl``
checks that the committed file is what the writer makes, that each half
equals ``tia`` without its wire loads and its distances, and that both
halves carry the same distances finger by finger. ``tia`` itself carries no
``sa`` or ``sb``, so the reference check's rows see the model's reference
device.

Extraction
----------

The front end is simulated with the core extracted (capacitance only). The
coupling from each TIA's input to its output is 5.62 fF on the signal side
and 5.65 fF on the dummy side, 2.11 fF of each from the MIM plates below.
The schematic ``tia`` carries 6 fF from input to output as an estimated
wire load.

Magic counts the met4 over each MIM's own bottom plate as plate-to-plate
capacitance on top of the model's value: 53.18 fF on a 24.5 um unit and
1.05 fF on a 3.02 um unit. ``make layout`` extracts a lone unit of each size
(``build/layout/mim_*.spice``), and ``scripts/extracted.tcl`` moves that
amount out of Magic's coupling into elements of its own,
``Cplate_in_sig_out_sig`` and the like, which leave every run unchanged. CF
was tuned against an input-to-output figure that holds 2.11 fF of it a side.
The benches ``core_ac`` and ``ac_plates`` set those elements to zero and
print the bandwidth and peaking again beside the figures with them. The
rows ``peaking_without_plates`` and ``bandwidth_without_plates`` hold the
front end to the specification's peaking and bandwidth either way, and the
extraction's plates are listed in ``signoff/pending`` as the tool's.

==========  ==========================  ==========================
corner      front end, with / without   core alone, with / without
==========  ==========================  ==========================
tt          23.66 / 24.11 MHz,          25.82 / 26.30 MHz,
            0.094 / 0.134 dB            0.205 / 0.273 dB
ss          24.05 / 24.51 MHz,          26.21 / 26.69 MHz,
            0.125 / 0.171 dB            0.269 / 0.347 dB
ff          23.25 / 23.71 MHz,          25.39 / 25.89 MHz,
            0.065 / 0.095 dB            0.145 / 0.203 dB
slow_cold   20.84 / 21.29 MHz,          23.12 / 23.65 MHz,
            0.028 / 0.030 dB            0.033 / 0.051 dB
fast_hot    27.04 / 27.51 MHz,          28.68 / 29.13 MHz,
            0.247 / 0.310 dB            0.514 / 0.612 dB
==========  ==========================  ==========================

The front-end figures come from the bench ``ac_plates`` in ``signoff run
signoff/vantia.toml`` and the core's from the bench ``core_ac`` in
``signoff run signoff/tia_core.toml``, both on this tree. You can run one
corner alone with ``signoff sim signoff/vantia.toml ac_plates --corner C``
or ``signoff sim signoff/tia_core.toml core_ac --corner C``. The core alone
loads each output with 0.5 pF, more than the 0.38 pF of the
post-amplifier's inputs that CF is tuned against, so it peaks more than the
front end. No row holds the core's own peaking.

With the core redrawn and extracted, ``signoff run signoff/vantia.toml`` on
this tree gives these figures at the CI corners (benches ``ac``, ``loop``
and ``trim``, the last column the worst of the 30 samples of row
``trim_30``):

==========  ===============  ==========  ========  =========  ==========
corner      transimpedance   bandwidth   peaking   loop PM    trim, 30
==========  ===============  ==========  ========  =========  ==========
tt          99.99 kOhm       23.66 MHz   0.094 dB  75.2 deg   0.494 mV
ss          99.24 kOhm       24.05 MHz   0.125 dB  73.9 deg   0.468 mV
ff          100.75 kOhm      23.25 MHz   0.065 dB  76.6 deg   0.627 mV
slow_cold   109.96 kOhm      20.84 MHz   0.028 dB  81.1 deg   0.571 mV
fast_hot    88.55 kOhm       27.04 MHz   0.247 dB  70.8 deg   0.485 mV
==========  ===============  ==========  ========  =========  ==========

The same run reads 1.284 pA/rtHz of input noise at tt and an untrimmed
offset sigma of 4.23 mV over 30 samples at tt (row ``offset``). At code 16
of the trim search the same 30 samples give a sigma of 3.92 to 4.61 mV at
the other four corners. The worst of 10 trimmed samples is 0.571 mV
(slow_cold), ``receive`` makes no wrong bit at any corner, and ``startup``
settles within 3.49 us (3.55 us over mismatch). The redraw lowered the
bandwidth at slow_cold from 20.83 to 20.60 MHz, with the former DAC
reference and post-amplifier. On this tree, with the post-amplifier's 8 %
mend, it reads 20.84 MHz.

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
  from the top of the second array, away from the output buses.

CF after extraction
  On the earlier layout, with CF as tuned on the schematic (units of
  3.2 um), the extracted front end gave 20.12 MHz at slow_cold and 0.38 dB
  at fast_hot. Taking the whole input-to-output coupling out of CF (units
  of 2.97 um) gave 21.53 MHz but 0.60 dB, because the capacitance on RF's
  inner nodes and on the outputs also raises the peaking.

  Fix: CF units 2.1 fF a side smaller than before extraction, later one
  0.1 um step smaller again (3.02 um) when the padding MIM left the
  post-amplifier's inputs. The redraw kept them.

Bias tree in the core's bench
  The first ``core_ac`` bench fed the core from the bias tree and the DAC,
  which have no layout. A configuration of kind analog holds every block
  of a bench to its layout, so the row failed as not laid out.

  Fix: the bench takes pbias from a plain 5/0.3 PMOS diode at the 10 uA
  bench current, which landed within 2.1 mV of the tree's buffered
  reference at every corner when the bench was written.

Signal fingers at the diffusion's ends
  No netlist carried ``sa`` or ``sb``, so the 10.6 mV that the earlier
  NMOS and PMOS order put between the two TIA outputs reached no run.

  Fix: the finger plan and the flow of distances described above.

RF chains wired unlike each other, and the dummy's input among the signal's heads
  The earlier arrays joined the signal's columns 1 and 4 over a met2 track
  and the dummy's neighbours in met1, so the halves differed by 1.0 % at
  20 MHz. The first redraw nested the cross links the other way round,
  which left the dummy's input track over the signal's middle node
  (0.59 fF, 0.17 % of the share on its own).

  Fix: neighbour pairs in met1 in both arrays, the signal's link inside,
  the shield between the links, and the outputs and inputs placed as
  described above.

Shields on one side only
  A vss line first drawn under ``in_sig`` alone cut the share but raised the
  halves' difference from 0.27 % to 0.40 %, because it loaded one input and
  not the other. The RF middle node moves the halves' difference by about
  0.23 % a femtofarad.

  Fix: every bus sees vss at the same spacing on both sides, and the
  dummy-side buses are widened until each net weighs as much as its twin.

Necks that cut their own bus
  Narrowing a bus under a crossing wire first reached the bus's own via
  where the dummy's CC lead crosses ``in_sig`` beside a gate drop of the
  signal NMOS, and LVS found a signal gate group cut off its bus. Two necks 1.8 um apart left a sliver
  of met2 under the width rule.

  Fix: a neck stops 0.5 um short of the bus's own taps and ends, and necks
  closer than 0.3 um merge.

DRC that the script did not see
  The layout script counted errors in Magic's default DRC style, which
  missed met1 spacing errors that signoff's full deck found at the RF
  shield's via and at the RB and RS fingers, and a met3 feed of RB 0.8 um
  from the CC's bottom plate (the MIM rules ask 1.2 um).

  Fix: the script now counts in ``drc(full)``, the CCs sit 2.4 um either side
  of the middle, and the fingers keep clear of the vias.
