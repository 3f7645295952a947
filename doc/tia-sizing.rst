TIA sizing: transimpedance at fast_hot and peaking
==================================================

Both misses were met on a scratch bench (the tia with a PMOS reference diode
fed by 10 uA, a 1 pF photodiode and a 0.5 pF load) before the bias tree
existed. The figures below are from that bench, which is not kept.

Transimpedance under 85 kOhm at fast_hot
  With RF drawn at 97.9 kOhm, the 10 kHz transimpedance was 94.5 kOhm at tt
  and 83.9 kOhm at fast_hot, under the specification's 85 kOhm. Below the
  coupling corner the PMOS gate is held at pbias, so the 10 kHz value is
  about RF less 1/gm of the NMOS, and res_high_po loses about 10 % from tt to
  fast_hot (low sheet, 85 C).

  Fix: RF is sized for 100.0 kOhm of transimpedance at tt. The ``tia_ac``
  and ``ac`` benches now read 100.0 kOhm at tt, 88.6 kOhm at fast_hot and
  110.0 kOhm at slow_cold (last ``signoff run``, RF drawn 1.41 um wide and
  the core extracted).

Peaking at fast_hot
  With 0.5 um devices and CF between 32 and 50 fF the tia peaked by 0.9 to
  2.4 dB at tt. The first cell (30/0.3 NMOS, 42 fF) still peaked by 0.46 dB
  at fast_hot, where RF and CF are both low and the zero 1/(2 pi RF CF)
  moves up while the loop's poles stay put.

  Fix: the inverter runs at about 72 uA with a wider NMOS, and CF is two
  MIM units. Over every size set tried (NMOS 45/0.45 to 100/0.6, PMOS 40/0.3
  to 60/0.6, two currents, CF in steps of 0.1 um), the front end gave 20.4
  to 21.1 MHz at slow_cold where fast_hot peaked by 0.4 dB, so CF sets that
  balance and the sizes barely move it. Those grid runs are not kept. CF
  was tuned again for the drawn core (see the note on the drawn core), and
  the front end now gives 20.6 MHz at slow_cold and 0.45 dB at fast_hot
  with the core extracted (``ac`` in the last ``signoff run``).
