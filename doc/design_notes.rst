.. ===========================================================================
.. design_notes.rst  --  design failures met, with cause and fix
.. ===========================================================================

Design notes
============

Each entry records a failure met while the channel was brought up on the
schematic at the typical corner, its cause and the fix that was made. Open
entries say so.

1. Charge amplifier
-------------------

1.1 Cascode margin at the slow corner
   The top sources and PMOS cascodes had about 40 mV of saturation margin at
   ss, 1.62 V and -40 C. The vcp diode was sized for the wrong current. It is
   now a starved 0.6/0.5 device, the cascodes sit in their own wells, and the
   top sources were widened.

1.2 Fold current sensitive to the PMOS mirror
   The fold current fell to 22 uA at slow. The top sources were raised to
   21 times the pb reference.

1.3 Follower sink started before pb
   The follower sink came from ``ib`` and pulled ``out`` low while pb was still
   charging. It is now fed from a pb-derived diode.

1.4 Input pair outran the top sources at enable
   The tail was mirrored from ``ib`` and turned on within 100 ns, while pb
   needs about 2 us to charge 30 pF of top-source gate. The pair pulled the
   fold nodes and the output down by up to 0.5 V, and the output swing
   coupled into the transducer through Cf and the reset path (inp moved by
   55 mV). The tail is now mirrored from pb, so it follows the top sources.

1.5 Transducer disturbed while the amplifier wakes
   Even with 1.4 fixed, the output swings during the first 2 us of bias
   start-up, and the input pair draws gate charge from both inputs as it
   turns on. With the transducer on the amplifier input, inp moved by 14 to
   36 mV at enable, which rings the 200 kHz motional branch for tens of
   microseconds. The transducer is now held off the amplifier through the
   reset time: an isolation switch (about 100 Ohm) opens and a hold path
   (switch and 100 kOhm res_high_po) ties inp to vref. The 100 kOhm with C0
   gives 20 us, so the fast kicks on vref during wake-up do not reach the
   transducer. inp now stays within 1 mV until the end of reset.

1.6 Reset loop unstable without the transducer
   With the transducer held off, Cf and the reset path close the loop with a
   feedback factor near 0.6, and the phase margin in reset fell to 10 degrees.
   A 90 pF MIM stands in for C0 on the amplifier input while the transducer is
   held off. The reset-state margin is 93 degrees at tt (csa_loop).

1.7 Isolation switch in series with C0
   The first isolation switch (W = 20 um, about 100 Ohm, more at slow) sat in
   series with C0, so above 10 MHz the amplifier input saw the switch rather
   than the transducer. The feedback factor rose and the run-state margin at
   slow fell to 41 degrees, with the loop crossing near 30 MHz. The same held
   for the switch of the 90 pF stand-in in reset (24 degrees at slow). Both
   switches are now 80/160 um lvt NMOS and PMOS, and the margins are 53 to
   106 degrees (csa_loop).

1.8 Connect step at the end of reset
   When reset ended, inp joined a virtual ground at VCM_CSA plus the offset,
   while the transducer had been held at the keep-alive voltage. The VCM
   buffer's systematic offset (-1.6 mV at tt) and the gate charge that the
   buffer input drew from the keep-alive node at enable gave a step of 3 mV
   at tt and 7 mV at slow, and the baseline missed by 8 to 30 times. The
   wake-up was rebuilt. While down, inp and inx both rest at VCM_CSA and the
   reference vref floats on its MIM with a 20 MOhm tie. After enable vref is
   driven by the VCM buffer, then landed on VCM_CSA and on inp itself, and
   the CSA is auto-zeroed in reset. The transducer joins inx 15 cycles before
   the release, inside reset, and only the small reset switch moves at the
   release. The transducer now moves by 0.13 mV at tt (run bench).

1.9 Keep-alive against junction leakage at 125 C
   At the fast corner the transducer rested 28 mV above vdd/2 while the
   channel was down, because the 2 MOhm keep-alive could not hold inp against
   the junction leakage of the hold and isolation switches. Both switches now
   rest with inp and inx at the same level, the hold switch is a 1 um device,
   and inp moves by 0.49 mV at enable at fast (run bench).

1.10 Auto-zero pair referenced to VCM
   The auxiliary pair first took VCM as its fixed input. VCM carries the
   multiplier's signal currents, which fed back into the CSA through the
   pair, and the open-loop gain at 200 kHz fell from 478 to 132 at tt
   (csa_loop). The pair now takes VCM_CSA, which is quiet and holds still
   while vref lands.

1.11 Stand-in capacitor on inx while down
   The 90 pF stand-in stayed on inx while the channel was down. inx is
   shorted to vref there, so the stand-in loaded the 20 MOhm tie, vref took
   about 2 ms to follow VCM_CSA, and the current through the tie dragged the
   keep-alive node. After a supply ramp inp needed 11.5 ms to come within
   0.2 mV at tt. The stand-in is now switched in only while enabled and in
   reset, and inp settles within 0.2 mV 5.7 ms after the ramp at tt.

1.12 Servo hand-over at the slow corner
   At slow the output sat 5 mV below its settled baseline at ready
   (6.3 mV over the window against 5 mV). The precharge release and the two
   landings move the CSA output by up to 12 mV inside reset, the servo's
   fast mode had only 12 cycles after the connection to absorb the kicks,
   and the slow mode then needed about 100 us for the rest. Fast mode now
   ends at cycle 48 and the release is at cycle 51, with ready at cycle 76
   (19.4 us after en in the run bench). The slow corner then gives 3.1 mV,
   and 2.3 mV with the switches of 1.14.

1.13 Enable pulse shorter than a clock (open)
   The VCM buffer switch first followed en itself. A 0.1 us enable pulse
   connected vref to a buffer that had not started, the pulled-down vref
   then returned its charge to VCM_CSA through the tie, and inp fell by
   6.8 mV over the next 200 us. The wake-up that followed at the minimum off
   time gave 5.5 mV at tt (power-up bench). The buffer switch now waits for
   pre, which the sequencer holds low until the synchronised enable, so the
   input pair's gate charge lands on Cref and the buffer restores it. inp
   still falls by 2.9 mV after the pulse and the next wake-up gives 6.0 mV,
   because the stand-in and the reset switch also follow en and put charge
   on inx, which the input short then shares with vref. They should wait for
   the synchronised enable too.

1.14 Leakage into vref while down at 125 C (open)
   While down, the CSA output floats up to vdd at fast, and the lvt reset
   switch and the 0.15 um Rf switches leaked 3.5 nA into inx and vref. vref
   sat 70 mV above VCM_CSA and the tie current lifted VCM_CSA by 7 mV. After
   enable that current stops, VCM_CSA relaxes over about 0.6 ms, and the
   floating vref and the transducer follow it at 17 V/s. The switches are
   now longer (0.42/1 um for Rf, lvt 4/0.35 um and 4/0.35 um for the reset
   path), which leaves 24 mV (1.2 nA). A regular-Vt reset nfet did as well
   for leakage, but at slow it barely conducted with 0.81 V of gate drive,
   and the baseline there rose to 8.5 mV. The remaining drift is taken out
   of the run bench's leakage figure (0.05 nA at fast) and shows in the
   current in Rf (1.4 nA at fast). In the power-up bench at fast the output
   still moves by 0.78 mV in 100 us at the end of a 1.2 ms enable, so that
   run is void (open). In the sign-off run of this revision the same
   check voids the runs at slow (0.34 mV in 100 us) and fast (0.54 mV),
   while tt gives 4.16, 3.96 and 2.93 mV for the three wake-ups.

1.15 Servo hand-over under mismatch (open)
   With five mismatch samples at tt, one wake-up left the output 5.6 mV
   below its settled baseline at ready (7.8 mV over the window), while the
   others gave 1.3 to 3.3 mV. The offset at ready follows the servo's fast
   and slow input stages, which have independent random offsets, so the
   hand-over at the end of fast mode leaves their difference on the output,
   and the slow mode needs about 100 us to remove it. The sequencer cannot
   hide it within 20 us. The servo needs one input stage for both modes, or
   a fast stage trimmed to the slow one while the CSA is in reset.

1.16 First wake-ups after supply-up at the slow corner (open)
   At slow the power-up bench gave 33.7 mV after the first enable and
   23.5 mV after the second, which follows an 80 us enable by the 200 us
   minimum off time, while the wake-up after the 1.2 ms enable gave 2.5 mV.
   In a down-state run inp is within 0.02 mV of its rest 8 ms after the
   ramp at slow, so the supply-up time is not the cause. The short enable
   pulse and the fall of a short enable are the suspects, and no run has
   resolved them yet. The sign-off run of this revision reads 33.4, 24.1
   and 2.6 mV there against a baseline that it refuses (1.14).

1.17 Switches waiting for the synchronised enable
   A latch in the control drivers is set by the first pre and cleared by en
   low, with the clear winning. The reset switch and the stand-in (through
   rst) and the input short now wait for it, as the VCM buffer switch
   already waited for pre. In a logic check at tt with the sequencer,
   enables of 0.1, 0.3 and 0.55 us never set the latch and no switch moved,
   and enables of 0.8 us to 30 us set and cleared it once each, the
   narrowest pulse on rst, short_b or buf_b being 117 ns. The Rf switch
   still follows en. The first wake-ups at slow did not improve (1.16).

   Set by pre alone, the latch had two operating points in the benches that
   hold the enabled state with static controls, where pre is low. With
   mismatch the solver chose either, and with sync low the input short
   closed: the ac bench at tt read centres up to 2231 kHz in 12 of 20
   samples and an output 268 mV from mid-supply in one. conn, which is high
   from the connection until en falls, now sets the latch too, and the same
   run reads 191.3 to 207.8 kHz.

1.18 Transducer stepped at the connection after supply-up (open)
   In the power-up bench at slow (hand run of the processed deck), VCM_CSA
   fell from 0.8101 to 0.8040 V in the first 8 us after the first enable.
   The transducer, held to VCM_CSA through 100 kOhm, needs about 20 us with
   C0 to follow, so at the connection (cycle 36) inp was stepped from 0.8085
   to 0.8053 V. The motional branch then rang, and the output swung by 20 to
   30 mV at about 200 kHz past ready. Before the second wake-up vref had
   risen to 0.847 V in the 200 us off time, and the step was 3 mV. After the
   long enable it was 0.5 mV, which gives 5.2 mV. The keep-alive level of
   VCM_CSA must match its enabled level, or the hold must be faster, or the
   connection later. This is the cause of 1.16.

2. Capacitance multiplier
-------------------------

2.1 Port offset currents of several microamps
   Ratioed mirrors of unequal widths and drain-voltage differences put 2.3 to
   5.6 uA into the ports. Unit devices and replicas that copy the cascodes
   brought this to 40 to 70 nA.

2.2 Low Q at 1 MHz
   The drain conductance of Gm1 and Gm2 loaded node A (about 8 uS) and q_min
   was 6. NMOS cascodes from vcn fixed this.

2.3 Low Q at 100 kHz
   Gm4's drain conductance coupled p1 to p2 through its tail (about 2 uS).
   The Gm4 outputs are now cascoded.

2.4 Second DC state of the gyrator
   At the fast corner the operating point settled with nodes A and B at 0 V.
   The ymult bench sets nodesets on both nodes, and the channel precharges C1
   while pre is asserted.

2.5 Cascode bias did not start
   vcn was fed from a PMOS mirrored off pb, and pb comes from a replica whose
   cascode takes its gate from vcn. With both at their rails after power-down
   the loop stayed off, Gm1 and Gm4 had no tail current and the channel passed
   no signal in the wake-up transient, although every .ac run (started from a
   solved operating point) was correct. vcn is now fed from the pc mirror,
   which starts from ``ib`` alone.

2.6 Node-A precharge pulled VCM down
   Tying node A to VCM while the loads start up put tens of microamps into
   VCM, which fell by 90 to 130 mV. Only C1 (node B) is precharged now.

2.7 Port offset current under mismatch
   The channel output rested 100 to 600 mV off VCM in many of the 20 mismatch
   samples because port 2 drove up to 3.5 uA into R1. The load replicas of Gm3
   and Gm4 were the largest sources (about 0.8 uA each), because the mismatch
   of each replica pair set the load current. Their drains are now joined.
   Dummy cascodes on M2A and M3A remove a DIBL imbalance (node A sat 11 mV off
   and Gm2 split 16/33 uA), and the pairs, tails and loads were enlarged. The
   port offset is 141 nA rms over 20 seeds (325 nA worst).

2.8 Mismatch understated by m=
   Devices copied with m= share one mismatch draw, which hid how much the
   replicas contributed. Every multi-unit device is now one wide device or
   separate instances. The sizes were explored with a scratch sizing script
   outside the project, and the netlist is maintained by hand.

2.9 K grows faster than the code current
   Gm1 and Gm4 sit in moderate inversion to keep 100 mV of tail margin at the
   slow corner, so K grows about as ik^1.4 and reaches about 124 pF of Ceq at
   the top code. q_min at the top code and the fast corner is 8.9 (the
   multiplier row is judged at the nominal code, where it is 11.2).

2.10 Node-A tank undamped through VCM (open at slow)
   With the bias block in place of a bench divider with 1 uF, the ymult bench
   showed the node-A tank at 5.9 MHz with a Q of 50 and VCM itself peaking
   15 times. Every reference gate of the transconductors sits on VCM, and
   their tail currents couple back into it through the gate capacitance, so
   a VCM of a few kOhm at 5 MHz closes a second loop around the tank. 60 pF
   on VCM brings the tank Q to 4.2 / 6.0 / 3.1 (tt / slow / fast), and 120 pF
   only to 5.2 at slow. The slow figure stays above 5.

2.11 Port-2 loop with the bandgap K and the drawn core (open)
   A second line of work built architecture section 4 (a bandgap current
   reference for the K-code DAC, the DAC rescaled, all four pairs in weak
   inversion, R1 = 37.3 kOhm, Rf2 about 6 R1, the servo at port 2) and drew
   this core in Magic. Combined with the wake-up of this revision, the run
   bench at tt did not finish in 15 minutes, and a transient from the
   enabled operating point showed node A ringing near 50 MHz and growing.
   Gm1 senses port 2 and Gm4 drives it, so port 2, node A and whatever
   holds port 2 form a loop. The ymult bench holds both ports with ideal
   sources and the AC benches linearise around the unstable point, so none
   of them showed it. Broken at the M1B gates of the extracted core, the
   loop crossed unity at 56 to 62 MHz with -32 degrees (fast) and -43
   degrees (tt) of margin: through R1 alone port 2 is a high impedance above
   the band. Shunts on port 2 were tried (ngspice .ac and short transients
   of that combination, extracted core): 1 pF to ground, -7 degrees at fast;
   2 pF to ground, 0 degrees and 2 mV of ringing that did not decay at fast;
   2 pF across R1, not settled at fast; 2 pF in series with 5 kOhm, 40 to 49
   degrees, but the run bench's transient then slowed to picosecond steps
   from the start of the servo's fast mode (6.1 us) and did not reach 7 us
   in 7 minutes; 1 to 3 pF on node A, 26 to 58 degrees, but the node-A tank
   Q rose from 3 to between 21 and 48 against 5. Every shunt on port 2 also
   takes Cp2 / Ceq, about 3.5% of the gain above 100 kHz, and with it the
   gain at 200 kHz at slow and the peak at fast and -40 C use the whole
   gain window (0.376 and 0.622 V/pC after a retune of Rf2 and Cf2). That
   line of work is therefore not in this revision, which keeps the core,
   shaper and bias of the first cut. The fix needs node A damped inside the
   core (a conductance with the node-A capacitance, so that the tank stays
   low) before the core is drawn again, and a bench that breaks this loop
   with the shaper attached.

   A later trial replaced the port-2 shunt of that line by a series RC from
   node A to ground inside the core (0.5 pF with 11 kOhm). On the schematic it
   gave the port-2 loop 60 to 87 degrees at the three corners and at -40 C, a
   node-A tank Q of 4.6 to 4.8, and gave back the gain that the shunt takes.
   Drawn into that core (DRC and LVS clean), the extracted core gave 18
   degrees at fast and -40 C and a tank Q of 5.6 to 6.5 (2.1 MHz at tt),
   against 3.3 and 3.6 at tt and slow with the shunt and no damper: the
   damper's capacitor and the longer node-A wiring add to node A at the tank
   frequency, where 11 kOhm does not damp. The run bench of that line, on the
   schematic with the damper, still did not finish in 15 minutes. A 9 us
   transient of its deck (ngspice, rusage) took 85 to 105 s against 5 s for
   this revision's channel; without the bandgap reference 38 s, with 11.6
   Newton iterations a time point against 3.4 when the first cut's core stands
   in the same deck. The K line's run and power-up benches are therefore too
   slow for sign-off in their present form, before any of their rows can be
   judged: the weak-inversion core needs about three times the iterations, and
   the bandgap reference about 2.5 times the time again. With Gear's rule
   (6.8) that line's run bench at tt, with its port-2 shunt, still did not
   finish in 15 minutes. That line stays out of this revision.

2.12 Drawn first-cut core in the channel
   Drawn in Magic (layout/cmult_core.tcl, written for the K line and with its
   table set to this revision's sizes; DRC and LVS clean, 97 devices, 53,039
   um²) and simulated as its extracted netlist, the first cut's core
   oscillated: a 20 us transient of the run bench's deck at tt showed 47 mV at
   52 MHz on node A, steady from the enable on. The loop of 2.11 is there in
   this core as well. The port-2 loop bench of the K line gave 9 degrees at tt
   and no crossing below 2 GHz at slow on the extracted core, and 37 / 19 / 47
   degrees (tt / slow / fast) on the schematic without its estimated wire
   loads; with those loads a 9 us transient of the schematic channel showed no
   oscillation. Fix: 2 pF in series with 9 kOhm from port 2 to ground in the
   shaper. On the extracted core the loop then has 61 / 62 / 61 degrees, and
   59 degrees at fast and -40 C, as the rows port_loop_margin and
   port_loop_margin_fast_cold (port_loop bench) showed before Gear's rule. Tried first, extracted core
   (tt / slow / fast): 1 pF with 5 kOhm, 40 / 44 / 37 degrees; 2 pF with 3
   kOhm, 43 / 48 / 38; 2 pF with 5 kOhm, 54 / 59 / 49; 2 pF with 7 kOhm, 59 /
   62 / 57. The same 20 us transient with the shunt shows 0.03 to 0.5 mV above
   20 MHz on node A, and the ac bench without mismatch gives peak gains of
   0.499 / 0.417 / 0.616 V/pC and centres of 192 / 165 / 212 kHz, against
   0.501 / 0.422 / 0.616 V/pC on the schematic before.

   With the extracted core the run bench first took about 6.5 minutes a run
   alone and 12 to more than 15 minutes under the sign-off's eight parallel
   runs, and whole sign-off runs of the channel took 44 and 52 minutes, so
   that the run bench passed its 15-minute time-out at tt, at fast and in 9 of
   its 15 mismatch runs. The cause was the integration rule with the shunt,
   not the extracted netlist (6.8); with Gear's rule the core, the shunt, the
   retune of 2.13 and the layout are in this revision, and every bench of
   the channel simulates the extracted core. The figures of 2.12 and 2.13
   come from signoff sim runs without mismatch, unless a sample count is
   given, on the extracted core where they do not say schematic, before
   Gear's rule; the README's results table gives this revision's sign-off run.

2.13 Centre and gain at slow with the drawn core
   With the drawn core and the port-2 shunt, the first sign-off run gave a
   centre frequency of 158.8 to 216.2 kHz over the 60 mismatch samples (4
   samples under 160 kHz at slow), tuning_best 6.3 % at slow against 5 %, and
   a charge gain of 0.3751 V/pC at slow at 200 kHz, 0.03 % inside its row. The
   extracted Ceq is 3 to 6 % above the schematic's, and the shunt takes a
   small part of the current into port 2 near 200 kHz, so f0 and the gain at
   200 kHz moved down at slow. Fix: Cf2 from 3.94 to 3.69 pF and Rf2 from 196
   to 189 kOhm, which raise f0 by about 5 % and keep the fast peak gain inside
   its row (ac bench without mismatch: 173 / 201 / 222 kHz and a fast peak of
   0.621 V/pC). Rf2 at 188 kOhm with the same Cf2 gave 0.3748 V/pC at slow in
   the run bench, under the row, and 189 kOhm gave 0.383 V/pC: the burst
   amplitude of the run bench moves more with Rf2 than the .ac gain at 200 kHz
   does (0.353 and 0.354 V/pC). The second sign-off run, with the retune, gave
   166.6 to 226.6 kHz over the 60 samples, tuning_best 3.4 % and a fast peak
   gain of 0.621 V/pC.

2.14 Port 2 above vdd while down
   While the channel is down, the lvt PMOS loads of Gm4 leak into port 2
   (about 0.1 uA at fast, 125 C), and nothing sinks it: the shaper's
   amplifier, the buffer and the servo are off. Port 2, the sum node, the
   servo's output and injection nodes and, through Rf2, the output floated
   at 1.94 to 2.00 V with vdd at 1.98 V, held only by forward-biased
   junctions (the servo's clamp diode on its injection node among them), in
   a 3 ms down-state transient of the power-up bench's deck at fast. The
   wake-up therefore started from a state set by leakage, and Gear's rule
   crawled through it (6.8). A 10 kOhm ideal switch from the output to vdd
   did not help, since the leakage then crossed Rf2 and R1 and lifted port 2
   above the output. Fix: a PMOS switch from port 2 to vdd, closed while en
   is low (spice/shaper.spice, XMpd2). Port 2, the sum node and the servo's
   nodes then sit at vdd while down, and the same 3 ms took 7.5 s with 1 us
   steps against 194 s.

2.15 Quality at slow transistors, 125 C and 1.62 V
   The ymult bench gave a least quality of 9.93 against 10 at slow
   transistors, high R and C, 1.62 V and 125 C, at 1 MHz, the top of the
   band. The sign-off corners do not reach that crossing. There the
   weak-inversion gm of Gm2 and Gm3 is least and C1 largest, so the node-A
   tank sits at 2.1 to 3.1 MHz, and its damping conductance G_A is the main
   loss at 1 MHz. Below the tank the quality goes about as
   gm2 gm3 / (G_A C1 f), and the tank's own Q as
   sqrt(gm2 gm3 C_A / C1) / G_A, which must stay under 5 at slow
   transistors with low R and C (4.81 there).

   Fix: the Gm3 tail and its replica from 10.5 to 12 um (1.74 uA, gm3 up
   14 %), the Gm4 tail and its replica by 17.5 % (141 and 70.5 um), which
   raises gm4 by the same 14 % and keeps K within 0.2 %, and the damping
   tail from 0.9 to 0.98 um, which raises G_A by about 9 % and holds the
   tank Q. The core takes 4.4 uA more. On the extracted core (ymult,
   ``signoff sim`` without mismatch) the quality reads 27.5 / 43.1 / 15.9 at
   tt / slow / fast and 11.06 at slow and 125 C, the tank Q 3.12 / 3.93 /
   2.60 and 4.79 at slow transistors with low R and C, and at fast
   transistors with high R and C the quality rises from 7.50 to 8.38
   (still under 10, crossed_corners). The ac bench over 20 samples reads
   193.7 to 204.1, 167.3 to 177.9 and 210.5 to 221.5 kHz, 137.2 to
   143.7 kHz at slow and 125 C and 258.9 to 275.9 kHz at fast and -40 C,
   and a fast peak gain of 0.622 V/pC. ``signoff run
   signoff/cmult_core.toml`` passes DRC, LVS and its row on the redrawn
   core (54,151 um², 3,534 fF of wiring).

   Attempts that were not kept, on the extracted core: the damping tail
   alone at 0.8 and 0.7 um gave 11.05 and 12.55 at slow and 125 C, but the
   tank Q at slow transistors with low R and C rose to 5.12 at 0.8 um. Gm3
   up 14 % with the Gm4 tail up 20 % raised K by 1.7 % and the fast peak
   gain to 0.626 V/pC, and Gm3 up 10 % with the Gm4 tail up 14 % raised K
   by 1.5 % (0.626 V/pC). Gm2 up 14 % with the Gm1 tail up 20 % gave 10.55
   at slow and 125 C, a tank Q of 5.03 at slow transistors with low R and C
   and K 2.3 % higher.

3. Shaper amplifier, buffer and servo
-------------------------------------

3.1 PMOS threshold at the slow corner
   pfet_01v8 needed a VSG of 1.25 V at 10 uA. Every analog PMOS in these cells
   is pfet_01v8_lvt.

3.2 Plain FVF had no drain voltage on the follower
   With x one VGS above vss, the native follower sat at VDS near 0. The FVF is
   folded through a PMOS cascode.

3.3 Follower excess phase
   The follower lagged 40 degrees at 30 MHz with only Cx at node x. A series
   Rz with Cx adds a zero.

3.4 Shaper amplifier tail at the slow corner
   The headroom bench showed the tail of the Miller amplifier's input pair
   with 23 mV of saturation margin at slow. The tail, its reference diode and
   the second-stage sink were widened three times at the same currents, which
   gives 84 mV at slow and raised the shaper loop margin by 6 to 10 degrees.
   Widening the FVF current source in the same way cost the buffer loop 10
   degrees at slow, so that source still sits at the edge of saturation.

3.5 False servo operating point
   res_xhigh_po gave the servo an operating point with the summing node at
   -316 to -554 V, where the model's voltage coefficient turns the resistance
   negative. Two small kit junction diodes on ``inj`` exclude that solution,
   and the channel converges without nodesets at every corner and sample.

3.6 Servo range, gain and release step
   The first servo buffered a switched hold capacitor. It saturated near
   +/-0.7 uA against port offset currents of up to 1 uA, its integrator gain
   of about 55 left 3 mV of output error per 0.3 uA, and the buffer offset
   (about 7 mV) gave a release step of 2.2 mV at tt and 3.7 mV at slow. The
   servo is now a Miller integrator with a PMOS output stage, 250 kOhm of
   injection resistance and a second, 180 times faster input stage that
   joins the integrator node through a switch while ``fast`` is asserted.
   The integrating capacitor is never switched. Range is +/-2.5 uA, the error
   0.25 to 0.67 mV per uA and the release step under 0.6 mV (development
   transient with a stand-in for the multiplier).

3.7 Servo stages with different offsets
   The output kept moving by 0.9 to 1.5 mV after release because the slow and
   fast stages had different built-in offsets. Their loads were resized so the
   integrator, slow-stage and fast-stage nodes sit within 50 mV of each other.

3.8 Headroom at slow (open)
   The FVF current source XMps sat at the edge of saturation at slow, and
   the headroom row read -6.7 mV against 100 mV. Widening XMps at the same
   current cost the buffer loop 10 degrees (3.4). Its cascode-bias diode
   XMpcd is now narrower and longer (1 / 2.5 um), which lowers y by about
   0.15 V, and the zero resistor of the local loop is shortened to 30 um to
   hold the buffer loop's margin. XMps then has 145 mV at slow, the buffer
   loop 59.4 / 55.1 / 54.7 degrees at tt / slow / fast, and the centre and
   peak gain at tt moved by under 0.1 %. The row reads 77.1 mV, set by the
   shaper amplifier's tail XMnt. Doubling that tail, its diode and the
   second-stage sink at the same currents gave the tail 101.3 mV (a
   hand-edited copy of the processed headroom deck at slow, shaper loop not
   run), but the multiplier's Gm1 pair then sets the row at 78.3 mV, and
   Gm2 and Gm4 have 93 to 96 mV. Those pairs move only with a redrawn core,
   so the shaper amplifier was left as it is.

3.9 One servo input stage for both modes
   The servo's fast and slow input stages had independent offsets, and the
   hand-over left their difference on the output (1.15). The servo now has
   one lvt PMOS pair on a switched tail (66 nA in slow mode, about 5 uA in
   fast mode) and one cascoded NMOS mirror, whose cascodes hold the pair's
   drains within 8.1 mV of each other over 20 samples. The kit's lvt PMOS
   leaves weak inversion near 1 nA a square (gm/Id 26 at 1 nA, 19 at 20 nA),
   and deep weak inversion at 2.5 uA a side would need a pair W/L near 2500.
   With such a pair (W/L 2400 at 0.5 um and a 100 / 1 mirror) gm/Id rose to
   25 and 24 in fast mode, but the mirror's gate charge left -48 mV on the
   output 10 us after the hand-over with a 0.3 pF balance capacitor and
   -2.4 mV with 7.2 pF, and a wider mirror on the smaller pair made the step
   grow to 0.08 to 0.2 mV per mV of mismatch. The pair (gm/Id 27.5 and 19.2
   in slow and fast mode at tt) and the mirror (26.0 and 18.3) therefore
   lose gm/Id alike, and the offset step between the modes moves by only
   0.027 mV per mV of mirror mismatch. The servo_offset bench reads at most
   0.177, 0.107 and 0.090 mV over 20 samples at tt, slow and fast, and the
   servo_loop bench 89.2 / 92.2, 89.4 / 93.6 and 88.9 / 90.7 degrees in
   slow / fast mode. The fast tail is turned off by a 44 nA source over
   about 1 us, which cut the hand-over kick in an isolated run at tt from
   5 mV to 1.1 mV.

   While down, a switch opens the output stage's source, x is tied to vbuf,
   g is clamped to vss and the cascode divider is opened at its foot. An
   earlier version let x float to 1.7 V at fast, and the output stage sank
   8.4 uA from the port-2 hold switch. Clamping x and g to vss instead woke
   the servo at full injection (-700 mV at the output, 7.3 mV baseline at
   slow), a switch in the injection path cut the fast-mode crossover at slow
   from 399 to 223 kHz, and opening the divider at its top let 0.19 uA leak
   into the g clamp.

   In the channel at slow, fast mode ended unsettled in some mismatch
   samples (hand runs of the run bench's deck with the servo's nodes
   saved). The CSA output moved by up to 33 mV during the auto-zero, port 2
   followed, and about 0.7 uA reached the summing node through R1. The
   servo wound up and the output jumped by 270 mV when the precharge ended,
   and fast mode ended at cycle 48 while it still followed the connection
   transient, so the release at cycle 51 left the slow mode about 50 mV to
   remove. The slow tail was raised from 22 nA to 66 nA, which puts the
   slow-mode crossover at 4.0 to 4.5 kHz over the corners and brings the
   nominal drift at slow and fast just under the run bench's 0.5 mV. Three
   of five samples at slow still end the window moving (open). A fast mode
   that covers the release, or smaller CSA transients during the auto-zero,
   should settle them. Starting the fast tail gently through long gate
   switches (0.42 / 20 um) made the transient fail at slow (time step too
   small) and was dropped.

3.10 Buffer and shaper loops inside the channel
   The buffer_loop bench drove the FVF from the VCM buffer, which opened the
   shaper loop around it, and shaper_loop had no servo on the output, so
   both rows passed. Broken inside the enabled channel (6.14), the FVF's
   local loop read 35.7 / 33.4 / 26.5 degrees at tt / slow / fast and 24.9
   degrees at fast with 1.62 V, and the shaper loop 48.6 degrees at fast and
   44.6 at fast with 1.62 V. The shaper loop crossed unity at 37 to 45 MHz
   and still had gain at the FVF's own crossover (56 to 130 MHz), so the two
   loops interacted, and the FVF alone had only 55 to 59 degrees.

   The Miller capacitor Xcc is now 40 um a side (3.3 pF, from 1.35 pF), so
   the shaper loop crosses at 13 to 17 MHz, and the FVF's local loop has
   Rz = 16 um (5.3 kOhm) with Cx = 35 um a side (2.5 pF), which puts its
   zero ahead of the output pole and its crossover at 28 to 86 MHz. The
   lower gain-bandwidth took the centre down by 3.7 % at slow, 4.5 % at tt
   and 6 % at fast, because the loop gain near the upper -3 dB point fell
   from about 16 to about 6 at tt. R1 and Rf2 were shortened together by
   4.5 % (18.0 and 180 kOhm), which keeps their ratio, and the centre over
   20 samples reads 189.7 to 206.7, 164.2 to 181.0 and 207.7 to
   223.3 kHz, against 190.4 to 207.2, 163.4 to 179.9 and 211.9 to 227.6
   before. The peak gain at fast fell from 0.627 to 0.623 V/pC, the burst
   gain at slow from 0.387 to 0.381 V/pC (run bench, nominal draw), and the
   centre at slow transistors and 125 C by about 1 kHz. The loops read
   71.5 / 70.4 / 62.8 degrees for the buffer and 97.7 / 110.8 / 85.2
   degrees for the shaper, and 60.5 and 84.0 at fast with 1.62 V
   (``signoff sim``, schematic blocks with the extracted core).

   Attempts that were not kept, all run with ``signoff sim`` at the three
   corners: Xcc at 40 um alone gave the buffer 47.0 / 40.2 / 42.6 degrees.
   The new Rz and Cx alone gave it 55.3 / 59.9 / 42.7 and left the shaper
   at 44.6 at fast, because the slower FVF adds lag inside the shaper loop.
   A 2 or 4 pF MIM from the summing node to vss, which lowers the shaper
   loop's feedback factor above the band and keeps its gain in the band,
   gave the buffer only 43.7 / 45.9 / 33.2 degrees with 4 pF. A 200 kOhm
   resistor in series with the servo's sense gates, which takes their
   capacitance off the output above a few MHz, moved the FVF's margin by
   under 2 degrees and the shaper's by under 1, and was left out.

   With the output unloaded (1 fF in place of the 5 pF) at slow transistors,
   -40 C and 1.98 V, the loops read -7.1 degrees for the buffer and -25.3
   for the shaper before this fix, so the channel oscillated, and 23.3 and
   120.8 degrees after it. A 20 uA, 20 ns kick into the unloaded output
   then leaves 1.2 mV peak to peak after 0.3 us and 0.6 mV after 1 us, with
   no oscillation (hand runs on revisions 2323f61 and 07d146c).

3.11 Miller output floating while down
   With the larger Xcc of 3.10 the run bench at fast took 930 CPU s in
   place of 340 s. While the channel is down the Miller output is held by
   nothing (the second stage's source and sink are both off), and it sits
   near vdd on leakage. From one clock edge of the disabled time on, the
   time step fell to about 14 ps for the whole half period, and that 0.13 us
   cost 650 CPU s (processed deck rerun by hand with signoff's start-up
   file). Raising the truncation tolerance to 7 did not help. A small PMOS
   switch now holds the Miller output, and with it the FVF's gate, at vdd
   while down, where the node already sat, and the same stretch of the run
   takes 18 CPU s.

4. Bias and references
----------------------

4.1 VCM divider too weak
   A 90 kOhm / 90 kOhm divider (45 kOhm source) let the wake-up currents of
   the multiplier and the CSA move VCM by up to 130 mV. VCM is now a
   unity-gain OTA buffer of the always-on keep-alive node.

4.2 VCM buffer pair in triode
   With pfet_01v8 loads the diode side sat at 0.6 V, the pair had 0.15 V of
   drain voltage and the buffer output sat 210 mV low. The loads are now
   pfet_01v8_lvt.

4.3 VCM buffer level against VCM_CSA
   The VCM buffer copies its own enabled divider (vka), which is parked on
   VCM_CSA while down, so that the buffer's gate charge at enable does not
   land on the keep-alive node. The divider, the two switches in it and the
   buffer's systematic offset leave VCM 13 mV below VCM_CSA at slow (2 mV at
   tt). The first landing shares that difference between vref (10 pF) and
   VCM_CSA (60 pF), which dips by 1.2 mV and recovers through 2 MOhm, and
   the transducer moves by 0.22 mV at slow through the 100 kOhm hold path.
   This is still inside the inp_step row, so it was left as it is.

5. Gain window
--------------

5.1 Charge gain at 200 kHz at the slow corner
   The burst gain at 200 kHz was 0.349 V/pC at slow against 0.375, while the
   peak gain at fast was 0.60 against 0.625. The ratio of fast to slow peak
   gain is 1.44: 1.27 from Cf (MIM, x 1.119 and x 0.882) and the rest from the
   K temperature slope, which raises f0 at cold by lowering tau1 and so lowers
   the peak gain Rf2 / R1 tau1 / (tau1 + tau2) there. The motional branch
   also takes about 12% of the charge at 200 kHz through the CSA input
   impedance and the isolation switch. The CSA compensation was cut from 6.5
   to 4 pF, which raises its gain at 200 kHz from 300 to about 480 and halves
   that loss. Rf2 is 196 kOhm and Cf2 3.94 pF, which centres f0 and splits
   what is left of the window: the slow burst gain is 0.376 V/pC (0.4% inside
   the row) and the fast peak gain 0.616 V/pC (1.4% inside). The reset-state
   margin of the CSA at fast is 53 degrees. A wider window needs a lower
   CSA input impedance at 200 kHz or a K law that does not move tau1 against
   tau2.

6. Benches and simulator
------------------------

6.1 Doubled clock edges into the sequencer
   An adc_bridge with in_low below in_high passes through an unknown state
   on every edge, and Verilog counts 0 to X and X to 1 as two rising edges.
   The bridges use one threshold at vdd/2.

6.2 Block benches fed from ideal currents
   The loop benches and ymult first took their bias from ideal 10 uA sources
   and a bench divider, and loaded the CSA and the shaper with a 40 pF MIM in
   place of the multiplier. They now include the bias block and the
   multiplier itself, which is how 2.10 was found.

6.3 Loop benches with copied passives
   The shaper and CSA loop benches carried their own copies of R1, Rf2 and
   Cf2, and the Rf2 copy stayed at 194 kOhm after the design moved to
   196 kOhm. The values are now global parameters in spice/shaper.spice,
   which both benches include.

6.4 Missing sequencer image is only a warning
   d_cosim that cannot open its image prints a warning and leaves its outputs
   low. The run bench measures the rise of ready, which then fails and voids
   the run.

6.5 Co-simulation runs once in a process
   The run bench took its final baseline from an operating point after the
   transient. Icarus (ivlng) can run its image only once in an ngspice
   process, so the second analysis found no ports and printed warnings that
   void the run, and an operating point ahead of the transient hangs. The
   bench now lets the same instance settle for 235 us after ready and takes
   the last 10 us before the burst as the final baseline. The 10 us that end
   50 us earlier must agree within 0.5 mV, or the run fails.

6.6 Time step in the wake-up transient
   With a 50 ns or 100 ns largest step, the output after the wake-up moved by
   up to 4 mV from the 5 ns result, and a change of step size alone (the clock
   stopping) moved it by 3 mV. 2 ns agrees with 5 ns within 0.3 mV. The run
   bench holds the step to 5 ns throughout. The power-up bench allows 1 us
   steps, so that its milliseconds of supply-up and long enable stay
   affordable; while the channel is enabled its steps are set by the clock
   edges, which run through each enable.

6.7 Power-up bench time (open)
   With the clock running through the whole 1.2 ms enable (4810 periods), the
   power-up bench takes 13 to 24 minutes a corner, the longest run of the
   sign-off. Tried: stopping the clock 90 us after the second enable, past its
   ready and burst, and starting it again 130, 330 or 630 us before that
   enable ends (after ready the sequencer gates its phase flops, and the clock
   has no path into the analog part). At slow on the schematic the runs took
   190, 318 and 436 s, and the drift over the last 100 us of the enable was
   1.97, 0.47 and 0.16 mV, against 0.34 mV with the clock running; with 630 us
   the wake-ups read 33.2 / 22.2 / 2.68 mV against 33.4 / 24.1 / 2.64 mV from
   the refused run. At tt the 630 us variant gave 0.53 mV of drift, which the
   bench refuses (0.2 mV), where the clock running throughout gave an accepted
   run with 4.16 / 3.96 / 2.93 mV. The final baseline thus depends on the
   clock's time steps by more than the bench allows, and the change was not
   kept. Open: the power-up bench needs its final baseline read in a way that
   does not depend on the step regime before it can be made shorter.


6.8 Integration rule with the port-2 shunt
   With the extracted core and the port-2 shunt, the run bench at tt took 20
   minutes alone (ngspice rusage: 1.66 million Newton iterations for 124,000
   time points, 13.4 a point), against under 3 minutes and 2.9 a point for
   the schematic core without the shunt. The extracted netlist was not the
   cause. Over the first 40 us of the deck at tt, the extracted core without
   its 609 capacitors still needed 11.6 iterations a point, the schematic
   core with the shunt 12.7, and the extracted core without the shunt 4.0.
   The shunt is linear (ideal R and C gave the same, and so did R and C in
   the other order). With Gear's rule the same 40 us took 3.1 iterations a
   point (37 s against 148 s): the trapezoidal rule rings on the shunt's fast
   mode and the Newton iterations follow that ringing. Gear's rule, however,
   crawled through the powered-down state of the power-up bench: the
   shaper's sum node, port 2 and the servo's nodes floated above vdd on
   junction leakage (2.14) and wandered by millivolts from one point to the
   next, and the steps fell to 73 ns against the 1 us limit (194 s for the
   first 3 ms against 13 s with the trapezoidal rule). 1 TOhm from every node
   to ground (rshunt), a larger truncation tolerance (trtol = 50) and a
   switch holding the servo's integrator at vdd did not change that; holding
   port 2 at vdd did (7.5 s for the 3 ms, 1 us steps), and that switch is
   now part of the shaper (2.14). The trapezoidal rule with damping (ngspice
   option xmu = 0.45) was tried as well: 2.7 iterations a point over the
   first 40 us of the run bench, but 6.1 minutes for the whole run bench
   against 4.5 with Gear's rule, and in the power-up bench at fast it read
   0.29 mV of drift at the end of the long enable, which the bench refuses,
   where Gear's rule read 0.03 mV. Both transient benches therefore use
   Gear's rule.

   Accuracy, run bench at tt on the schematic core without the shunt
   (burst_vpc and baseline_mv): trapezoidal 0.4737 and 1.47 mV with the
   bench's 5 ns step, 0.4726 and 1.45 mV with 2 ns and 0.4759 and 1.38 mV with
   1 ns; Gear 0.4780 and 1.48 mV, 0.4818 and 1.51 mV, 0.4760 and 1.39 mV; the
   damped rule 0.4789 and 2.01 mV with 5 ns (0.4790 and 1.44 mV with xmu =
   0.49). With 1 ns the rules agree within 0.03 % and 0.01 mV, so the 5 ns
   step carries about 1 % of the burst figure and 0.1 mV of the baseline with
   either plain rule, and the damped rule 0.6 mV more baseline. On the
   extracted core at tt with 5 ns: trapezoidal 0.4711 and 1.60 mV, Gear
   0.4804 and 1.61 mV, damped 0.4810 and 1.33 mV.


6.9 Power-up bench on the extracted core (open)
   With the extracted core, the port-2 shunt, the switch of 2.14 and Gear's
   rule, the power-up bench took 24 minutes alone at fast (signoff sim) and
   met its three rows there (1.88, 2.68 and 3.11 mV, 0.11 mV of drift at the
   end of the long enable). In the whole sign-off run of this revision it
   finished at fast in about 30 minutes, but at tt and slow it had not
   finished after 45 minutes, and the whole run took 62 minutes. While the
   channel is enabled the time steps stay near 2 ns against the bench's
   1 us limit (a 60 us window of the run bench's deck at tt, extracted core,
   with Gear's rule and that limit: median step 2 ns, 14,000 of 59,000 points
   rejected); a larger truncation tolerance (trtol = 20) left that run
   unchanged to the iteration, with a tighter reltol (1e-4) it had not
   finished after half as long again and was stopped, and the power-up deck
   at fast with the clock stopped in the long enable (6.7) had not finished
   after 30 minutes beside a sign-off run and was stopped. The bench's limit is therefore
   35 minutes, long enough for fast, so that the sign-off ends in about
   35 minutes, and the rows at tt and slow have no value (pending). Open: a
   power-up bench that fits the sign-off at every corner, for example the
   long-enable case in a deck of its own that runs beside the other.


6.10 Cost of the model and logic benches
   The benches added with the channel model and the sequencer's checks were
   timed alone with ``signoff sim`` on an otherwise quiet machine, as user
   plus system time of the whole command. Each runs once a corner, or once
   in all, and again for its planted fault.

   =========  =========  ============  ==========
   bench      corner     CPU time (s)  wall (s)
   =========  =========  ============  ==========
   model      tt         11.7          11.0
   model      slow       12.0          11.4
   model      fast       10.8          10.2
   seq_bench  once        1.5           0.8
   seq_flow   once       66.7          53.6
   =========  =========  ============  ==========

   With their faults (the model bench at three corners again, the sequencer
   bench once) they add about 2.8 CPU minutes to ``make check``. The whole
   ``.ci/run`` on a clean clone of revision 9ce3210 took 37 min 27 s on
   eight cores and 220 CPU minutes (user and system time), most of it in the
   run bench's mismatch samples and the power-up bench, which reached its
   35-minute limit at tt and slow (6.9).

6.11 Numerical error of the run bench
   The run bench's deck at tt (revision 9ce3210, extracted core, Gear's
   rule) was rerun by hand with signoff's start-up file, and each variant
   was compared with the same deck at 1 ns steps. The table gives ngspice's
   rusage counts, the bench's own figures and the largest distance of the
   output from the 1 ns run between ready and the burst (deviation). The
   walk is the peak-to-peak output around its 2 us running mean from 100 to
   260 us. CPU times are from runs beside other simulations.

   ====================  =======  =======  ==========  =============  ============  ==============  =========
   variant               CPU (s)  points   iterations  baseline (mV)  burst (V/pC)  deviation (mV)  walk (mV)
   ====================  =======  =======  ==========  =============  ============  ==============  =========
   1 ns, clock running   1111     330,734  833,330     1.380          0.4783        0               0.15
   5 ns, clock running   330      110,528  304,901     1.407          0.4805        0.92            0.91
   1 ns, clock stopped   837      295,665  639,963     1.394          0.4782        0.16            0.04
   2 ns, clock stopped   464      150,566  319,123     1.484          0.4772        0.70            0.04
   5 ns, clock stopped   197      65,184   146,594     1.872          0.4809        1.04            0.04
   20 ns, clock stopped  93       26,192   85,524      9.744          0.4792        n/a             n/a
   ====================  =======  =======  ==========  =============  ============  ==============  =========

   With the clock running, every edge forces a breakpoint, at which the
   rule restarts at first order with a short step. At 5 ns the output then
   ramps between edges and jumps back at each one, a sawtooth of 0.9 mV
   that no circuit path explains. Where the clock stops, the output steps
   by -0.9 mV at 5 ns and +0.7 mV at 2 ns, and the servo takes that step
   back over about 100 us, while at 1 ns it moves by 0.09 mV. Longer steps
   after the clock stops let the output drift (0.48 mV in 50 us at 20 ns,
   and 76 mV over the window with a 1 us limit). Other settings did no
   better. With the clock running: a triangular clock at 5 ns left the
   0.9 mV walk, a smooth clock without breakpoints (a tanh-shaped sine) took
   540 s and deviated by 0.94 mV, a 50 ns limit read 2.87 mV, and
   reltol = 1e-4 took 1989 s and deviated by 0.66 mV. With the clock stopped
   and a 1 us limit, trtol = 1 changed no iteration, abstol = 1e-14 read
   7.9 mV, and chgtol = 1e-16 had not finished after 28 CPU minutes. A
   clock from a digital oscillator in the event domain has no breakpoints,
   but the sequencer's co-simulation then reported time reversal when
   analog steps were rejected, so it was not used.

   The run bench therefore stops the clock 120 periods after the start,
   about 5.5 us after ready, when the sequencer has gated its phase flops,
   and holds its steps to 2 ns. Against the 1 ns run this moves the
   baseline by 0.10 mV and the burst gain by 0.2 %, with a walk of 0.04 mV,
   at 0.42 of the 1 ns run's cost. The output deviates by up to 0.7 mV
   from the 1 ns run shortly after the clock stops, and that transient is
   inside the baseline figure's window.

   The same comparison on this revision's deck at tt (servo of 3.9, 160 us
   bench) gave, at 1, 2 and 5 ns: 538, 329 and 174 CPU s, 165,818, 86,038
   and 39,196 points, 383,237, 204,144 and 93,138 Newton iterations,
   baseline 1.619, 1.682 and 2.362 mV, burst gain 0.4795, 0.4786 and
   0.4820 V/pC, drift figure 0.172, 0.029 and 0.457 mV, and a largest
   deviation from the 1 ns run of 0.59 and 1.20 mV. The bench's 2 ns steps
   thus carry 0.06 mV of the baseline and 0.14 mV of the drift figure.


6.12 Power-up bench time and error (open)
   ngspice lowers the truncation tolerance from 7 to 1 once the circuit
   holds an XSPICE device. While the channel is down, the floating shaper
   nodes (sum, out, the amplifier's and the buffer's inner nodes) move by
   about 50 uV from one point to the next, and with that tolerance the
   steps stayed near 4 ns: the first 250 us after supply-up took 231 s and
   57,508 points at tt, and the bench did not finish. The deck now restores
   the default (xtrtol = 7), which takes 1.25 ms in 13,941 points, and the
   clock runs only from 1 us before each enable to about 4.5 us after its
   ready (100 periods), with no edges in the long enable and the
   down-states. The bench then takes 2 to 5 minutes a corner. By hand at tt
   with the servo and FVF of revision 9ce3210 it took 341 CPU s, 54,774 points and
   378,634 Newton iterations, and at slow 127 s, 44,689 points and 124,441
   iterations.

   The figures are not yet above the bench's own error. A variant that held
   the steps near 1.7 ns through each wake-up (a 50 MHz sine on an isolated
   1 pF capacitor, because ngspice has no time-varying step limit) took
   661 CPU s at tt and read 6.28 / 2.84 / 3.00 mV against 6.53 / 5.17 /
   2.80 mV, 2.3 mV apart on the second wake-up. Holding the steps also over
   the last 130 us of the long enable took 16 minutes and read 5.56 mV of
   drift. In the long enable the output moves by 1 to 3 mV at about 200 kHz
   whatever the step, so the drift check (0.2 mV) voids every run at every
   corner (0.27, 1.10 and 0.27 mV at tt, slow and fast).

6.13 Cost of every bench
   The first table gives one run of each bench's processed deck at tt,
   rerun by hand with signoff's start-up file and ngspice's rusage, for
   revision 9ce3210 (before) and this revision (after). The Newton
   iterations do not depend on the machine's load. The CPU times do: the
   earlier runs shared the machine with two or three other simulations and
   the later ones with seven, and csa_loop, whose iterations did not
   change, read 10.0 s and 17.1 s. Benches not rerun by hand after the
   change are marked n/r.

   ===========  ==============  =========  ============  ==============  =========  ============
   bench        before CPU (s)  points     iterations    after CPU (s)   points     iterations
   ===========  ==============  =========  ============  ==============  =========  ============
   ac           3.6             ac only    2,016         11.4            ac only    3,550
   tune         26.7            ac only    1,598         79.5            ac only    3,416
   noise        3.6             ac only    2,016         12.2            ac only    3,550
   headroom     2.8             op only    1,008         7.5             op only    1,775
   ymult        2.3             ac only    2,948         3.3             ac only    2,948
   csa_loop     10.0            ac only    858           17.1            ac only    858
   shaper_loop  4.2             ac only    9,131         n/r             n/r        n/r
   port_loop    2.6             ac only    1,922         n/r             n/r        n/r
   buffer_loop  0.4             ac only    54            n/r             n/r        n/r
   run          330             110,528    304,901       329             86,038     204,144
   powerup      not finished    n/a        n/a           293             n/a        n/a
   ===========  ==============  =========  ============  ==============  =========  ============

   The run bench's figures before are for 290 us at 5 ns steps with the
   clock running, and after for 160 us at 2 ns with the clock stopped
   (6.11). The power-up bench before had not finished after 35 minutes at
   tt in the sign-off run, and after it took 293 CPU s in ``signoff sim``.
   The benches with an operating point now need about 1,500 more Newton
   iterations, because that point is reached only through gmin stepping
   with the servo of 3.9 (open).

   The second table gives each bench's whole cost at its corners, as
   ``signoff sim`` with seven or eight parallel runs reported it (user plus
   system time). That command runs every mismatch sample and every
   condition of a bench's rows at each corner it is given, so for ac and
   run it makes more runs than the sign-off, which makes 126 ac runs and 20
   run-bench runs in all. The block benches, disabled and seq_flow are from
   a run earlier the same day, before the servo's slow tail was raised
   (3.9) and the enable latch was changed (1.17).

   ============  ======================================  ===========
   bench         runs                                    CPU minutes
   ============  ======================================  ===========
   run           8 at tt, 8 at slow, 8 at fast           35.2 / 44.5 / 49.8
   ac            81 at tt, 81 at slow                    11.0 / 14.1
   powerup       1 at each corner                        4.9 / 3.6 / 3.4
   disabled      1 at fast                               4.6
   shaper_loop   1 at each corner                        0.9 / 0.8 / 0.7
   servo_offset  21 at each corner                       0.8 / 0.8 / 0.7
   tune          1 at each corner                        0.6 / 0.6 / 0.9
   seq_flow      once                                    1.0
   model         1 at each corner                        0.3 / 0.3 / 0.3
   others        csa_loop, port_loop, noise, ymult,      2.3 in all
                 buffer_loop, servo_loop, headroom,
                 seq_bench
   ============  ======================================  ===========

   One run at fast (sample 1) did not finish in the bench's 15 minutes and
   is inside the 49.8 minutes. Without it a run-bench run costs 4.4, 5.6
   and 5.0 CPU minutes at tt, slow and fast, against the 2 minutes aimed at,
   so the 20 runs of the sign-off take about 99 CPU minutes. The whole
   ``.ci/run`` on a clean clone of this revision, with an empty HOME, took
   144.3 CPU minutes (8,523 s user, 136 s system) and 26 min 50 s on eight
   cores, and a second run on revision 0ac5763 127.6 CPU minutes and
   22 min 19 s, against 220 CPU minutes for revision 9ce3210. That is under the
   150 CPU minutes aimed at, with little room, and on a two-core machine
   it would take about 75 minutes. The run bench's samples are the first
   place to save, with a servo whose slow mode settles sooner (3.9).

   ``.ci/run`` on a clean clone of revision 07d146c (loops of 3.10, core
   tails of 2.15) took 223.7 CPU minutes (13,247 s user, 175 s system) and
   31 min 33 s on eight cores. The run bench's runs took 432 to 645 s each
   by their folders' times. On the same machine the run bench's processed
   deck at tt, rerun by hand with signoff's start-up file, took 466 CPU s
   with the circuit of 0ac5763 and 420 s with that of 07d146c, side by
   side, against the 4.4 CPU minutes of the table above: the machine, not
   the change, is about 1.7 times slower. The new buffer_loop and
   shaper_loop take 15 to 22 s a run and miller_swing 63 to 78 s.

6.14 Loop breaks inside the channel
   buffer_loop and shaper_loop break their loops in two copies of the
   enabled receiver. The FVF's loop has no pin, so a test source holds the
   gate node x of the shunt device in both copies and the output in the
   second, and the loop gain is the difference of the two source currents
   over the second. Holding the summing node the same way read the shaper
   loop at 42.4 degrees at tt, because Cf2 carries the test signal straight
   to the output without the Miller amplifier. The shaper loop is therefore
   broken at the Miller amplifier's inverting input with a voltage and a
   current injection (Middlebrook). That input is inside the shaper parent,
   so benches/loop_channel.spice repeats the receiver, channel and shaper
   parents with the break, and tests/test_loop_channel.py fails when they
   no longer match the product files. The test sources reach their nodes
   through 1 F, so each copy finds its own operating point. With the loops
   held at their DC levels through 1 GH instead, the operating point
   failed at tt and the transient start-up left the output at 1.26 V.
   Each bench takes about 11 CPU s a run.

7. Crossed corners
------------------

7.1 Each block's shortest bench at the crossings (open)
   ``make crossings`` of this revision ran csa_loop, ymult, shaper_loop,
   buffer_loop, headroom and ac once, without mismatch, at slow transistors
   with low R and C (1.62 V, -40 C) and at fast transistors with high R and
   C (1.62 V, 125 C), on the schematic. The CSA, shaper and buffer loops
   held their rows (margins 81.6 / 71.5 / 63.2 degrees at the first and
   63.0 / 82.1 / 62.0 degrees at the second; CSA gain at 200 kHz 585 and
   337). Missed: the node-A tank Q was 9.0 against 5 at slow transistors
   with low R and C; multiplier_q was 7.7 against 10 at fast transistors
   with high R and C; headroom was -6.7 mV at the first (the FVF current
   source, as at slow) and -124.8 mV at the second, where the Gm3 output
   cascode MC3 leaves saturation. The ac bench gave peak gains of 0.531 and
   0.476 V/pC but centres of 281 and 135 kHz, far outside 160 to 240 kHz,
   because K in this revision follows the bench current and f0 follows
   R C (section 2.11 describes the K law that would fix it and why it is
   not in this revision). None of these was mended here; they stand in
   signoff/pending under crossed_corners.

7.2 Crossed corners with the extracted core (open)
   The benches of ``make crossings`` were run again, without mismatch, with
   the extracted core and the FVF of 3.8. The loops hold at both crossings
   (CSA 84.8 and 62.8 degrees, shaper 74.2 and 79.2, buffer 59.3 and 61.0,
   CSA gain at 200 kHz 585 and 338), and the node-A tank Q at slow
   transistors with low R and C is now 4.81 against 5. Missed: multiplier_q
   7.50 against 10 and the peak gain 0.314 V/pC against 0.375 at fast
   transistors with high R and C (also at 125 C and at 1.62 V), and
   headroom 74.7 mV at slow transistors with low R and C (the shaper
   amplifier's tail) and -72.1 mV at the other crossing (the Gm3 cascode
   MC3). The centres were 281.2 kHz and 187.0 kHz. These follow the core's
   sizes and K, which the redrawn core with the K law of architecture
   section 4 changes (2.11), and they stand in signoff/pending.

8. Sequencer and its flow
-------------------------

8.1 Power-up clear in the logic bench
   The flops of the sequencer clear on the fall of en. In Icarus, an en that
   starts at its low value with the clock stopped gives no edge, and every
   output stays unknown, although in silicon the clear acts on the level.
   The power-up test therefore drives en from unknown to low at time 0, which
   is the edge that the level makes, and checks that no output is unknown or
   floating from 1 ps on with the clock stopped low, stopped high and
   running (benches/seq/seq_reset.sv).

8.2 First precharge cycle
   The phase table of the datasheet first gave pre from cycle 0. The first
   edge of the gated clock is cycle 1, so pre is asserted from cycle 1 to
   cycle 19, as the logic bench's reference model has it.

8.3 Timing of en
   en reaches only the asynchronous clears. Its fall clears every flop at
   any time, and its rise is resolved by the two-flop synchroniser while the
   gated clock is stopped, so a recovery check against clk would time a path
   that the design does not use. The flow's constraints bound every clear
   path from the pin to 10 ns instead, and cut its removal check. The worst
   hold slack of the flow is then the synchroniser's own stage at the fast
   Liberty corner (0.216 ns, ``make seq-flow``).

8.4 Parasitics at the timing corners
   The flow extracts its parasitics once, at the nominal RC. The timing
   script extracts the routed block again with the kit's maximum RC for the
   slow Liberty corner and its minimum RC for the fast one. The worst hold
   slack moved from 0.2170 ns with the flow's parasitics to 0.2162 ns
   (``make seq-flow``).

8.5 Clock tree while down
   The disabled-current bench simulates the routed sequencer as the kit's
   cell subcircuits, with the receiver down and the clock running, at fast
   (1.98 V, 125 C). With the stock clock tree the macro drew 9.76 uA against
   5 uA, 6.26 uA of it in the sequencer, whose static leakage is only
   0.31 uA. The rest was the clock tree, nine clkbuf_16 cells (three delay
   buffers, the register tree and the branch to the clock gate), which runs
   while the channel is down because the synchroniser must see en. The
   Liberty estimate of ``make seq-leakage`` (1.75 uA at 125 C) synthesises
   without a clock tree and could not show this. The tree is now built from
   clkbuf_2 cells without delay buffers or dummy loads, which gave 4.76 uA
   in all and 1.26 uA in the sequencer, with 0.205 ns of hold slack at the
   fast Liberty corner. The kit's Liberty leakage for these cells is 6 to 15
   times their SPICE figure (clkbuf_16 at ff and 100 C: 18.4 nA against 1.2
   to 3.2 nA), and on the routed netlist Liberty gives about 2.5 uA more
   than the bench. The row is judged on the SPICE cells.

9. Channel model
----------------

9.1 Sweeps with the multiplier
   The model bench first read the multiplier's node B and the output swing
   from ``.dc`` sweeps. With the gyrator in the circuit every point needed
   gmin stepping, and the two sweeps took 31 s for 61 points and 169 s for
   201 points. Both are now slow transient ramps of 1 to 2 s.

9.2 Loading the compiled model
   ngspice 45 refuses ``pre_osdi`` in a start-up file. The model bench writes
   a start-up file of its own into the run folder, with the lines of the
   sign-off's file and ``osdi`` with the compiled model, so the model is
   loaded before the netlist is read.

9.3 Gains read where they are flat
   The shaper amplifier's gain changes below 1 kHz (1024 at 10 Hz, 664 from
   316 Hz to 3 kHz at tt), so its DC gain is read at 1 kHz. The CSA's is read
   at 10 Hz, where it is flat. The FVF's gain is 0.874 at tt, from the body
   effect of the native follower, so the model carries the measured buffer
   gain.

9.4 Model gain above the transistors
   The model's peak gain lies 2.6 to 4.6 % above the transistors' (model
   bench, tt, slow and fast), while its centre agrees within 1.5 %. The model
   leaves out the isolation switch in series with the transducer and the
   capacitance of the CSA's input pair, and no run has yet shown which of
   them accounts for the difference. The large-signal compression of the
   multiplier is lumped into the tanh of Gm1, with its linear range fitted
   from a ramp of node B, so the THD figure leaves out Gm3 and Gm4.
