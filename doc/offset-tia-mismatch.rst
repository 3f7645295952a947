Untrimmed offset from the TIA devices
=====================================

The first front end (TIA NMOS 30/0.3, PMOS 40/0.3) gave an output offset
sigma of 5.68 mV over 30 samples at tt, against the specification's 6 mV and
the 3 mV target (``signoff sim signoff/vantia.toml offset --corner tt`` on
those sizes). The difference of the two TIA outputs alone had a sigma of
2.96 mV, and one sample of ten at tt stayed negative at every trim code.

Cause
  The TIA's DC output is the NMOS gate-source voltage at the current that the
  PMOS delivers, so the NMOS threshold mismatch appears at the output whole,
  and the PMOS threshold mismatch appears scaled by gmp/gmn. With 9 um2 of
  NMOS gate the kit's mismatch model gives about 1.3 mV a device. The
  post-amplifier's pair adds 1.7 mV at the output.

Fix
  The NMOS is 80/0.6 (48 um2). The PMOS stays 40/0.3, because a longer PMOS
  hangs more capacitance on the coupling node and cost more bandwidth at
  slow_cold than it saved in offset. The ``offset`` bench read 3.96 mV at
  tt with these sizes. After later changes to the bias tree and the level
  shift redrew the samples, and the NMOS was split into eight 10/0.6
  fingers for the drawn core, the last ``signoff run`` reads 5.42 mV, and
  the trim leaves at most 0.51 mV over 30 samples at each corner
  (``trim``). The 30-sample figure moves with every change of the netlist
  that redraws the samples: over 100 samples the sigma is 4.80 mV at tt
  (``signoff sim signoff/vantia.toml offset --corner tt --samples 100``).
