Design note: the TIA's finite gain, and how CF damps its loop
==============================================================

The signal TIA is an inverter with RF and CF in feedback. Its finite gain
leaves a small transimpedance error, and CF puts a zero in its loop that
damps the peaking of the loop's two poles. Both are derived below and set
beside simulation. Every figure quoted comes from
``sweeps/design_note.txt``, which ``make note`` (``scripts/note.tcl``)
writes. The last run made 38 simulations, one at a time, in 55 s of wall
time.

Every run is ``signoff sim ... --schematic``. The core is therefore the
schematic one, which carries none of the tia's estimated wire loads
(``CWIN``, ``CWOUT``, ``CWIO``, ``CWGP``), and every figure here belongs to
that netlist. ``benches/tia_op.sp`` is the front end of the ``ac`` bench
(code 16, 1 pF photodiode, the post-amplifier as the TIA's load). It
prints the operating point of the signal inverter, the kit's values of its
passives, and the AC response of ``sig_out``. It reads the devices by their
schematic names, so it runs only with ``--schematic``. signoff/vantia.toml
does not list it. The script writes ``build/note/note.toml``, which
includes that file and adds the bench.

Units below: conductances in uS or mS, capacitances in fF or pF.

The small-signal circuit
------------------------

The TIA has three nodes: ``in``, ``out`` (``sig_out``) and the PMOS gate
``gp``.

* ``in``: the photodiode (Cpd = 1 pF), the NMOS gate (transconductance
  gm_n, capacitance to vss), RS to vss, the pedestal sinks' drains, RF's and RS's body
  capacitance, and CC to ``gp``.
* ``out``: the NMOS and PMOS drains (gds_n + gds_p), their junctions, the
  post-amplifier's input, and RF's body capacitance.
* ``in`` to ``out``: RF, CF (two MIM units), the NMOS gate-drain overlap,
  and a negative share of RF's body capacitance (see below).
* ``gp``: CC to ``in``, the PMOS gate (transconductance gm_p, capacitance
  to vdd), the PMOS
  gate-drain overlap to ``out``, and RB to ``pbias``.

Each res_high_po segment in the kit puts half of its body capacitance C at
each of its ends, to vss. A chain of N equal segments between two nodes
then acts, to first order in frequency, as R in parallel with
-C (N^2 - 1)/(6 N^2), with C/2 from each end to vss. RF has four segments,
so its share across itself is -0.156 C_RF. At tt C_RF = 67.3 fF, which
takes 10.5 fF off CF. This is the sense in which "RF's body capacitance
acts against CF" in ``cells/tia.spice``. A chain grounded at its far end
(RS, RB) shows C (1/(2N) + (N - 1)(2N - 1)/(6 N^2)) at its other end.

The PMOS gate follows the input through the divider CC : (C_gp - CC), with
C_gp = CC + C_gd,p + C_gr, where C_gr is the PMOS gate to vdd plus RB's
body. Well above the coupling corner f_c = 1/(2 pi RB C_gp)::

    v(gp) = k_g v(in) + k_d v(out),   k_g = CC/C_gp,   k_d = C_gd,p/C_gp

At tt, C_gp = 1.286 pF, k_g = 0.945, k_d = 0.0022 and f_c = 454 kHz. f_c
runs from 379 kHz (slow_cold) to 561 kHz (fast_hot). Below f_c, RB holds
``gp`` at pbias and only the NMOS amplifies.

1. Transimpedance and the inverter's finite gain
------------------------------------------------

Let the inverter have transconductance gm from ``in`` to ``out`` and
output conductance go. Put RF across it, RS from ``in`` to vss, and 1 A of
photocurrent into ``in``. At low frequency the current law at ``out``
reads::

    gm v(in) + go v(out) + (v(out) - v(in))/RF = 0
    =>  v(out) = -A v(in),   A = (gm - 1/RF)/(go + 1/RF)

The -1/RF in the numerator is the current that RF feeds forward from the
input to the output. At ``in``::

    1 = v(in)/RS + (v(in) - v(out))/RF = v(in) (1/RS + (1 + A)/RF)

so::

    Zt = v(out)/1 A = -RF A/(1 + A + RF/RS)
                    = -RF/(1 + (1 + RF/RS)/A)

With RS open this is the textbook -RF A/(1 + A). RS adds RF/RS, about
0.21 here, to the 1. The error is close to (1 + RF/RS)/A.

Below the coupling corner only the NMOS amplifies::

    A_low  = (gm_n - 1/RF)/(gds_n + gds_p + 1/RF)

Above the corner the PMOS adds k_g gm_p. Its gate-drain overlap feeds
k_d v(out) back to its own gate, which acts as an extra output conductance
k_d gm_p. CC is then a short, so RB hangs from the input to pbias and
joins RS as k_g^2/RB::

    A_high = (gm_n + k_g gm_p - 1/RF)/(gds_n + gds_p + k_d gm_p + 1/RF)
    1/RS  ->  1/RS + k_g^2/RB                      (above the corner)

The pedestal sinks on the input add their gds (10 nS) to 1/RS in both
regions. gm and gds are the sums over the eight NMOS and four PMOS fingers
at the operating point. RF and RS are read from their DC current in the
circuit, which includes the body's temperature coefficient. RB carries no
DC current. Its heads and bodies are read from the kit's model, and the
bodies are scaled by the temperature factor that RS shows (both are
0.35 um res_high_po).

Figures from part 1 of the record. The "10 kHz" column is the deck's
``|v(sig_out)|``, and "diff." is the formula's difference from it:

==========  =====  =====  =====  ======  ======  =====  ========  ========  =======
corner      gm_n   gm_p   go     RF      RS      A_low  Zt_low    10 kHz,   diff.
            mS     mS     uS     kOhm    kOhm           formula   tia_op
==========  =====  =====  =====  ======  ======  =====  ========  ========  =======
tt          1.368  0.906  24.05  103.00  490.25  40.23  99.989    99.995    -0.006 %
ss          1.346  0.890  23.04  102.20  474.32  40.69  99.235    99.241    -0.005 %
ff          1.393  0.924  25.24  103.81  507.30  39.68  100.748   100.754   -0.006 %
slow_cold   1.462  0.996  24.87  113.05  524.70  43.11  109.949   109.956   -0.007 %
fast_hot    1.327  0.879  24.78  91.44   446.84  36.85  88.543    88.548    -0.005 %
==========  =====  =====  =====  ======  ======  =====  ========  ========  =======

The ``ac`` bench, on the same netlist, reads 99.995, 99.241, 100.754,
109.956 and 88.548 kOhm at the same corners, the deck's figures to within
0.1 ohm. The formula holds to 0.007 % at every corner. The finite gain
costs 2.9 % at tt (Zt = 0.971 RF). RS in the kit's model is 0.49 MOhm at tt, so RF/RS = 0.21.

In the band:

==========  ======  ========  ==============  =======  ========  =========
corner      A_high  Zt_high   Zt at 2 MHz,    2 MHz,   2 MHz,    fc
                    plateau   three-node      pbias    tia_op    kHz
                              model           held
==========  ======  ========  ==============  =======  ========  =========
tt          61.97   100.488   100.324         100.417  100.711   454
fast_hot    56.55   89.030    88.908          88.971   89.268    561
==========  ======  ========  ==============  =======  ========  =========

(The record gives all five corners for the first three columns.) The PMOS
raises the gain by half. The transimpedance moves up by only 0.50 %
(0.043 dB), because the error is about (1 + RF/RS)/A and A was already
near 40. RB's share of the input
halves what the PMOS would otherwise give. 2 MHz lies only 4.4 corners
above f_c, where the coupling's phase still matters. So the three-node
model (``in``, ``out``, ``gp`` with RB to a quiet pbias) is also evaluated
at 2 MHz, where it reads below the plateau. With pbias held by 10 uF on a
copy of the tree, the simulation lies between the two. It is 0.09 % above
the model and 0.07 % below the plateau at tt, and 0.07 % from each at
fast_hot.

The tree itself reads 0.29 % (tt) and 0.33 % (fast_hot) higher than with
pbias held, because pbias is not quiet in the front end. The
post-amplifier's tails swing with the signal, with ``tailn`` at about 0.69
times ``sig_out``. ``ibias`` moves by 684 V per A of photocurrent at
2 MHz and at tt, against 100 kV per A at ``sig_out``. pbias moves by
1115 V per A at 2 MHz and by 2897 V per A at 10 MHz (record part 1c, all
five corners alike). With pbias held, ``ibias`` still moves by as much
(674 V per A at tt), so the signal reaches ``ibias`` without passing
through pbias. Among the nodes that a device couples to ``ibias``, only
the tails carry signal that does not come from ``ibias`` itself. They
couple through the gate-drain capacitance of the tail sinks XMTP and
XMTN. That is an inference from
the netlist: the record gives the levels only. Through RB, pbias adds to
the signal PMOS gate. Part 2 shows what that does to the peaking.

2. How CF damps the loop
------------------------

The two-node form
~~~~~~~~~~~~~~~~~

Above the coupling corner, the gate node reduces to its star-to-mesh
equivalent, and the TIA is a two-node circuit::

    Yi = Gi + s Ci             in to ground, Gi = 1/RS + g_ped + k_g^2/RB
    Yo = Go + G_post + s Co    out to ground, Go = gds_n + gds_p + k_d gm_p
    Yf = 1/RF + s C_F          in to out
    gm = gm_n + k_g gm_p

    Zt(s) = -(gm - Yf) / (Yi Yo + Yf (Yi + Yo + gm))
          = -(gm - 1/RF - s C_F) / (D2 s^2 + D1 s + D0)

    D0 = Gi Go + (Gi + Go + gm)/RF
    D1 = Gi Co + Go Ci + (Ci + Co)/RF + C_F (Gi + Go + gm) + G_post (Ci + C_F)
    D2 = Ci Co + C_F (Ci + Co)

The zero at (gm - 1/RF)/C_F lies near 7 GHz and is left out below. The
node capacitances add up as follows (tt, record part 1, ``model tt``):

* Ci = 1.369 pF: Cpd 1000 fF, NMOS gate to vss 249.9 fF, RF's end
  33.7 fF, RS's end 5.8 fF, pedestal drains 14.7 fF, and CC in series with
  the rest of ``gp`` 64.6 fF.
* Co = 0.422 pF: the post-amplifier's input 356.3 fF, NMOS and PMOS drains
  32.3 fF, RF's end 33.7 fF, and 0.1 fF through ``gp``.
* C_F = 52.0 fF: the MIM CF 40.2 fF, the NMOS gate-drain overlap 19.7 fF,
  2.6 fF through ``gp``, and RF's share -10.5 fF. The parasitic part is
  11.8 fF.

The post-amplifier's input is the gate row of its input device, with the
drain and source gains (``outp`` and ``tailn`` over ``sig_out``) read from
the same run at 30 MHz, near every run's natural frequency (28 to 32 MHz).
Its real part is 356 fF, and the Miller gain's phase gives a conductance
G_post = 5.9 uS. G_post loads ``out`` as Go does, but it comes from the
phase of the Miller gains, which grows with frequency, and it is absent at
DC. It is therefore kept in the s terms of Yo, where it gives
G_post (Ci + C_F), and left out of the DC terms D0 and P0. At 30 MHz,
w (Ci + C_F) = 268 uS dwarfs the Gi + 1/RF that it would also multiply.

Loop gain, poles and zero
~~~~~~~~~~~~~~~~~~~~~~~~~

Break the loop at the inverter's transconductance. The passive network
from its current to ``in`` gives::

    T(s) = gm (1/RF + s C_F) / P(s),   P(s) = Yi Yo + Yf (Yi + Yo) = P2 s^2 + P1 s + P0

    P1 = Gi Co + Go Ci + (Ci + Co)/RF + C_F (Gi + Go) + G_post (Ci + C_F)

G_post is part of the passive network, so P1 carries it, and D1 = P1 +
gm C_F carries it through P1. P has two real roots. The lower one, f1, is
the input node's: Ci, which is mostly the photodiode and the inverter's
input, against Gi and RF. That is 1.17 MHz at tt. The higher one, f2, is
the output node's: Co, which is mostly the post-amplifier's input, against
Go + 1/RF ((Go + 1/RF)/(2 pi Co) = 13.5 MHz, f2 = 14.31 MHz at tt).
G_post, read at 30 MHz and held there, spreads the two roots apart. Near
f2 the Miller conductance is about a quarter of that value, and without it
the roots lie at 1.38 and 12.11 MHz at tt (``f_pole1_no_post`` and
``f_pole2_no_post`` in the record). The damping below does not depend on
that choice, because D holds G_post either way. The numerator puts a zero
at fz = 1/(2 pi RF C_F). The closed loop's denominator is D = P + gm Yf,
which gives::

    wn^2    = (1 + T0) w1 w2                         T0 = gm/(RF P0)
    2 zeta wn = w1 + w2 + T0 w1 w2 / wz               wz = 1/(RF C_F)

Without the zero, the damping would be (w1 + w2)/(2 sqrt((1 + T0) w1 w2)).
The poles lie more than a decade apart and T0 is near 50, so this is
small. The zero adds T0 w1 w2/wz to 2 zeta wn, which is the same as
gm C_F in D1. CF raises the damping and leaves wn nearly alone, since C_F
adds only C_F (Ci + Co), 14 % at tt, to D2.

A second-order low-pass with damping zeta peaks by
1/(2 zeta sqrt(1 - zeta^2)) for zeta below 0.707. Its -3 dB frequency is
wn sqrt(u), where u solves (1 - u)^2 + 4 zeta^2 u = 2. The benches measure
peaking and bandwidth over the 10 kHz value, and the plateau above the
coupling corner lies higher by Zt_high/Zt_low. So the formula's peaking
adds that step, and its bandwidth solves (1 - u)^2 + 4 zeta^2 u =
2 (Zt_high/Zt_low)^2. The effective C_F at which zeta = 0.707 follows from
D1^2 = 2 D0 D2, which is a quadratic in C_F. The record gives it, less the
parasitic part, as "CF flat".

At the drawn CF (record part 1b; BW and peaking of ``sig_out`` over its
10 kHz value):

==========  =====  =====  =====  =====  ====  =====  =====  =====  =======  =======  =======  =======  =======
corner      f1     f2     fz     T0     fn    zeta   zeta   CF     BW       BW       peaking  peaking  CF
            MHz    MHz    MHz           MHz          no CF  fF     formula  tia_op   formula  tia_op   flat fF
==========  =====  =====  =====  =====  ====  =====  =====  =====  =======  =======  =======  =======  =======
tt          1.17   14.31  29.71  48.8   28.8  0.744  0.392  40.2   27.49    27.43    0.043    0.148    35.8
ss          1.20   13.75  30.45  49.2   28.7  0.723  0.374  40.2   28.25    28.08    0.042    0.192    38.3
ff          1.14   14.90  28.98  48.2   29.0  0.766  0.411  40.2   26.70    26.76    0.044    0.111    33.2
slow_cold   1.09   13.70  24.92  51.3   28.0  0.815  0.368  47.5   23.95    24.17    0.042    0.056    35.6
fast_hot    1.30   15.55  36.04  45.8   30.7  0.691  0.415  33.7   31.55    31.23    0.056    0.276    35.7
==========  =====  =====  =====  =====  ====  =====  =====  =====  =======  =======  =======  =======  =======

Without the MIM, C_F is the parasitic 11.8 fF alone. The loop's damping
would then be 0.39 at tt, and the formula gives 2.8 dB of peaking
(``zeta_no_cf``, ``peaking_no_cf_db``). The zero at 30 MHz, on top
of wn, brings zeta to 0.744. CF and RF both spread with the passives, and
the zero with their product. So the damping is least at fast_hot (0.691,
with fz at 36 MHz) and most at slow_cold (0.815, with fz at 25 MHz), while
fn stays within 28.0 to 30.7 MHz. The drawn CF is below the formula's
flat point at fast_hot (33.7 against 35.7 fF). At the other corners it is above
it, which trades bandwidth at slow_cold for peaking at fast_hot, as the
note on TIA sizing describes.

The bandwidth here is that of ``sig_out``. The ``ac`` bench reads
``outp - outn``, which adds the post-amplifier's own pole: 25.31 MHz at tt
and 22.23 MHz at slow_cold (record, lines ``ac``).

The CF sweep
~~~~~~~~~~~~

``scripts/note.tcl`` copies the tree to ``build/note/cf`` and redraws
XCF1 and XCF2 there from 2.6 to 3.6 um square in steps of 0.1 um. It writes
the copy's core again with ``scripts/coregen.tcl`` and runs ``tia_op`` at
tt and fast_hot. (The copy's core at the drawn 3.02 um must match
``cells/tia_core.spice``, or the script stops.) The formula takes each
run's own operating point, which does not move with CF, and its MIM value
from the kit (record part 2). "Model" is the three-node model of part 1,
swept in frequency and read as the deck reads the simulation:

==========  =======  =====  =====  =======  ======  =======  =======  ======  =======
corner      side um  CF fF  zeta   BW MHz   BW MHz  BW MHz   pk dB    pk dB   pk dB
                                   formula  model   tia_op   formula  model   tia_op
==========  =======  =====  =====  =======  ======  =======  =======  ======  =======
tt          2.6      30.25  0.663  31.25    31.03   30.84    0.108    0.189   0.423
tt          2.8      34.81  0.700  29.50    29.44   29.24    0.045    0.072   0.266
tt          3.0      39.69  0.740  27.68    27.75   27.59    0.043    0.030   0.157
tt          3.2      44.89  0.782  25.81    26.01   25.91    0.043    0.027   0.089
tt          3.4      50.41  0.826  23.94    24.24   24.23    0.043    0.025   0.056
tt          3.6      56.25  0.872  22.13    22.49   22.57    0.043    0.024   0.045
fast_hot    2.6      25.09  0.625  34.78    34.19   34.27    0.259    0.365   0.591
fast_hot    2.8      29.02  0.656  33.29    32.85   32.86    0.134    0.213   0.423
fast_hot    3.0      33.23  0.688  31.71    31.42   31.38    0.060    0.100   0.287
fast_hot    3.2      37.72  0.722  30.05    29.90   29.85    0.048    0.038   0.189
fast_hot    3.4      42.50  0.758  28.32    28.31   28.28    0.048    0.029   0.124
fast_hot    3.6      47.56  0.795  26.58    26.69   26.69    0.048    0.027   0.083
==========  =======  =====  =====  =======  ======  =======  =======  ======  =======

The odd sides are in the record. Over the whole sweep at both corners the
formula's bandwidth is within -1.9 % to +1.5 % of the simulation's, and
the model's within -0.3 % to +0.7 %. From 2.6 to 3.6 um at tt the
simulated bandwidth falls by 0.32 MHz per fF of CF, and the formula's by
0.35 MHz per fF. fn barely moves (29.3 to 28.2 MHz at tt), so the
bandwidth is bought with damping.

The peaking does not follow the formula, and the record shows why. The
same sides were run with pbias held by 10 uF to vdd on a second copy,
``build/note/quiet`` (record part 3):

==========  =======  =========  =========  =======  =========  =========
corner      side um  pk dB      pk dB      pk dB    pk dB      BW MHz
                     formula    model      pbias    tree       pbias held
                                           held                / tree
==========  =======  =========  =========  =======  =========  =========
tt          2.6      0.105      0.187      0.306    0.423      30.89 / 30.84
tt          3.02     0.043      0.029      0.037    0.148      27.43 / 27.43
tt          3.6      0.043      0.024      0.028    0.045      22.50 / 22.57
fast_hot    2.6      0.252      0.362      0.486    0.591      34.34 / 34.27
fast_hot    3.02     0.055      0.090      0.152    0.276      31.26 / 31.23
fast_hot    3.6      0.048      0.027      0.032    0.083      26.67 / 26.69
==========  =======  =========  =========  =======  =========  =========

Three things set the gap:

* pbias carries about 0.1 dB of the tree's peaking at the drawn CF
  (0.148 against 0.037 dB at tt, 0.276 against 0.152 dB at fast_hot), and
  0.10 to 0.12 dB at 2.6 um. It leaves the bandwidth within 0.3 %. This is
  the path through the tails and ``ibias`` of part 1. At the drawn CF it
  is nearly half of the peaking of ``sig_out`` at fast_hot.
* With pbias held and zeta above 0.75, the model and the simulation agree
  to 0.005 dB. The peaking is then only the step from 10 kHz to the
  plateau, less the early roll-off of a well-damped loop. The formula
  treats that step as immediate and so reads 0.043 dB at tt and
  0.048 dB at fast_hot.
* Below zeta = 0.7 the peaking turns steep in zeta. The two-pole form's
  own peaking grows from 0 at zeta = 0.70 to 0.21 dB at 0.63 (the ``pk
  own`` column of the record). There the model reads low by 0.06 to
  0.12 dB, and the two-pole formula by more. A peaking of 0.152 dB at
  fast_hot with pbias held, less the step of 0.048 dB, points to a
  damping near 0.65 against the formula's 0.691. Something that both
  leave out therefore lowers the damping by about 6 %. The candidates are
  RF's distribution beyond first order, the NMOS's nonreciprocal
  drain-gate capacitance, and the post-amplifier's Miller conductance,
  taken as one value at 30 MHz. The record does not separate them.

The formula, then, gives the bandwidth to about 2 % and the damping to
about 6 %. It also gives the design rule: zeta rises with
T0 w1 w2/wz = gm C_F/P2, that is, with the inverter's gm times the
effective feedback capacitance. Below a zeta of about 0.72 it reads the
peaking low, by 0.10 dB at fast_hot and the drawn CF. Above 0.75 it reads
it high, by up to 0.02 dB, because it takes the step from 10 kHz as
immediate. pbias adds about 0.1 dB to the peaking in this front end. The
specification's peaking (``ac``, at ``outp - outn``) is taken on the
front end, so it includes that part.

Reproducing
-----------

``make note`` runs ``tclsh scripts/note.tcl``, outside CI. The script makes
5 ``tia_op`` and 5 ``ac`` runs at the corners on the tree. It makes 22
``tia_op`` runs in ``build/note/cf`` and 6 in ``build/note/quiet``, and
prints each run as it starts. It stops with an error if a run fails or if
any figure is missing, printed twice or not a number. It writes
``sweeps/design_note.txt`` only when every run has given every figure.
``tests/test_note.tcl`` checks the reading of the figures, the formulas
against the node equations, and the CF redraw.
