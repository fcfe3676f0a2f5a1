.. ===========================================================================
.. datasheet.rst  --  receive macro datasheet
.. ===========================================================================

Receive macro datasheet
=======================

1. Description
--------------

The macro is a receive channel in SKY130 for an ultrasonic flow and level
meter. It converts the charge of a piezo transducer into a band-passed
voltage centred on 200 kHz with a charge gain of 0.5 V/pC. A folded-cascode
charge amplifier (CSA) with 10 pF of feedback drives a CR-RC shaper whose
series capacitor is a floating Gm-C capacitance multiplier. The multiplier
presents Ceq = K C1 with K = gm1 gm4 / (gm2 gm3), so a 10 pF MIM capacitor
stands in for about 40 pF, and a 4-bit code sets K through the bias currents
of Gm1 and Gm4. The shaper amplifier is a two-stage Miller amplifier closed
by Rf2 and Cf2 and buffered by a flipped-voltage follower (FVF), and a slow
DC servo holds the output at mid-supply. The channel is powered down between
bursts, and a wake-up sequencer brings it up in a fixed 76 clock cycles.

The block diagram shows the signal path and the controls.

.. code-block:: text

              en ───────────────────────────────────────► bias ◄── iref (10 uA), k[3:0]
    clk, en ─► sequencer ── rst, pre, fast ─┐             │ currents, VCM, VCM_CSA, keep-alive
                    └── ready               │             ▼
   transducer ─ inp ─► CSA ──── multiplier (Ceq) ──── R1 ─┬─► Miller amp ─► FVF ─┬─► out (5 pF)
     (BVD)          Cf 10 pF, Rf, reset, hold/isolate      ├──── Rf2 ∥ Cf2 ◄──────┤
                                                           └──── servo ◄──────────┘

While the channel is down, the transducer is held at VCM_CSA through
100 kOhm by an always-on keep-alive divider and is kept off the amplifier
input, so the wake-up does not ring its motional branch. Port 2 of the
multiplier is held at vdd while down to keep the shaper's nodes from floating
on leakage. During the wake-up the CSA is auto-zeroed in reset, its reference
lands on the held transducer's level in two steps, and the transducer joins
the amplifier 15 cycles before the reset is released. A series RC of 2 pF
and 9 kOhm from port 2 to ground keeps the loop from port 2 through node A
stable with the drawn core.

2. Ports
--------

The macro has the following ports.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Port
     - Direction
     - Function
   * - inp
     - analog in
     - Charge input, CSA virtual ground at VCM_CSA
   * - out
     - analog out
     - Band-passed output, rests at vdd/2, drives a 5 pF load, valid while
       ready is high
   * - iref
     - analog in
     - 10 uA reference current sunk by the macro
   * - clk
     - digital in
     - 4 MHz clock
   * - en
     - digital in
     - Enable, asynchronous
   * - k[3:0]
     - digital in
     - Static K code, nominal code 8
   * - ready
     - digital out
     - Output valid
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V

2.1 Timing of en and ready
~~~~~~~~~~~~~~~~~~~~~~~~~~

Cycles are periods of the 4 MHz clock, counted from the second clock edge
that sees en high. The timing is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Item
     - Value
   * - Supply-up time, vdd within its range to the first rise of en
     - at least 8 ms
   * - Minimum off time, fall of en to its next rise
     - at least 200 us
   * - en to ready
     - 76 cycles, 19.35 us at every corner (run bench, sign-off run of
       revision 07d146c)
   * - en low to every control in its down state
     - asynchronous

The supply-up time lets the 2 MOhm keep-alive bring the transducer (220 pF)
within 0.2 mV of VCM_CSA at the high-resistor corner. The minimum off time
assumes that the last echo has decayed, so that the transducer rings by less
than 0.2 mV at the next enable. Dropping en clears every flop of the
sequencer at once.

The sequencer's phases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles
     - Phase
   * - on en
     - Bias starts, CSA in reset with a 90 pF stand-in on inx
   * - 1 to 19
     - Multiplier precharge (pre), the VCM buffer drives the CSA reference
       vref
   * - 4 to 48
     - Servo fast mode
   * - 10 to 19
     - Auto-zero of the CSA, offset sampled from cycle 10 to 18
   * - 19 to 24
     - vref on the keep-alive's driven node
   * - 24 to 36
     - vref on inp
   * - 36
     - Transducer connected, vref floating on its MIM with a 20 MOhm tie
   * - 51
     - Reset released
   * - 76
     - ready asserted

3. Operating conditions
-----------------------

The channel is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 125 C
   * - Reference current iref
     - 10 uA
   * - Clock
     - 4 MHz
   * - Output load
     - 5 pF, connected at all times
   * - Transducer
     - Butterworth-Van Dyke model, C0 = 200 pF, series resonance 200 kHz,
       Qm = 20

The output's 5 pF is part of the buffer's compensation and must stay
connected. With out unloaded, as behind an ADC whose sampling switch has
opened, the FVF's local loop keeps only 23 degrees at slow transistors,
-40 C and 1.98 V, against 66 degrees with the load (buffer_loop with the
load removed, run by hand on revision 07d146c). The revision before the
loop fix of design notes 3.10 oscillated there.

The sign-off corners are listed below. Each corner uses the PDK's models of
the named process with the resistors and capacitors at the named end.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 36

   * - Corner
     - Process
     - vdd
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 125 C
     - low

4. Electrical characteristics
-----------------------------

The results table below is written by ``doc/plots.py`` from the
``values.csv`` and ``table.md`` of a sign-off run, and its title names the
run folder that it read. Min and max are taken over every corner and
mismatch sample that the run judged, and typical is the nominal draw at tt.
The status is the run's own, with rows on the pending list and stretch rows
marked. The source column says what was simulated. Every bench of the channel
simulates the multiplier core as its extracted layout (capacitance only) and
every other block as its schematic with junction areas and estimated wire
loads. The ymult bench simulates the extracted core with the bias block, the
model rows read the Verilog-A channel model, and the sequencer rows read its
RTL and its routed layout.

The table and the plots of this datasheet were generated from the
``signoff run signoff/channel.toml`` of revision 07d146c, run by ``make
check`` in ``.ci/run`` on a clean clone. ``make plots`` regenerates them from
a finished run. The power-up, wake_mismatch and inp_step_mismatch rows are
not measured there, because some of their runs are void (section 4.1).

.. include:: generated/results_table.rst

4.1 Rows not met or not built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows below stand on the pending list with their reasons. Figures are
from the sign-off run of revision 07d146c on the extracted core. A run whose
output still moves at the end of its window is void, and the sign-off gives
its row no value. The pending list also holds the crossings (section 6) and
the bandgap K line of the architecture, which is not in this revision
(Design notes, 2.11).

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Row
     - Status
     - Reason
   * - wake_mismatch
     - fails at slow
     - At slow four of the five mismatch samples still move at the end of
       the window (0.55 to 0.99 mV against 0.5 mV) and read 3.15 to
       5.44 mV, two of them above the 5 mV limit, and the valid sample reads
       2.03 mV. At tt the five samples read 1.87 to 3.11 mV. At fast three
       read 1.43 to 1.80 mV and two are void (2.25 and 2.52 mV). The CSA's
       auto-zero transient winds the servo up through R1, and fast mode ends
       before the release (Design notes, 3.9).
   * - inp_step_mismatch
     - no value
     - Void with wake_mismatch. Every run reads 0.09 to 0.65 mV against
       1 mV.
   * - powerup_first
     - fails at tt and slow
     - 23.9 mV at tt and 124.1 mV at slow against 5 mV. At fast the run is
       void, because the output still moves by 0.33 mV against 0.2 mV at
       the end of the long enable, and reads 3.62 mV. The connection steps
       the transducer after supply-up (Design notes, 1.18).
   * - powerup_reenable
     - fails at slow
     - 27.6 mV at slow against 5 mV, and 4.05 mV at tt. Void at fast
       (3.89 mV), for the reason of powerup_first.
   * - powerup_long_enable
     - fails at slow
     - 56.7 mV at slow against 5 mV, and 4.54 mV at tt. Void at fast
       (4.01 mV), for the reason of powerup_first.
   * - headroom
     - unmet
     - 77.1 mV against 100 mV at slow, set by the shaper amplifier's tail;
       the multiplier's Gm1 pair has 78.3 mV (Design notes, 3.8).
   * - centre_frequency_slow_hot
     - unmet
     - 137.2 to 143.7 kHz against 160 to 240 kHz. f0 follows R C, and K
       follows the bench current.
   * - centre_frequency_fast_cold
     - unmet
     - 258.9 to 275.9 kHz against 160 to 240 kHz, for the same reason.

4.2 Frequency response
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: response.png
   :width: 100%

   Charge gain at code 8 at tt, slow and fast, nominal draw, from the ac
   bench (sign-off run of revision 07d146c, schematic blocks with the
   extracted multiplier core). The notch at 200 kHz is the transducer's
   motional branch.

4.3 Wake-up
~~~~~~~~~~~

.. figure:: wakeup.png
   :width: 100%

   en, ready and the output against its final baseline at tt, nominal draw,
   from the run bench (sign-off run of revision 07d146c, schematic blocks
   with the extracted multiplier core). The output is clipped at 25 mV. The
   band is the 5 mV of the wake_baseline row.

.. figure:: burst.png
   :width: 100%

   Output for the run bench's 0.4 pC burst at 200 kHz (same run).

5. Model and logic
------------------

5.1 Channel model
~~~~~~~~~~~~~~~~~

A Verilog-A model of the channel (``model/channel.va``), compiled with
OpenVAF, holds the CSA's charge gain with its finite gain and bandwidth and
its Rf Cf high-pass, the multiplier as its two gyrators around C1 with the
node-A tank and Gm1's tanh, the shaper with its amplifier's finite
gain-bandwidth and the port-2 shunt, the slow servo, and the buffer's gain
and output limits. At each corner the model bench simulates the blocks on
their own, fits the model's parameters to those runs, and compares the
model's centre with that of the whole channel on transistors from the same
command. The model's figures from the sign-off run of revision 07d146c are
given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Centre on transistors (kHz)
     - 199.4
     - 173.2
     - 216.8
   * - Centre on the model (kHz)
     - 196.8
     - 170.9
     - 213.3
   * - model_centre_frequency, error (at most 5 %)
     - 1.30
     - 1.30
     - 1.61
   * - Peak gain, model against transistors (V/pC)
     - 0.521 / 0.506
     - 0.446 / 0.426
     - 0.639 / 0.622
   * - thd at 0.6 Vpp, model (at most -40 dBc, stretch)
     - -50.3
     - -48.2
     - -54.8

The THD row is the model's figure only. On transistors the channel misses
-40 dBc at 0.6 Vpp at slow: a transient of the enabled channel with a
200 kHz charge sine that gives 0.600 Vpp read -35.0 dBc (1.77 %, mostly
second harmonic, over the last period of 160 us), run by hand on revision
07d146c and not part of the sign-off.

The model's peak gain lies 2.6 to 4.7 % above the transistors'. The model
leaves out the isolation switch in series with the transducer and the
capacitance of the CSA's input pair, and it lumps the multiplier's
compression into Gm1, so the THD figure leaves out Gm3 and Gm4 (Design
notes, 9.4).

5.2 Sequencer
~~~~~~~~~~~~~

The sequencer's testbench compares the RTL with a reference model of the
phase table at every cycle, with en falling in every phase, pulses of en
shorter than a clock, re-enables and a long enable, and a power-up test
fails on any unknown or floating output. The stock OpenROAD flow places and
routes it with sky130_fd_sc_hd (70 cells, of which 18 are flops and one a
latch), and each Liberty corner is timed with the parasitics extracted again
at its RC, with a 5 % derate. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Result
   * - sequencer_bench, failed checks and unknown outputs
     - 0
   * - sequencer_violations, after detailed routing
     - 0
   * - Setup and hold slack, ss, -40 C, 1.60 V, maximum RC (ns)
     - 9.26 and 0.689
   * - Setup and hold slack, ff, 100 C, 1.95 V, minimum RC (ns)
     - 9.79 and 0.216
   * - sequencer_slack, worst of the above (ns)
     - 0.216

The setup figures are those of the 10 ns bound on the clear paths from en.
The worst hold slack is the synchroniser's second stage at the fast corner.

5.3 Planted faults
~~~~~~~~~~~~~~~~~~

Each planted fault is a slip applied to a copy of the project by the
sign-off, which must fail the row or check given below.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Slip
     - Caught by
   * - csa_comp_cap
     - CSA compensation capacitor typed 4.46 um a side in place of 44.6 um
     - csa_phase_margin
   * - shaper_cf2_size
     - Cf2 of the shaper copied from the port-2 shunt line with its size
       parameter
     - model_centre_frequency
   * - seq_sync_stage
     - Clock gate of the sequencer opened by the first synchroniser stage
     - sequencer_bench
   * - layout_gate_via
     - Gate drops of the drawn core without their via to metal 3
     - LVS of cmult_core

6. Crossed conditions
---------------------

The centre follows R C and K, and K follows temperature, so the corner's
transistors and passives with the other end of the temperature range, or with
the lowest supply, move it furthest from the sign-off corners. Six rows of
the sign-off hold the centre and the peak gain there (ac bench, 20 mismatch
samples for the centre). Their figures from the sign-off run of revision
07d146c are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Condition
     - Centre (kHz)
     - Peak gain (V/pC)
     - Status
   * - slow transistors, high R and C, 125 C
     - 137.2 to 143.7
     - 0.472
     - centre unmet
   * - fast transistors, low R and C, -40 C
     - 258.9 to 275.9
     - 0.580
     - centre unmet
   * - fast transistors, low R and C, 1.62 V
     - 212.1 to 222.5
     - 0.603
     - met

``make crossings`` runs each block's shortest bench once, without mismatch, at
slow transistors with low R and C (1.62 V, -40 C) and at fast transistors
with high R and C (1.62 V, 125 C). It was last run on the schematic before
the core was drawn and has not been run with the extracted core (Design
notes, 7.1). Its results are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss, low R and C, -40 C
     - ff, high R and C, 125 C
   * - CSA, shaper and buffer loop margins (deg)
     - 81.6 / 71.5 / 63.2
     - 63.0 / 82.1 / 62.0
   * - CSA gain at 200 kHz
     - 585
     - 337
   * - Node-A tank Q (at most 5)
     - 9.0
     - within the row
   * - multiplier_q (at least 10)
     - within the row
     - 7.7
   * - Headroom (at least 100 mV)
     - -6.7 mV (FVF current source)
     - -124.8 mV (Gm3 cascode MC3)
   * - Centre, peak gain
     - 281 kHz, 0.531 V/pC
     - 135 kHz, 0.476 V/pC

The misses stand on the pending list. The centre at the crossings needs the K
law of the architecture's bandgap line, which is not in this revision (Design
notes, 2.11).

7. Tuning
---------

The K code sets the bias currents of Gm1 and Gm4 through four cascaded mirror
stages, and K grows about as the code current to the power 1.4 because Gm1
and Gm4 sit in moderate inversion. The centre for every code at tt is given
below (tune bench, nominal draw).

.. include:: generated/kcode_table.rst

.. figure:: tuning.png
   :width: 100%

   Centre frequency against K code at tt from the tune bench (sign-off run
   of revision 07d146c, schematic blocks with the extracted multiplier
   core), with the 140, 200 and 280 kHz lines of the tuning rows.

8. Noise and power
------------------

The noise figure is the integrated output noise from 50 kHz to 1 MHz divided
by the peak gain, from ``.noise`` at the enabled operating point with the
transducer attached. The sequencer's outputs are static there, so the figure
is an estimate that leaves out any noise of the clocked parts. The noise and
power figures of the sign-off run of revision 07d146c are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Input-referred noise (fC rms)
     - 5
     - 2.77
     - 2.48
     - 3.22
   * - Power enabled (mW)
     - 2.5
     - 1.82
     -
     -
   * - Current disabled, transistors (uA)
     - 5
     -
     -
     - 3.34
   * - Current disabled with the routed sequencer as kit cells, clock
       running (uA)
     - 5
     -
     -
     - 4.70

The disabled current is the current into vdd. While down, the macro still
sinks the 10 uA reference current from iref into vss, and that current is
not counted in it.

The first disabled-current figure leaves out the sequencer, which runs as
RTL in the run bench. The second is the disabled bench, which simulates the
routed sequencer as the kit's cell subcircuits with the clock running. ``make seq-leakage`` synthesises it with
sky130_fd_sc_hd and reads its leakage from Liberty at the hottest corner
(100 C, 1.95 V). Its share of the disabled current at the fast corner, from
that target and the sign-off run, both of revision 9ce3210, is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Item
     - Current at 125 C
   * - Transistors of the channel (run bench, fast)
     - 2.91 uA
   * - Sequencer leakage, 0.90 uW at 100 C and 1.95 V (0.46 uA), times the
       PDK's off-current slope of 3.2 from 100 C to 125 C
     - 1.5 uA
   * - Sequencer clock power, 0.30 uW
     - 0.15 uA
   * - Total
     - about 4.6 uA

9. Layout
---------

Only the multiplier core is drawn. ``layout/cmult_core.tcl`` places the PDK's
device generators from a table of every device, with its size, fingers and
nets. The Gm1 and Gm4 pairs form one common-centroid array and the Gm2 and
Gm3 pairs another, each with a dummy at both ends, and every row of devices
has a body tap strip below and above it inside one substrate guard ring. C1
(four 2.5 pF MIM units) is placed below the ring. Each row has a channel of
metal-4 tracks, one for each of its nets, and the channels are joined by
metal-3 spines at the side. The tracks of na, nb, p1 and p2 have extra space
from their neighbours to keep coupling down.

.. figure:: cmult_core_layout.png
   :width: 100%

   cmult_core as drawn by ``make layout`` (picture from ``make picture``).

The block is signed off alone by ``signoff/cmult_core.toml``. Its sign-off run
of revision 07d146c gave the results below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Result
   * - DRC, KLayout deck and Magic rules
     - no violation
   * - LVS, Magic and Netgen
     - 97 devices and 10 ports match
   * - Extraction
     - 3,534 fF of wiring capacitance
   * - Area
     - 54,151 um²
   * - multiplier_q (at least 10), extracted core
     - 27.5 / 43.1 / 15.9 (tt / slow / fast), 11.06 at slow and 125 C
   * - Planted gate-via fault
     - caught by LVS

The drawn core is the first cut's, with the Gm3, Gm4 and damping tails of
Design notes 2.15. The bandgap K line changes its sizes, and the core must
be redrawn from the layout script's table when it lands (Design notes,
2.11).

10. Review
----------

The Design review keeps the findings on the plan (sections 1 and 2), on the
wake-up scheme and the revision (sections 3 and 4) and on the drawn core
(section 5), each with its failing case, fix and covering run. The findings
still open are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Findings
     - Open point
   * - RR-1, RR-2, RR-8, RR-10, RR-14, RR-16
     - The K law of the bandgap line (f0 from the MIM alone, unequal time
       constants, port offset kept out of R1) is not in this revision, so
       the centre misses at slow and 125 C and at fast and -40 C.
   * - RR-3, WR-2
     - Auto-zero is built and the nominal draw meets wake_baseline, but the
       five-sample wake-up misses through the servo hand-over.
   * - WR-1, WR-3, WR-4
     - The supply-up and minimum off times are stated, but the first
       wake-up fails at tt and slow, the wake-ups after the minimum off
       time and after a long enable fail at slow, and the power-up run at
       fast is void (section 4.1).
   * - WR-5
     - VCM sits 2 to 13 mV below VCM_CSA. inp_step is still met.
   * - DR-4
     - The shaper amplifier's tail and the multiplier's Gm1 pair have 77 to
       78 mV of the 100 mV headroom at slow.
   * - RR-9, RR-13
     - The unequal time constants are not in this revision. The channel
       model reads -48.2 to -54.8 dBc of THD at 0.6 Vpp, and the
       transistors -35.0 dBc at slow (section 5.1).
