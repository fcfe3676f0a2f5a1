# giantcap-ultrasound-frontend

<!-- README.md  --  receive macro datasheet and use -->

A hard receive macro in SKY130 for an industrial ultrasonic flow and level
meter. The charge of a piezo transducer is converted into a band-passed voltage
centred on 200 kHz at 0.5 V/pC. The series capacitor of the CR-RC shaper is a
floating Gm-C capacitance multiplier, Ceq = K C1 with K = gm1 gm4 / (gm2 gm3),
so a 10 pF MIM capacitor stands in for about 40 pF and its value is set by a
4-bit code. The channel is powered down between bursts and a sequencer wakes it
in a fixed time.

## 1 Design

A folded-cascode charge amplifier (CSA) with a follower inside its loop
integrates the input charge on 10 pF. Its output drives the multiplier and
R1 into a two-stage Miller amplifier, which is buffered by a flipped-voltage
follower (FVF) with a native follower device. Rf2 and Cf2 close the shaper loop
from the FVF output, and a slow DC servo holds the output at mid-supply against
the multiplier's port offset current. A bias block derives every current from
the 10 uA bench reference, scales the Gm1 and Gm4 currents by the K code
through four cascaded mirror stages, holds VCM_CSA on an always-on keep-alive
divider, buffers VCM from a divider that is on only while enabled, and powers
the channel down. In reset the CSA is auto-zeroed, its reference lands on the
held transducer's level in two steps and then floats on its MIM, and the
transducer joins 15 cycles before the release. Gm1 senses port 2 of the
multiplier and Gm4 drives it, so port 2 and node A close a loop through R1;
2 pF in series with 9 kOhm from port 2 to ground keeps it stable with the drawn
core (Design notes, 2.12). The multiplier core is drawn (section 7).

```
           en ──────────────────────────────────────► bias ◄── iref (10 uA), k[3:0]
 clk, en ─► sequencer ── rst, pre, fast ─┐             │ currents, VCM, VCM_CSA, keep-alive
                 └── ready               │             ▼
transducer ─ inp ─► CSA ──── multiplier (Ceq) ──── R1 ─┬─► Miller amp ─► FVF ─┬─► out (5 pF)
  (BVD)          Cf 10 pF, Rf, reset, hold/isolate      ├──── Rf2 ∥ Cf2 ◄──────┤
                                                        └──── servo ◄──────────┘
```

While the channel is down and through the reset time, the transducer is held
at VCM_CSA through 100 kOhm and kept off the amplifier input, so
the amplifier wakes without disturbing the transducer's motional branch.
Port 2 of the multiplier is held at vdd by a switch while the channel is
down, so that the shaper's nodes do not float on leakage above vdd
(Design notes, 2.14).

## 2 Ports

The macro has the following ports. Supplies are 1.62 V to 1.98 V, -40 C to
125 C.

| port | direction | function |
|---|---|---|
| inp | analog in | charge input, CSA virtual ground at VCM_CSA |
| out | analog out | band-passed output, rests at vdd/2, 5 pF load that must stay connected, valid while ready is high |
| iref | analog in | 10 uA reference current sunk by the macro |
| clk | digital in | 4 MHz clock |
| en | digital in | enable, asynchronous |
| k[3:0] | digital in | static K code, nominal code 8 |
| ready | digital out | output valid |
| vdd, vss | supply | |

The output's 5 pF is part of the buffer's compensation. With out unloaded,
as behind an ADC whose sampling switch has opened, the FVF's local loop
keeps only 23 degrees at slow transistors, -40 C and 1.98 V (buffer_loop
with the load removed, run by hand on revision 07d146c), against 66
degrees with the load at the same condition. The revision before the loop
fix of design notes 3.10 oscillated there.

The timing of en and ready is given below. Cycles are periods of the 4 MHz
clock, counted from the second clock edge that sees en high.

| item | value |
|---|---|
| supply-up time, vdd within its range to the first rise of en | at least 8 ms |
| minimum off time, fall of en to its next rise | at least 200 us |
| en to ready | 76 cycles, 19.3 to 19.5 us (run and power-up benches) |
| en low to every control in its down state | asynchronous |

The supply-up time lets the 2 MOhm keep-alive bring the transducer (220 pF)
within 0.2 mV of VCM_CSA at the high-resistor corner. The minimum off time
assumes the last echo has decayed, so that the transducer rings by less than
0.2 mV at the next enable.

The sequencer's phases are listed below.

| cycles | phase |
|---|---|
| on en | bias starts, CSA in reset with the 90 pF stand-in on inx |
| 1 to 19 | multiplier precharge (pre), VCM buffer drives the CSA reference vref |
| 4 to 48 | servo fast mode |
| 10 to 19 | auto-zero of the CSA, offset sampled from cycle 10 to 18 |
| 19 to 24 | vref on the keep-alive's driven node |
| 24 to 36 | vref on inp |
| 36 | transducer connected, vref floating on its MIM with a 20 MOhm tie |
| 51 | reset released |
| 76 | ready |

## 3 Results

The table gives every row of the specification, with its limit and the worst
figure over the sign-off corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
res and cap high) and fast (ff, 1.98 V, 125 C, res and cap low). Every figure
comes from the `signoff run signoff/channel.toml` of revision 07d146c
(`make check` in `.ci/run` on a clean clone), which simulates the multiplier
core as its extracted layout (capacitance only, section 7) and every other
block as its schematic, with junction areas and estimated wire loads. Rows
that are not met are listed in `signoff/pending` with their reasons, and a
case that fails is written as failing. The datasheet's results table and
plots come from the same run, and its other tables name their run.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| function_tt | 0.375 to 0.625 V/pC | 0.478 |  |  | run | met, 23.6 % under the maximum |
| function | 0.375 to 0.625 V/pC | 0.478 | 0.382 | 0.580 | run | met, 1.8 % above the minimum |
| centre_frequency | 160 to 240 kHz | 193.7 to 204.1 | 167.3 to 177.9 | 210.5 to 221.5 | ac | met, 4.6 % above the minimum |
| tuning_low | ≤ 140 kHz | 118.7 |  |  | tune | met, 15.2 % under the maximum |
| tuning_high | ≥ 280 kHz | 370.4 |  |  | tune | met, 32.3 % above the minimum |
| tuning_best | ≤ 5 % | 0.302 | 2.00 | 0.883 | tune | met, 60.0 % under the maximum |
| multiplier_q | ≥ 10 | 27.50 | 43.08 | 15.93 | ymult | met, 59.3 % above the minimum |
| peak_gain | 0.375 to 0.625 V/pC | 0.506 | 0.426 | 0.622 | ac | met, 0.4 % under the maximum |
| noise | ≤ 5 fC | 2.77 | 2.48 | 3.22 | noise | met, 35.5 % under the maximum |
| wake_ready | ≤ 20 us | 19.35 | 19.35 | 19.35 | run | met, 3.2 % under the maximum |
| wake_baseline | ≤ 5 mV | 1.75 | 2.50 | 1.79 | run | met, 50.0 % under the maximum |
| power_enabled | ≤ 2.5 mW | 1.82 |  |  | run | met, 27.1 % under the maximum |
| current_disabled | ≤ 5 uA |  |  | 3.34 | run | met, 33.3 % under the maximum |
| csa_phase_margin | ≥ 50 deg | 61.32 | 86.43 | 55.91 | csa_loop | met, 11.8 % above the minimum |
| shaper_phase_margin | ≥ 50 deg | 97.83 | 110.9 | 85.46 | shaper_loop | met, 70.9 % above the minimum |
| buffer_phase_margin | ≥ 50 deg | 71.47 | 70.34 | 62.93 | buffer_loop | met, 25.9 % above the minimum |
| model_centre_frequency | ≤ 5 % | 1.30 | 1.30 | 1.61 | model | met, 67.8 % under the maximum |
| sequencer_bench | ≤ 0 | 0 |  |  | seq_bench | met |
| sequencer_violations | ≤ 0 | 0 |  |  | seq_flow | met |
| sequencer_slack | ≥ 0 ns | 0.204 |  |  | seq_flow | met |
| thd | ≤ -40 dBc | -50.27 | -48.20 | -54.81 | model | stretch, met on the model only; on transistors -35.0 dBc at slow (below) |
| multiplier_q_band | ≥ 20 | 97.83 | 139.8 | 60.78 | ymult | stretch, met, 3.0 times the limit |
| headroom | ≥ 100 mV |  | 77.11 |  | headroom | pending |
| port_loop_margin | ≥ 30 deg | 60.14 | 60.00 | 58.76 | port_loop | met, 95.9 % above the minimum |
| port_loop_margin_fast_cold | ≥ 30 deg |  |  | 57.81 (-40 C) | port_loop | met, 92.7 % above the minimum |
| csa_gain_200k | ≥ 250 | 478.7 | 463.6 | 459.1 | csa_loop | met, 83.6 % above the minimum |
| output_rest | ≤ 20 mV | 2.93 to 12.13 | 7.06 to 16.67 | 0.720 to 8.25 | ac | met, 16.7 % under the maximum |
| inp_step | ≤ 1 mV | 0.110 | 0.256 | 0.595 | run | met, 40.5 % under the maximum |
| wake_mismatch | ≤ 5 mV | 1.87 to 3.11 | fails: 2.03 in the one valid run, and the four void runs read 3.15 to 5.44 | 1.43 to 1.80, and the two void runs read 2.25 and 2.52 | run | pending |
| inp_step_mismatch | ≤ 1 mV | 0.0905 to 0.148 | 0.231 in the one valid run (0.191 to 0.318 in the void runs) | 0.510 to 0.649 (0.515 and 0.519 in the void runs) | run | pending |
| powerup_first | ≤ 5 mV | 23.9, fails | 124.1, fails | void: read 3.62 with the output still moving | powerup | pending |
| powerup_reenable | ≤ 5 mV | 4.05 | 27.6, fails | void: read 3.89 with the output still moving | powerup | pending |
| powerup_long_enable | ≤ 5 mV | 4.54 | 56.7, fails | void: read 4.01 with the output still moving | powerup | pending |
| miller_swing | ≥ 200 mV | 655.7 | 576.6 | 910.8 | miller_swing | met, 2.9 times the limit |
| multiplier_tank | ≤ 5 | 3.12 | 3.93 | 2.60 | ymult | met, 21.4 % under the maximum |
| wake_baseline_code_ends | ≤ 5 mV | 0.884 to 2.67 |  |  | run | met, 46.6 % under the maximum |
| current_disabled_total | ≤ 5 uA |  |  | 4.70 | disabled | met, 5.9 % under the maximum |
| servo_offset_step | ≤ 0.3 mV | 0.0155 to 0.160 | 0.00183 to 0.120 | 0.000954 to 0.0648 | servo_offset | met, 46.7 % under the maximum |
| servo_margin_fast | ≥ 50 deg | 90.04 | 91.87 | 87.62 | servo_loop | met, 75.2 % above the minimum |
| servo_margin_slow | ≥ 50 deg | 89.40 | 89.61 | 89.07 | servo_loop | met, 78.1 % above the minimum |
| centre_frequency_slow_hot | 160 to 240 kHz |  | 137.2 to 143.7 (125 C) |  | ac | pending |
| peak_gain_slow_hot | 0.375 to 0.625 V/pC |  | 0.472 (125 C) |  | ac | met, 24.4 % under the maximum |
| centre_frequency_fast_cold | 160 to 240 kHz |  |  | 258.9 to 275.9 (-40 C) | ac | pending |
| peak_gain_fast_cold | 0.375 to 0.625 V/pC |  |  | 0.580 (-40 C) | ac | met, 7.2 % under the maximum |
| centre_frequency_fast_low_supply | 160 to 240 kHz |  |  | 212.1 to 222.5 (1.62 V) | ac | met, 7.3 % under the maximum |
| peak_gain_fast_low_supply | 0.375 to 0.625 V/pC |  |  | 0.603 (1.62 V) | ac | met, 3.5 % under the maximum |
| buffer_phase_margin_fast_low_supply | ≥ 50 deg |  |  | 60.70 (1.62 V) | buffer_loop | met, 21.4 % above the minimum |
| shaper_phase_margin_fast_low_supply | ≥ 50 deg |  |  | 84.33 (1.62 V) | shaper_loop | met, 68.7 % above the minimum |
| multiplier_q_slow_hot | ≥ 10 |  | 11.05 (125 C) |  | ymult | met, 10.5 % above the minimum |

The rows from headroom on are the project's own, taken from the design
review (Design review). The centre-frequency and output rest rows run
20 fixed-seed mismatch samples at each corner, and wake_mismatch and
inp_step_mismatch five. Six rows hold the centre and the peak gain at the
crossed conditions: the corner's transistors, R and C with the other end of
the temperature range, or with the lowest supply. The buffer and shaper loop
margins are read with each loop broken inside the enabled channel (Design
notes, 6.14), and also at fast with 1.62 V, and the multiplier's quality
also at slow with 125 C. The code-end row runs
the wake-up at codes 0 and 15 at tt, and the servo rows hold the servo's
offset step between its modes over 20 samples and its loop margin in each
mode. A run-bench or power-up run whose output still moves at the end of its
window is void, and the sign-off counts such a row as not measured (no
value). The table gives what the void runs read, but they are not met.
The noise figure is the integrated output noise from 50 kHz to 1 MHz divided
by the peak gain, from `.noise`.

The wake-up figures carry the simulator's own error, measured at tt by
running the sign-off's processed deck of revision 0ac5763 again at 1 ns
steps (Design notes, 6.11 and 6.12), and not measured again since. The run
bench holds its steps to 2 ns and stops the clock 5.5 us after ready.
Against 1 ns its baseline_mv reads 0.06 mV high (1.682 against 1.619 mV), its burst gain 0.2 % low, its drift figure
0.14 mV low (0.029 against 0.172 mV), and the output deviates by up to
0.59 mV from the 1 ns run in the window, right after the clock stops. So
wake_baseline, wake_baseline_code_ends and wake_mismatch are about 0.1 mV
uncertain, and a run whose drift lies within about 0.15 mV of the bench's
0.5 mV limit can fall either way. The earlier 5 ns steps read the baseline
0.74 mV high. The power-up figures are not yet above their error: a
variant with about 1.7 ns steps through each wake-up read the second
wake-up 2.3 mV lower at tt (6.12).

The disabled current with the sequencer is judged by current_disabled_total:
the disabled bench simulates the routed sequencer from `make seq-spice` as
the kit's sky130_fd_sc_hd cell subcircuits, with the receiver down and the
clock running, at fast (1.98 V, 125 C). The sequencer's clock tree runs
while the channel is down, and it is built from clkbuf_2 cells (Design
notes, 8.5). The kit's Liberty files give the same cells about 2.5 uA more
leakage than their SPICE models at 125 C, so the figure stands on the SPICE
cells. `make seq-leakage` (outside CI) still gives the Liberty estimate
without a clock tree. Both disabled-current rows count the current into
vdd. While down, the macro still sinks the 10 uA reference current from
iref into vss, and that current is not counted.

The model rows read the Verilog-A channel model (`model/channel.va`), which
`make model` compiles with OpenVAF. At each corner the model bench
simulates the blocks on their own: the kit's passives, the CSA's forward gain
with the shaper input as its load, the multiplier's two-port, the shaper
amplifier with the buffer and the servo, and the output swing. It fits the
model's parameters to those runs, simulates the whole channel on transistors
as the ac bench does, and compares the two centres. THD is read on the model
from 64 periods at 200 kHz with 0.6 Vpp at the output, after 400 us of
settling, and the thd row is the model's figure only. On transistors the
channel misses -40 dBc at 0.6 Vpp at slow: a transient of the enabled
channel with a 200 kHz charge sine that gives 0.600 Vpp read -35.0 dBc
(1.77 %, mostly second harmonic, over the last period of 160 us; run by
hand on revision 07d146c, not a CI bench). Its cause has not been run down.
The model's peak gain lies 2.6 to 4.7 % above the transistors'. It
leaves out the isolation switch in series with the transducer and the
capacitance of the CSA's input pair.

The sequencer rows read its self-checking testbench in Icarus, which compares
the RTL with a reference model of the phase table at every cycle, with en
falling in every phase, pulses of en shorter than a clock, re-enables and a
long enable, and a power-up test that fails on any unknown or floating
output. `make seq-flow` takes the sequencer through the stock OpenROAD flow
with sky130_fd_sc_hd and times the routed block at ss, -40 C and 1.60 V with
the kit's maximum RC and at ff, 100 C and 1.95 V with its minimum RC, with a
5 % derate. The worst slack is the hold of the synchroniser's second stage at
the fast corner.

Four faults are planted in copies of the project by `signoff run`, and each
must fail the row or check given below.

| fault | slip | caught by |
|---|---|---|
| csa_comp_cap | CSA compensation capacitor typed 4.46 um a side in place of 44.6 um | csa_phase_margin |
| shaper_cf2_size | Cf2 of the shaper copied from the port-2 shunt line with its size parameter | model_centre_frequency |
| seq_sync_stage | clock gate of the sequencer opened by the first synchroniser stage | sequencer_bench |
| layout_gate_via | gate drops of the drawn core without their via to metal 3 | LVS of cmult_core |

## 4 Sign-off

`signoff` is the project's sign-off tool and is needed to judge the channel.
It is installed on the build machines and is not part of this repository
(`signoff help` describes it). Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

## 5 Use

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make` | builds the sequencer and runs every bench of the channel at the typical corner, printing its figures |
| `make check` | builds everything, runs the pytest tests and runs `signoff run` on each configuration in `signoff/` |

These targets serve the parts of the check one at a time:

| command | what it does |
|---|---|
| `make model` | compiles the channel model with OpenVAF |
| `make seq-bench` | runs the sequencer's testbench and power-up test in Icarus |
| `make seq-flow` | takes the sequencer through the stock OpenROAD flow and times it |
| `make seq-spice` | writes the routed sequencer as the kit's cell subcircuits for the disabled-current bench |
| `make plots` | redraws the datasheet's plots and tables from a finished `signoff run signoff/channel.toml` |

`make layout` draws the multiplier core into `build/layout/`, and
`make picture` redraws `doc/cmult_core_layout.png` from it (with KLayout's
Python module, `$PYTHON_EXE`).

`.ci/run` installs what the checks use and calls `make check`. On a clean
clone of revision 07d146c with an empty HOME it took 31 min 33 s on eight
cores and 223.7 CPU minutes (user and system time). Revision 0ac5763 had
taken 127.6 CPU minutes on the machine of its run, but on the machine of
this run the run bench's processed deck at tt took 466 CPU s with the
circuit of 0ac5763 and 420 s with that of 07d146c (two decks side by side),
so most of the rise is the machine's. By their run times the run bench's
20 runs take about 150 of the 224 CPU minutes here, so a two-core machine
of this speed would need close to 115 minutes, near CI's 120 (Design notes,
6.13). The machine must provide ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Yosys, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under
`PDK_ROOT` and `signoff`. The datasheet tables and plots need matplotlib.

## 6 Files

| path | contents |
|---|---|
| layout/ | the Magic script that draws cmult_core, and the script that plots it |
| spice/ | one hand-written subcircuit a block: csa, cmult_core, shaper_amp, fvf, servo, bias, ctrl_drv, and the parents shaper and channel |
| rtl/wake_sequencer.sv | the wake-up sequencer |
| model/channel.va | the Verilog-A channel model |
| benches/ | ngspice decks: powerup, ac, tune, noise, run, disabled, headroom, ymult, csa_loop, shaper_loop, buffer_loop, miller_swing, port_loop, servo_offset, servo_loop, the transducer model, the enabled channel's controls, the channel parents with the shaper loop's test break, the crossed corners for `make crossings`, and the script that judges the headroom run |
| benches/model/ | the block decks and the model deck of the model bench |
| benches/seq/ | the sequencer's testbench, its reference model and its power-up test |
| flow/ | the sequencer's stock-flow configuration, constraints and timing script, the script that writes the routed sequencer as kit-cell SPICE, and its synthesis and leakage at 125 C for `make seq-leakage` |
| python/twoport.py | two-port Y extraction of the multiplier from .ac data |
| python/model_bench.py, python/model_params.py | the model bench and its parameter extraction |
| python/flow_figures.py | violations and worst slack from the flow's reports |
| tests/ | pytest tests of the two-port extraction, the model's parameter extraction, the flow's figures, the datasheet tables, the headroom device search and the loop benches' channel copy, their inputs, and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots and the script that draws them, design notes and the design review table |

## 7 Layout

Only the multiplier core is drawn. `layout/cmult_core.tcl` places the kit's
device generators from a table of every device, with its size, fingers and
nets, so a change of sizes is a change of that table. The Gm1 and Gm4 pairs
form one common-centroid array and the Gm2 and Gm3 pairs another, each with a
dummy at both ends, and every row of devices has a body tap strip below and
above it inside one substrate guard ring. C1 (four 2.5 pF MIM units) is
placed below the ring. Each row has a channel of metal-4 tracks, one for each
of its nets, and the channels are joined by metal-3 spines at the side. The
tracks of na, nb, p1 and p2 are given extra space from their neighbours to
keep coupling down. The picture is drawn by `make picture` from the built GDS.

![cmult_core layout](doc/cmult_core_layout.png)

Every bench of `signoff/channel.toml` simulates the extracted core, with
capacitance only, in place of the schematic; the core's schematic carries no
estimated wire loads any more. `signoff/cmult_core.toml` signs off the drawn
block alone, and its `signoff run` on revision 07d146c gave the
following results.

| check | result |
|---|---|
| DRC, KLayout deck and Magic rules | no violation |
| LVS, Magic and Netgen | 97 devices and 10 ports match |
| extraction | 3,534 fF of wiring capacitance |
| area | 54,151 um² |
| multiplier_q (≥ 10), ymult on the extracted core | 27.5 / 43.1 / 15.9 (tt / slow / fast) |
| planted fault `tests/faults/layout_gate_via.patch` (gate drops without their via to metal 3) | caught by LVS |

The multiplier's figures from the ymult bench, without mismatch, are given
below for the extracted core and for the schematic without wire loads
(`signoff sim signoff/channel.toml ymult --corner C --samples 0` on
revision 07d146c, with `--schematic` for the second). The last column is slow transistors with
high R and C at 1.62 V and 125 C, the row multiplier_q_slow_hot.

| figure | tt | slow | fast | slow, 125 C |
|---|---|---|---|---|
| multiplier_q, extracted | 27.5 | 43.1 | 15.9 | 11.06 |
| multiplier_q, schematic | 21.8 | 31.0 | 14.1 | |
| Ceq, extracted | 43.2 pF | 43.9 pF | 46.5 pF | 53.8 pF |
| Ceq, schematic | 41.4 pF | 42.7 pF | 43.8 pF | |
| node-A tank Q, extracted (≤ 5) | 3.12 | 3.93 | 2.60 | 2.53 |
| node-A tank Q, schematic | 4.16 | 6.16 | 3.00 | |

The extracted core is not yet the final one: architecture section 4 (the
bandgap K) changes its sizes, and that line is not in this revision
(Design notes, 2.11).

