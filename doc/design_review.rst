.. ===========================================================================
.. design_review.rst  --  review findings and the runs that cover them
.. ===========================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before design by readers who worked concrete cases
through it. The table gives each finding, the fix taken into the plan and the
bench or run that covers it. Results are from the schematic, from the
``signoff run`` of ``signoff/channel.toml`` named in the last column (tt, slow
and fast corners).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 24 18 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result so far
   * - DR-1
     - The VCM divider opens while down, inp rests near 0 V, and the CSA
       drives it to VCM at enable, leaving about 9 pC ringing in the motional
       branch at ready.
     - serious
     - Keep-alive reference holds inp while down; CSA offset 0.3 mV sigma;
       run bench starts from the disabled operating point. The transducer is
       also held off the amplifier through reset (design notes 1.5).
     - run.inp_step_mv, wake_baseline row
     - Open. inp no longer moves during the hold, but the step when it joins
       the virtual ground is 3.2 / 7.0 / 19 mV (tt / slow / fast), and the
       baseline is 42 / 93 / 160 mV against 5 mV (design notes 1.8, 1.9).
   * - DR-2
     - A plain folded cascode has an open-loop gain of about 70 at 200 kHz
       when it drives the shaper input, so only 62% of the charge reaches Cf
       and the notch gives four -3 dB crossings.
     - serious
     - Follower output stage inside the CSA loop, gain >= 250 at 200 kHz;
       centre from the outermost crossings.
     - csa_loop.a200 (row csa_gain_200k), function_tt, centre_frequency
     - Met: a200 is 483 / 467 / 463 (tt / slow / fast).
   * - DR-3
     - At fast, 1/Cf and the K slope lift the peak gain to 0.66 V/pC.
     - serious
     - Rf2 / R1 set for a typical peak near 0.5 V/pC, gain table by corner.
     - peak_gain row
     - Met: 0.503 / 0.429 / 0.616 V/pC (tt / slow / fast).
   * - DR-4
     - At ss, 1.62 V and -40 C lvt PMOS inputs leave 0.12 V for the tail.
     - serious
     - lvt NMOS input pairs at VCM; 100 mV margin per stack at slow.
     - headroom bench (row headroom)
     - Open. The FVF current source has no margin at slow (-6.7 mV); the
       multiplier's Gm1 pair and the shaper amplifier tail have 84 mV.
   * - DR-5
     - An lvt follower in the FVF needs the Miller output above vdd.
     - serious
     - Native nfet_03v3_nvt follower; Miller output 0.2 V below vdd.
     - shaper_loop.miller_margin_mv (row miller_swing)
     - Met: 684 mV (tt, VCM + 0.3 V) and 589 mV (slow, VCM + 0.2 V).
   * - DR-6
     - Gm4 drives gm4 (Vos3 + Vos4) into port 2, about 0.4 uA sigma, moving
       the output by 85 to 155 mV sigma.
     - serious
     - gm4 cut to about 170 uS; slow DC servo with a fast mode; output within
       20 mV of VCM over 20 samples.
     - ac.out_dc_mv over 20 samples (row output_rest)
     - Met: 0.4 to 8.5 mV over the 60 samples, with the port offset at
       141 nA rms after the second multiplier cut (design notes 2.7).
   * - DR-7
     - 4:1 in K gives exactly 2:1 in f0, compressed to 1.955:1 by the CSA
       high-pass and the shaper loop gain.
     - serious
     - K spans at least 5:1 with near-geometric code steps.
     - tune bench
     - Met: 116 to 394 kHz at tt, best code within 0.4 / 2.6 / 2.8% of
       200 kHz (tt / slow / fast).
   * - DR-8
     - Weak-inversion gm2 gm3 falls at 125 C and a fixed G_A cannot damp the
       node-A tank at every corner.
     - serious
     - gm2 gm3 sized at the fast corner; G_A a weak-inversion gm load.
     - ymult.q_min (multiplier_q row), ymult.tank_q (row multiplier_tank)
     - q_min met: 19.6 / 26.8 / 12.7. Tank Q 4.2 / 6.0 / 3.1
       (tt / slow / fast), open at slow (design notes 2.10).
   * - DR-9
     - The shaper's finite loop gain pulls f0 down and leaves about 2% of
       margin at the extreme corners.
     - major
     - Shaper GBW >= 30 MHz with the FVF inside the loop; K slope.
     - centre_frequency row, 20 samples a corner
     - Met: 162 to 226 kHz over the 60 samples.
   * - DR-10
     - The multiplier's noise share is 1.5 to 1.7 fC, not 1.0 fC.
     - minor
     - Budget updated.
     - noise row
     - Met: 1.82 / 1.69 / 2.01 fC (tt / slow / fast).

2. Cases from a second reading
------------------------------

A second reading of the plan and the specification, without simulation, gave
the cases below. Each entry says whether it held for the design and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Status
     - Covered by
   * - R-1
     - The K temperature slope helps only when high R and C go with cold.
       High R and C at 125 C gives about 148 kHz, low R and C at -40 C about
       263 kHz.
     - Open. The crossed corners have not been run, and K still follows
       temperature rather than the resistor's process value.
     - Listed in signoff/pending.
   * - R-2
     - Wake-up is simulated without mismatch, so an inverted or slow servo
       fast mode and the keep-alive to VCM difference would go unseen.
     - Open. The run bench has no mismatch samples yet.
     - Listed in signoff/pending.
   * - R-3
     - Enable before the keep-alive has restored inp after supply-up or a
       short power-down lets ready rise on an invalid output.
     - Open. No minimum off time is given, and no supply-up or
       re-enable sequence is run.
     - Listed in signoff/pending.
   * - R-4
     - Taking the final baseline from the end of a short quiet window hides
       a slowly settling output.
     - Fixed. The run bench compares the output with a second, settled copy
       of the channel over the whole window from ready to the burst.
     - run.baseline_mv (wake_baseline row)
   * - R-5
     - In reset the CSA loop has about 7 degrees of margin, and csa_loop
       measured only the operating state.
     - Fixed. The reset path is about 23 kOhm, a 90 pF capacitor stands for
       C0 while the transducer is held off, and csa_loop reports the lower
       margin of the two states.
     - csa_phase_margin row: 58 / 81 / 54 degrees (tt / slow / fast)
   * - R-6
     - Gm1 and Gm4 cannot be in strong inversion at slow, so the K slope is
       weaker than planned.
     - Held, and handled. They sit in moderate inversion and K grows as
       ik^1.4 (design notes 2.9). f0 is centred between the corners with R1
       and Cf2.
     - centre_frequency row: 162 to 226 kHz over 60 samples
