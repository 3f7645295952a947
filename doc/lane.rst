Receive lane
============

The receive lane ``lane`` hands a slicer a limited signal with the average
light and the offsets taken out. It holds the front end ``vantia``
unchanged, the limiting amplifier ``limamp`` on its outputs and the DC
offset-cancellation loop ``dcoc``, which senses the post-amplifier's outputs
and sinks the average photocurrent from the signal input.

::

                  +-------------------- dcoc ---------------------+
                  |  sink <- integrator (OTA, Cint) <- outp - outn |
                  v                                                |
  in ---+--> vantia (front end) --- outp, outn ---+---> limamp ---> dp, dn
        |                                         |     4 stages    (slicer, 50 fF each)
    photodiode                          limamp input, about 0.2 pF each

The loop's high-pass corner sits between 0.45 and 1.57 kHz over the light
range and the corners, so a 15-bit run of ones at 25 Mb/s droops by under
0.7 %. Each block has its own note: the limiting amplifier in ``limamp.rst``
and the loop in ``dcoc.rst``.

Pins
----

=============  =========  ==========================================================
pin            direction  function
=============  =========  ==========================================================
``in``         input      photodiode input of the front end, and the loop's sink
``dp``         output     positive output of the limiting amplifier, to the slicer
``dn``         output     negative output of the limiting amplifier, to the slicer
``ibias``      input      bias current, 10 uA into the pin
``trim0..4``   input      trim code of the front end, 0 V or vdd
``dcoc_en``    input      high enables the loop; low turns the keep-alive and the
                          OTA's tail off and holds the sink off
``vdd``        supply     1.71 to 1.89 V
``vss``        supply     0 V
=============  =========  ==========================================================

You trim the front end with ``dcoc_en`` low, as the trim search of the
front end does, and then raise it. The loop then removes the trimmed
offset that is left and the average light. The loop needs the sink to
conduct at every light level, so a keep-alive source pushes about 40 to
80 nA into ``in`` whenever the loop is enabled, and the sink carries it at
dark.

Benches
-------

Every lane bench is a plain deck on ``lane`` (``benches/lane.spice``): a
1 pF photodiode, 10 uA of bias from a source with 10 MOhm beside it, each
trim pin and ``dcoc_en`` through 1 kOhm, and 50 fF on ``dp`` and on
``dn``. The benches run at code 16, which is the code that the trim search
finds on the nominal circuit at every CI corner (outp - outn at code 16 is
under 0.01 mV there, ``trim_sweep``). Each transient starts from an
operating point with the average light already on, so the loop is settled
before the pattern.

``lane_offset`` runs each of its mismatch samples at code 16 as well, not
at the code that the trim search finds for that sample. The residual under
light does not depend on the code, and at dark code 16 leaves the loop more
offset to cancel than a trimmed code would. The item is on
``signoff/pending``.

==================  ==========================================================================
bench               what it prints
==================  ==========================================================================
``lane_ac``         the limiting amplifier's gain at 100 kHz, the bandwidth of dp - dn over
                    the photocurrent at 1 uA of average light, and the high-pass corner at
                    0.15, 1 and 5 uA of average light
``lane_supply``     the lane's supply current at dark, from a settled transient
``lane_noise``      the input noise current from 1 to 20 MHz at dark, and at 5 uA beside it
``lane_offset``     outp - outn with the loop settled under 5 uA and at dark, the sink's
                    current at 5 uA and at dark, and the keep-alive
``lane_acquire``    the time from a step of dark to 5 uA (no data) until the sink's current
                    stays within 10 % of its final value
``lane_loop``       the loop gain broken in series with the integrator's inputs, which are
                    gates, so the break is exact: phase margin, crossover and gain at 1 Hz
                    at 0.15, 1 and 5 uA of average light
``lane_receive``    a PRBS7 at 25 Mb/s at 0.3, 1, 3 and 10 uA peak to peak with the average
                    at half of it, sliced at 0 V at dp - dn: wrong bits, eye opening at the
                    UI centre and crossing time at each level, and the post-amplifier's
                    lowest tail Vds at 10 uA
``limamp_ac``       the limiting amplifier alone, 50 fF on each output: gain, each stage's
                    pole, input capacitance and headroom
``limamp_offset``   the limiting amplifier's input offset over mismatch
``limamp_startup``  the limiting amplifier alone on a supply ramp of 1 us and of 100 us, with
                    its inputs rising to the front end's output level: settling of its tails
==================  ==========================================================================

``limamp_startup`` runs the limiting amplifier alone, because on the lane
the front end's own start-up (up to 3.5 us at slow_cold) moves the input
level and would be read as the reference's settling.

Results
-------

Every figure is from ``signoff run signoff/vantia.toml`` on this tree,
which ended SIGNOFF PASS with 64 of 64 rows and 3 of 3 faults. You run one
bench at one corner with, for example, ``signoff sim signoff/vantia.toml
lane_receive --corner tt``.

==========================================  ===================  =========  ============  =============
figure                                      limit                worst      where         tt
==========================================  ===================  =========  ============  =============
limiting amplifier gain in the lane         at least 32 dB       33.20 dB   ff            34.33 dB
bandwidth of dp - dn, 1 uA of light         at least 20 MHz      20.95 MHz  slow_cold     23.80 MHz
high-pass corner, 0.15 uA of light          at most 5 kHz        0.672 kHz  ff            0.555 kHz
high-pass corner, 5 uA of light             at most 5 kHz        1.567 kHz  ff            1.335 kHz
supply current at dark                      at most 450 uA                  tt only       442.1 uA
input noise at dark, 1 to 20 MHz            at most 1.5 pA/rtHz             tt only       1.310 pA/rtHz
residual offset, 5 uA, 10 samples a corner  at most 5 mV         4.03 mV    slow_cold     3.83 mV
residual offset at dark, 10 samples         at most 5 mV         3.18 mV    fast_hot      3.10 mV
keep-alive, 10 samples a corner             at least 38 nA       42.3 nA    slow_cold     52.7 nA
acquisition, dark to 5 uA                   at most 2 ms         0.279 ms   slow_cold     0.189 ms
loop phase margin, 0.15 / 1 / 5 uA          at least 60 deg      71.0 deg   ff, 5 uA      71.3 deg
wrong bits, PRBS7, 0.3 to 10 uA             0                    0          every corner  0
limiting amplifier alone, gain              at least 32 dB       33.26 dB   ff            34.42 dB
limiting amplifier, slowest stage pole      at least 250 MHz     259.9 MHz  slow_cold     284.9 MHz
limiting amplifier, input capacitance       at most 0.5 pF       213 fF     slow_cold     204 fF
limiting amplifier, input offset sigma      at most 2 mV                    tt only       1.05 mV
limiting amplifier, reference start-up      at most 5 us         0.108 us   slow_cold     0.073 us
==========================================  ===================  =========  ============  =============

The input noise at 5 uA of average light is 1.377 pA/rtHz at tt. On the
nominal circuit the residual offset under 5 uA is 0.73 to 0.98 mV and the
sink carries 49 to 69 nA at dark over the corners (``lane_offset`` with
``--samples 0``).

``lane_receive`` made no wrong bit at any level or corner:

==========  =========================  =====================  ========================
corner      eye at the UI centre, mV   crossing time, ns      post-amplifier's lowest
            (0.3 / 1 / 3 / 10 uA)      (0.3 / 1 / 3 / 10 uA)  tail Vds at 10 uA, V
==========  =========================  =====================  ========================
tt          286 / 286 / 285 / 286      13.3 / 13.1 / 13.4 /   0.063
                                       13.4
ss          300 / 301 / 300 / 301      13.2 / 13.0 / 13.1 /   0.054
                                       13.3
ff          272 / 272 / 272 / 272      13.4 / 13.2 / 13.5 /   0.071
                                       13.5
slow_cold   249 / 248 / 247 / 249      14.3 / 14.1 / 14.6 /   0.040
                                       14.5
fast_hot    327 / 328 / 328 / 328      12.1 / 11.9 / 11.8 /   0.095
                                       12.1
==========  =========================  =====================  ========================

.. image:: lane_eye.png

Eye of dp - dn at tt for the PRBS7 at 1 uA peak to peak, with the loop
settled at 0.5 uA of average light, bench ``lane_receive`` (``make
plots``).

The crossing time is the delay from the input's 50 % point to the point
halfway between the output's idle and settled levels. At 10 uA the
post-amplifier's tail on the dark side falls to 0.040 V at slow_cold, so
that pair limits there, and the limiting amplifier receives a clipped but
correct signal.

At the crossings of the ranges ``lane_ac`` gives a gain of 32.78 dB at the
least (ff, 1.71 V, 85 C) and meets the bandwidth everywhere except at ff
with high passives and 85 C, 18.75 MHz, where the front end alone already
misses (``make crossings``).

Targets not met
---------------

The architecture gives targets beside the limits. These are not met:

* The limiting amplifier draws 55.7 uA at tt against a target of 50 uA,
  and the lane 442.1 uA at dark against 425 uA (limit 450 uA). The fourth
  stage's pole at 250 MHz on the slicer's 50 fF costs most of it.
* The residual offset's worst sample is 4.03 mV against the 5 mV limit.
  The target is a sigma of 2 mV. The lane run prints no sigma, and the
  loop's first runs gave a signed sigma of 1.36 to 1.45 mV (note on the
  loop).

Open cases
----------

The review of the lane as built found two open cases, both described with
their figures and proposed fixes in the design review. After ``dcoc_en``
rises, and at power-up, the integrator starts at vss and takes 2 to 10 ms
to bring the sink to its current, and the lane makes wrong bits meanwhile.
You must therefore allow that time after enabling the loop. Over mismatch,
the limiting amplifier's own offset moves its last stage toward its limit
at DC, so its small-signal gain in the lane falls under 32 dB on some
samples, while the signal of the lowest light is far larger than that
offset.
