TIA sizing: transimpedance at fast_hot and peaking
==================================================

Both misses below were found and mended on a scratch bench (the tia with a
PMOS reference diode fed by 10 uA, a 1 pF photodiode and a 0.5 pF load)
before the bias tree existed. That bench and its runs were not kept, so this
note gives their causes and fixes without their figures. The figures quoted
are from kept benches.

Transimpedance under 85 kOhm at fast_hot
  RF was first drawn for about 98 kOhm, and the 10 kHz transimpedance fell
  under the specification's 85 kOhm at fast_hot. Below the coupling corner
  the PMOS gate is held at pbias, so the 10 kHz value is about RF less 1/gm
  of the NMOS, and res_high_po loses about 10 % from tt to fast_hot (low
  sheet, 85 C).

  Fix: RF is sized for 100.0 kOhm of transimpedance at tt. With RF drawn
  1.41 um wide and the core extracted, ``ac`` reads 100.0 kOhm at tt,
  88.6 kOhm at fast_hot and 110.0 kOhm at slow_cold (``signoff run
  signoff/vantia.toml``, table in ``build/signoff/vantia/spec/table.md``).

Peaking at fast_hot
  With 0.5 um devices the tia peaked by about 1 to 2.5 dB at tt over CF
  from 32 to 50 fF. A first cell with a 30/0.3 NMOS still peaked near the
  limit at fast_hot, where RF and CF are both low and the zero
  1/(2 pi RF CF) moves up while the loop's poles stay put.

  Fix: the inverter runs at about 72 uA with a wider NMOS, and CF is two
  MIM units. Over the sizes tried (NMOS 45/0.45 to 100/0.6, PMOS 40/0.3 to
  60/0.6, two currents, CF in steps of 0.1 um) the bandwidth at slow_cold
  and the peaking at fast_hot traded against each other through CF alone,
  and the device sizes barely moved that balance. CF was tuned again for
  the drawn core (see the note on the drawn core). With the core extracted,
  ``ac`` gives 20.8 MHz at slow_cold and 0.25 dB at fast_hot (``signoff run
  signoff/vantia.toml``), with CF units of 3.02 um after the post-amplifier's
  padding MIM came off (see the note on the crossings).
