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
     - miller_swing.miller_margin_mv (row miller_swing)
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

3. Wake-up scheme of the revision
---------------------------------

The first cut's keep-alive scheme left a step of 3 to 19 mV on the
transducer when it joined the virtual ground, against about 0.4 mV that the
5 mV baseline allows. The revised scheme below was written down before it
was built, and read by one reader who had only the specification and this
section.

While en is low, inp and inx are both held at VCM_CSA, inp through a hold
switch and a 100 kOhm res_high_po and inx through its own switch, so the
isolation switch between them carries no voltage. The CSA reference vref
rests on its MIM capacitor Cref. Every bias mirror gate is clamped to its
rail and the VCM buffer is off. Only the two enable-synchroniser flops see
the 4 MHz clock, and the clock gate of the other flops is the third clocked
cell.

The sequencer counts 0.25 us cycles from the synchronised enable. The table
gives the phases as planned.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Phase
     - Cycles
     - Action
   * - bias start
     - 0 to 6
     - Bias, CSA and multiplier start with the CSA in reset and a 90 pF
       stand-in on inx. vref is driven by the VCM buffer, which absorbs the
       gate charge of the input pair. Node B of the multiplier is
       precharged.
   * - auto-zero
     - 6 to 16
     - The reset switch opens, inx is shorted to vref, and the CSA output
       drives an auxiliary input pair that stores the main pair's offset on
       a MIM capacitor. The transducer is still held off.
   * - first landing
     - 16 to 22
     - The reset switch closes and vref moves onto the keep-alive's driven
       node ahead of the hold resistance. The servo enters its fast mode.
   * - second landing
     - 22 to 30
     - vref connects to inp itself for the last 0.2 mV.
   * - connection
     - 30 to 45
     - vref floats on Cref with a 10 to 40 MOhm tie to VCM_CSA. The hold
       switch opens, the isolation switch closes and the stand-in is
       switched out, all in reset. The servo leaves its fast mode at
       cycle 42.
   * - release
     - 45
     - Only the small reset switch opens.
   * - ready
     - 72
     - ready rises 18 us after the synchronised enable.

Dropping en clears every flop at once and returns every control to its down
state. The budget at ready was 2.6 mV of ringing from a connection step of
0.39 mV, 0.2 mV each from the landing on inp and the motional charge left at
the release, 0.5 mV of reset switch charge, 0.3 mV of servo release step and
0.7 mV of inx leakage tail, 4.5 mV in all.

4. Findings on the revision
---------------------------

The table holds the findings of the plan's review of the revision (RR-1 to
RR-17) and of the reading of the wake-up scheme above (WR-1 to WR-7). Each
gives the failing case, the fix, and the row or run that covers it. The
results are from the ``signoff run signoff/channel.toml`` of the revision
before the core was drawn, on the schematic core, unless the entry names the
extracted core or another run; the README's results table gives this
revision's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - RR-1
     - A bias current from a switched capacitor is zero at a DC operating
       point, so every small-signal bench would read K twice too large while
       the part works in transient.
     - serious
     - No clocked element in any bias. Gm1 and Gm4 take a bandgap voltage
       across a res_high_po, Gm2 and Gm3 the bench current, all four pairs in
       weak inversion.
     - ac, tune, ymult, noise and loop benches
     - Open. No bias in this revision is clocked. The bandgap reference and
       the rescaled DAC were built on a separate line of work that is not in
       this revision (design notes 2.11); K still follows the bench current.
   * - RR-2
     - R C moves with temperature as well as process, so high R and C at 125 C
       gave 137 to 145 kHz and low R and C at -40 C 256 to 276 kHz on the
       first cut.
     - serious
     - f0 from the MIM alone. Unequal shaper time constants (tau1 about 5
       tau2) to cut the gain's sensitivity to R C.
     - centre_frequency, peak_gain and the crossed rows at slow 125 C, fast
       -40 C and fast 1.62 V
     - Open. Not in this revision (design notes 2.11). The crossed rows are
       written: the centre is 138.9 to 145.4 kHz at slow and 125 C and 261.0
       to 280.3 kHz at fast and -40 C (both pending), 219.0 to 229.8 kHz at
       fast and 1.62 V; the peak gains there, 0.470 / 0.575 / 0.603 V/pC, are
       met (extracted core).
   * - RR-3
     - A 1 mV connection step gives 5.3 to 6.2 mV at ready. With 0.2 mV sigma
       of offset, five samples hold a 0.3 mV step with probability 0.49.
     - major
     - Auto-zero in reset, offset and switch charge at most 0.15 mV sigma.
     - wake_baseline, inp_step and the five-sample rows
     - Auto-zero built. wake_baseline is met on the nominal draw (1.50 / 2.27
       / 1.41 mV at tt / slow / fast); the five-sample row misses with 7.8 /
       8.7 / 6.4 mV, from the servo hand-over (design notes 1.15, pending).
   * - RR-4
     - Settling vref onto inp from the buffer level moves the transducer by
       0.14 to 0.3 mV within 0.3 us, with no budget line.
     - major
     - Two-step landing, first on the keep-alive's driven node, then on inp.
       Budget line 0.2 mV.
     - run bench, inp_step
     - Built. inp_step is 0.107 / 0.258 / 0.586 mV on the nominal draw, at
       most 0.65 mV over the five samples (run bench, this revision's sign-off
       run).
   * - RR-5
     - A floating vref drifts with switch leakage; through 1 GOhm a 5 ms
       enable leaves the transducer about 20 mV off.
     - major
     - PMOS switches with their n-well on vref and a 10 to 40 MOhm tie to
       VCM_CSA.
     - power-up bench, long-enable case
     - Built. The long-enable case of the power-up bench is met at tt (4.1 mV)
       and slow (2.5 mV); at fast the run is void because the output still
       drifts (see WR-6, pending).
   * - RR-6
     - With the clock running while down, about 15 flops take 1.7 uA and the
       disabled total reaches 5.7 uA.
     - major
     - Only the two synchroniser flops see the clock while down.
     - current_disabled row and ``make seq-leakage``
     - Built. Disabled current 2.85 uA at fast on the transistors, plus 1.5 uA
       of sequencer leakage at 125 C from Liberty (README, make seq-leakage).
   * - RR-7
     - Leakage on inx moves into Rf at the release, about 11 mV at the output
       at fast with the first cut's 14 nA.
     - minor
     - inx leakage below 1 nA at 125 C and the servo acquiring before the
       release.
     - wake_baseline at fast
     - Built. inx leakage 0.049 nA at fast (run bench); wake_baseline met at
       fast on the nominal draw (1.41 mV).
   * - RR-8
     - Equal currents in weak inversion force gm1 / gm2 = 2 at K = 4.
     - minor
     - K as a ratio of currents times fixed device ratios.
     - ymult bench
     - Open. Not in this revision (design notes 2.11).
   * - RR-9
     - Gm1 in weak inversion sees 44 mV at 0.6 Vpp with equal time constants,
       about -32 dBc of HD3.
     - minor
     - Unequal time constants lower the voltage across the multiplier.
     - thd stretch row (model)
     - The unequal time constants are not in this revision (design notes
       2.11). The channel model reads -50.4 / -48.2 / -54.9 dBc (tt / slow /
       fast) with this revision's time constants, with the multiplier's
       compression lumped into Gm1 (design notes 9.4).
   * - RR-10
     - With the servo at the summing node, the port offset current sets up to
       19 mV between the ports and moves f0 to 239 to 242 kHz at fast, -40 C
       and low C.
     - serious
     - Offset current kept out of R1. The ac bench prints the port difference,
       held to 5 mV at the worst of 20 samples.
     - port_difference row, centre rows
     - Open. Not in this revision (design notes 2.11); the port_difference row
       was written on that line of work and missed there (9.5 to 11.9 mV at
       the worst of 20 samples).
   * - RR-11
     - Connecting 2 to 2.5 us before the release leaves 6.7 to 8.3 fC of
       motional charge on Cf.
     - serious
     - Connection 3.75 us (15 cycles) before the release, about 0.2 fC.
     - run bench, five samples
     - Built. The transducer joins at cycle 36 and the reset releases at cycle
       51 (run and power-up benches).
   * - RR-12
     - inx leakage of 1 nA leaves 0.5 to 0.7 mV at ready, and a servo
       acquiring after the release stores it.
     - major
     - Servo acquires in reset and stays slow through the release. inx leakage
       at most 0.45 nA at 125 C.
     - run bench at slow and fast, five samples
     - Built. inx leakage 0.049 nA at fast; the samples still miss through the
       servo hand-over (RR-3).
   * - RR-13
     - The voltage across the multiplier at 0.6 Vpp is 25 mV, not 18 mV.
     - minor
     - Figure corrected, about -44 dBc of third order at -40 C.
     - thd stretch row (model)
     - As RR-9. The model's record holds 0.59 to 0.60 Vpp at the output.
   * - RR-14
     - gm1 / gm2 follows Ik and reaches 0.87 at the top code with low R.
     - minor
     - Restated as a node-B swing of at most 20 mV at every code.
     - ymult bench
     - Open. Not in this revision (design notes 2.11).
   * - RR-15
     - Output offset through Rf2 grows to 39 to 52 mV sigma, so the servo must
       cover about 115 mV.
     - minor
     - Servo range restated.
     - output_rest row
     - output_rest met over 20 samples at every corner (this revision's
       sign-off run).
   * - RR-16
     - gm2 gm3 falls to 3.58e-9 S^2 at 125 C, under the 3.6e-9 target.
     - minor
     - gm3 = 22 uS.
     - multiplier_tank and multiplier_q rows
     - Open for the K law, which is not in this revision. On the extracted
       core multiplier_tank is met (3.15 / 3.91 / 2.63 at tt / slow / fast)
       and multiplier_q is 14.6 at fast.
   * - RR-17
     - The sequencer's leakage at 125 C is 1.0 to 1.8 uA and the clock gate is
       a third clocked cell.
     - minor
     - Flop count capped, clock gate counted, leakage stated beside the row.
     - current_disabled row, ``make seq-leakage``
     - Built. 1.5 uA at 125 C from Liberty at 100 C times the kit's
       off-current slope of 3.2 (make seq-leakage), stated in the README
       beside the disabled-current row.
   * - WR-1
     - The keep-alive is a 2 MOhm source, so inp (220 pF and more) needs 8.5
       time constants, 4 to 15 ms, to come within 0.2 mV after supply-up, not
       the planned 0.4 ms.
     - serious
     - State the supply-up time from the high-resistor corner, or precharge
       VCM_CSA and inp during supply-up.
     - power-up bench at slow
     - Supply-up time stated as at least 8 ms. At slow inp is within 0.02 mV
       of its rest 8 ms after the ramp (power-up bench, down-state run); the
       first wake-up still misses (33.7 mV at slow, 6.0 mV at tt), see design
       notes 1.13 and 1.16 (pending).
   * - WR-2
     - At the top of the gain row, 1 mV of step gives 8.4 mV at ready, so the
       planned budget sums to 5.2 mV.
     - major
     - Auto-zero residual of 0.11 mV sigma, or ready a few cycles later.
     - run bench at fast, five samples
     - Ready moved to cycle 76 and the CSA auto-zeroed. The nominal draw meets
       wake_baseline at fast (1.41 mV); the five samples reach 6.4 mV at fast
       (pending).
   * - WR-3
     - The bias starts on en while the switches move on the synchronised copy,
       so the input pair dumps its gate charge on VCM_CSA for 0.25 to 0.75 us,
       and again at en fall and for short en pulses.
     - major
     - vref floats on Cref while down, or the bias starts from the
       synchronised enable.
     - wake-up at several clock phases and after a short en pulse
     - The VCM buffer switch waits for pre. A 0.1 us enable pulse still
       disturbs the next wake-up (design notes 1.13, powerup_first pending).
   * - WR-4
     - No minimum off time is given. A 0.6 pC ring leaves 85 mV at ready after
       20 us off and 0.19 mV after 200 us.
     - major
     - State a minimum off time of at least 200 us after the last full-scale
       echo.
     - power-up bench, re-enable case
     - Minimum off time stated as at least 200 us. The re-enable case gives
       2.6 mV at tt and 23.5 mV at slow, and is void at fast (pending).
   * - WR-5
     - The first landing works by charge sharing only, so 5 mV of buffer
       offset leaves 0.83 mV on 100 pF and 0.5 to 0.6 mV at the output.
     - major
     - Land on a node of at least 25 Cref, or have the buffer copy VCM_CSA.
     - run bench at fast, five samples
     - Not fixed. VCM sits 2 to 13 mV below VCM_CSA (design notes 4.3);
       inp_step is still met.
   * - WR-6
     - When the hold switch opens, inp's leakage no longer flows through the
       keep-alive, and VCM_CSA and vref move by the leakage times 2 MOhm.
     - minor
     - Leakage on inp and VCM_CSA at most 50 pA at 125 C, or tie vref to a
       node that inp's leakage does not load.
     - power-up bench, long-enable case at fast
     - Confirmed at fast: after the 1.2 ms enable the output still moves by
       0.78 mV in 100 us and the power-up bench voids its final baseline
       (design notes 1.14, pending).
   * - WR-7
     - The leakage-tail formula had the wrong units. The tail is I Rf2 Ceq /
       Cf exp(-t / Rf Cf), 0.24 to 0.33 mV at ready for 0.45 nA.
     - minor
     - Formula corrected.
     - run bench at fast
     - Formula corrected in the review; no file uses it.

The readers found these parts sound: K flat in temperature with all four
pairs in weak inversion, the code span of 5:1 in K as 2.24:1 in current, the
connection inside reset, the noise budget with the reference tie above
about 15 MOhm, the bandgap's headroom at 1.62 V and -40 C, about 20 fC of
motional charge per mV of step, 0.18 fC of motional charge at the release
for a 0.39 mV step, the landing on inp (0.018 mV), the reset switch charge
(0.16 mV at ready), ready at most 18.75 us after en, and the auto-zero loop
(residual about 10 Vos / A, with Caz of at least 1 pF and A of at least 500
at slow).

5. Findings from the drawn core
-------------------------------

The drawn multiplier core, simulated as its extracted netlist in the channel
benches, showed the cases below, which no review had named. Results are from
the ``signoff run signoff/channel.toml`` of this revision (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - LR-1
     - Gm1 senses port 2 and Gm4 drives it, so port 2, node A and R1 close a
       loop. Through R1 alone port 2 is a high impedance above the band, and
       with the drawn core's wiring the loop had no margin: node A oscillated
       with 47 mV at 52 MHz from the enable on (20 us transient of the run
       bench's deck at tt). The ymult bench holds both ports with ideal
       sources and the AC benches linearise around the operating point, so
       none of them showed it.
     - serious
     - 2 pF in series with 9 kOhm from port 2 to ground; a bench that breaks
       the loop at the M1B gates with the shaper attached (design notes 2.12).
     - port_loop_margin, port_loop_margin_fast_cold (port_loop bench)
     - Met: 61.3 / 61.5 / 60.5 degrees (tt / slow / fast) and 58.7 degrees at
       fast and -40 C, against 30.
   * - LR-2
     - While down, the lvt loads of Gm4 leak about 0.1 uA into port 2 at
       125 C and nothing sinks it, so port 2, the sum node, the servo's nodes
       and the output float above vdd on forward-biased junctions, and the
       wake-up starts from a state set by leakage.
     - minor
     - A PMOS switch holds port 2 at vdd while en is low (design notes 2.14).
     - power-up and run benches, current_disabled
     - Built. The power-up bench at fast met its three rows (1.88 / 2.68 /
       3.11 mV) with 0.11 mV of drift at the end of the long enable; tt and
       slow did not finish in the sign-off's time (design notes 6.9).
       current_disabled 2.91 uA at fast.

6. Findings of the wake-up review
---------------------------------

The review after the drawn core named the cases below for the wake-up, the
servo and the sign-off's cost. Each was run in this revision. Results are
from the benches named, run with ``signoff sim`` at the corners and samples
of their rows, unless a hand run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - RV-2
     - The first landing steps port 1 inside reset, and the R1 current left
       when fast mode ends moves with tau1, which follows K. A part may run
       at any code, and the wake-up had been run at code 8 only.
     - serious
     - Wake-up rows at codes 0 and 15 at tt.
     - wake_baseline_code_ends (run bench at codes 0 and 15)
     - Met at tt: 0.80 mV at code 0 and 3.67 mV at code 15 (run bench, 2 ns steps, 160 us). At slow and fast, run by hand with signoff sim, codes 0 and 15 gave 0.56 and 2.60 mV at slow and 1.67 and 1.90 mV at fast.
   * - RV-3
     - The servo's loop margin had no row, and a servo at port 2 would see
       the R1 Ceq pole.
     - serious
     - The servo stays at the summing node; rows for the servo loop's
       margin in fast and in slow mode at every corner.
     - servo_margin_fast, servo_margin_slow (servo_loop bench)
     - Met: 89.3 / 92.2, 89.6 / 93.6 and 89.0 / 90.7 degrees in slow / fast mode at tt, slow and fast, against 50.
   * - RV-4
     - The servo's fast and slow input stages had independent offsets, so
       the hand-over left their difference on the output: wake_mismatch
       read 5.8 mV at tt and 6.8 mV at slow against 5 mV.
     - serious
     - One pair and one mirror for both modes with the drains held within
       10 mV (design notes 3.9); a servo-alone mismatch bench of 20 samples
       at every corner first.
     - servo_offset_step (servo_offset bench), wake_mismatch
     - servo_offset_step met: at most 0.146, 0.064 and 0.038 mV over 20 samples at tt, slow and fast, against 0.3 mV. wake_mismatch not met: in the sign-off run 9 of its 15 runs are void because the output still moves at the end of the window (one at tt, four at slow, four at fast), as the CSA's auto-zero transient winds the servo up through R1 (design notes 3.9). Pending.
   * - RV-5
     - ``make check`` took about 216 CPU minutes, most of it in the run
       bench's samples and the power-up bench's time-outs, which does not
       fit CI's 120 minutes on a two-core machine.
     - serious
     - The run bench shortened to 160 us, the power-up bench's clock only
       through each wake-up and its truncation tolerance restored, a table
       of every bench's CPU time (design notes 6.13).
     - cost table in the design notes, one measured CI run
     - ``.ci/run`` on a clean clone took 144.3 and 127.6 CPU minutes in two runs (26 min 50 s and 22 min 19 s on eight cores), against 220 CPU minutes before. The run bench costs 4.4 to 5.6 CPU minutes a run against the 2 aimed at, and one mismatch sample at fast did not finish in 15 minutes. Not met on the machine of revision 07d146c's run: 223.7 CPU minutes, about 1.7 times slower for the same deck (design notes 6.13).
   * - RV-6
     - The run bench's output walked by about 0.9 mV from clock edge to
       clock edge in the quiet window at 5 ns steps, with no circuit path
       for the clock, and baseline_mv included it.
     - major
     - The clock stops 5.5 us after ready and the steps are held to 2 ns
       (design notes 6.11); each wake-up figure is given with its error.
     - run and power-up benches, README
     - At tt the run bench reads the baseline 0.06 mV above the same deck at 1 ns steps, the burst gain 0.2 % low and the walk 0.16 mV; the 5 ns steps of the earlier bench read 0.74 mV high (design notes 6.11). The power-up bench is not yet above its error (2.3 mV on the second wake-up, design notes 6.12).
   * - WR-1
     - The power-up bench did not finish in 35 minutes at tt and slow, so
       its rows had no value there.
     - major
     - The clock runs only through each wake-up, and the deck restores the
       truncation tolerance that ngspice lowers to 1 once an XSPICE device
       is present (design notes 6.12).
     - powerup_first, powerup_reenable, powerup_long_enable
     - The bench finishes in 3.5 to 5 CPU minutes a corner. At tt it reads
       26.9 / 4.42 / 3.66 mV (the first wake-up missed); at slow and fast
       its drift check voids the run. Pending (design notes 1.18).

7. Findings after the sign-off
------------------------------

The cases below were found on the signed-off channel by runs that its rows
did not make.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - SO-1
     - Buffer and shaper loops broken inside the channel: 24.9 and 44.6
       degrees at fast, 1.62 V.
     - serious
     - 3.3 pF Miller capacitor, FVF zero 5.3 kOhm with 2.5 pF, R1 and Rf2
       recentred.
     - buffer and shaper margin rows
     - Met, 60.5 and 84.0 degrees worst.
   * - SO-2
     - Multiplier quality 9.93 at 1 MHz at slow transistors, 125 C,
       1.62 V.
     - minor
     - gm3 and gm4 up 14 % together, G_A up 9 %.
     - multiplier_q_slow_hot
     - Met, 11.06; K within 0.2 %.
   * - SO-3
     - Output unloaded, as behind an opened ADC switch: loops at -7 and -25
       degrees at slow, -40 C, 1.98 V.
     - serious
     - The loop fix of SO-1; the 5 pF stated as always connected.
     - buffer_loop unloaded, by hand
     - 23 and 121 degrees, no oscillation.
