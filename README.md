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
| out | analog out | band-passed output, rests at vdd/2, 5 pF load, valid while ready is high |
| iref | analog in | 10 uA reference current sunk by the macro |
| clk | digital in | 4 MHz clock |
| en | digital in | enable, asynchronous |
| k[3:0] | digital in | static K code, nominal code 8 |
| ready | digital out | output valid |
| vdd, vss | supply | |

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
comes from the `signoff run signoff/channel.toml` of revision 0ac5763
(`make check` in `.ci/run` on a clean clone), which simulates the multiplier core as its extracted layout
(capacitance only, section 7) and every other block as its schematic, with
junction areas and estimated wire loads. Rows that are not met are listed in
`signoff/pending` with their reasons. The datasheet's figures are still those
of revision 9ce3210.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| function_tt | 0.375 to 0.625 V/pC | 0.479 | | | run | met, 23.4 % under the maximum |
| function | 0.375 to 0.625 V/pC | 0.479 | 0.387 | 0.584 | run | met, 3.3 % above the minimum |
| centre_frequency | 160 to 240 kHz | 190.4 to 207.2 | 163.4 to 179.9 | 211.9 to 227.6 | ac | met, 2.1 % above the minimum |
| tuning_low | ≤ 140 kHz | 118.2 | | | tune | met, 15.6 % under the maximum |
| tuning_high | ≥ 280 kHz | 376.2 | | | tune | met, 34.3 % above the minimum |
| tuning_best | ≤ 5 % | 0.139 | 2.09 | 2.71 | tune | met, 45.9 % under the maximum |
| multiplier_q | ≥ 10  | 25.20 | 38.19 | 14.59 | ymult | met, 45.9 % above the minimum |
| peak_gain | 0.375 to 0.625 V/pC | 0.508 | 0.426 | 0.627 | ac | pending |
| noise | ≤ 5 fC | 2.78 | 2.48 | 3.26 | noise | met, 34.8 % under the maximum |
| wake_ready | ≤ 20 us | 19.35 | 19.35 | 19.35 | run | met, 3.2 % under the maximum |
| wake_baseline | ≤ 5 mV | 1.68 | 2.84 | 2.09 | run | met, 43.2 % under the maximum |
| power_enabled | ≤ 2.5 mW | 1.81 | | | run | met, 27.4 % under the maximum |
| current_disabled | ≤ 5 uA | | | 3.21 | run | met, 35.9 % under the maximum |
| csa_phase_margin | ≥ 50 deg | 61.35 | 86.45 | 55.91 | csa_loop | met, 11.8 % above the minimum |
| shaper_phase_margin | ≥ 50 deg | 77.85 | 97.57 | 54.41 | shaper_loop | met, 8.8 % above the minimum |
| buffer_phase_margin | ≥ 50 deg | 59.36 | 55.09 | 54.67 | buffer_loop | met, 9.3 % above the minimum |
| model_centre_frequency | ≤ 5 % | 1.27 | 1.22 | 1.58 | model | met, 68.5 % under the maximum |
| sequencer_bench | ≤ 0  | 0 | | | seq_bench | met |
| sequencer_violations | ≤ 0  | 0 | | | seq_flow | met |
| sequencer_slack | ≥ 0 ns | 0.204 | | | seq_flow | met |
| thd | ≤ -40 dBc | -50.62 | -48.41 | -55.20 | model | stretch, met, 21.0 % under the maximum |
| multiplier_q_band | ≥ 20  | 91.22 | 127.3 | 56.81 | ymult | stretch, met, 2.8 times the limit |
| headroom | ≥ 100 mV | | 77.11 | | headroom | pending |
| port_loop_margin | ≥ 30 deg | 61.35 | 61.49 | 60.62 | port_loop | met, 2.0 times the limit |
| port_loop_margin_fast_cold | ≥ 30 deg | | | 58.77 (-40 C) | port_loop | met, 95.9 % above the minimum |
| csa_gain_200k | ≥ 250  | 478.7 | 463.7 | 459.0 | csa_loop | met, 83.6 % above the minimum |
| output_rest | ≤ 20 mV | 4.51 to 14.59 | 8.51 to 19.03 | 1.02 to 10.73 | ac | met, 4.8 % under the maximum |
| inp_step | ≤ 1 mV | 0.11 | 0.256 | 0.595 | run | met, 40.5 % under the maximum |
| wake_mismatch | ≤ 5 mV | 1.61 to 3.41 (1 of 5 void) | 2.54 (4 of 5 void) | 2.08 (4 of 5 void) | run | pending |
| inp_step_mismatch | ≤ 1 mV | 0.105 to 0.174 (1 of 5 void) | 0.253 (4 of 5 void) | 0.563 (4 of 5 void) | run | pending |
| powerup_first | ≤ 5 mV | 26.92 | void | void | powerup | pending |
| powerup_reenable | ≤ 5 mV | 4.42 | void | void | powerup | pending |
| powerup_long_enable | ≤ 5 mV | 3.66 | void | void | powerup | pending |
| miller_swing | ≥ 200 mV | 655.8 | 576.6 | 910.8 | shaper_loop | met, 2.9 times the limit |
| multiplier_tank | ≤ 5  | 3.15 | 3.91 | 2.63 | ymult | met, 21.8 % under the maximum |
| wake_baseline_code_ends | ≤ 5 mV | 0.795 to 3.67 | | | run | met, 26.5 % under the maximum |
| current_disabled_total | ≤ 5 uA | | | 4.65 | disabled | met, 6.9 % under the maximum |
| servo_offset_step | ≤ 0.3 mV | 0.0019 to 0.146 | 0.0014 to 0.0643 | 0.000499 to 0.0375 | servo_offset | met, 51.4 % under the maximum |
| servo_margin_fast | ≥ 50 deg | 92.22 | 93.59 | 90.71 | servo_loop | met, 81.4 % above the minimum |
| servo_margin_slow | ≥ 50 deg | 89.34 | 89.55 | 89.00 | servo_loop | met, 78.0 % above the minimum |
| centre_frequency_slow_hot | 160 to 240 kHz | | 136.1 to 145.8 (125 C) | | ac | pending |
| peak_gain_slow_hot | 0.375 to 0.625 V/pC | | 0.475 (125 C) | | ac | met, 24.0 % under the maximum |
| centre_frequency_fast_cold | 160 to 240 kHz | | | 254.2 to 280.7 (-40 C) | ac | pending |
| peak_gain_fast_cold | 0.375 to 0.625 V/pC | | | 0.58 (-40 C) | ac | met, 7.1 % under the maximum |
| centre_frequency_fast_low_supply | 160 to 240 kHz | | | 214.2 to 229.9 (1.62 V) | ac | met, 4.2 % under the maximum |
| peak_gain_fast_low_supply | 0.375 to 0.625 V/pC | | | 0.608 (1.62 V) | ac | met, 2.7 % under the maximum |

The rows from headroom on are the project's own, taken from the design
review (Design review). The centre-frequency and output rest rows run
20 fixed-seed mismatch samples at each corner, and wake_mismatch and
inp_step_mismatch five. The last six rows hold the centre and the peak gain at
the crossed conditions: the corner's transistors, R and C with the other end
of the temperature range, or with the lowest supply. The code-end row runs
the wake-up at codes 0 and 15 at tt, and the servo rows hold the servo's
offset step between its modes over 20 samples and its loop margin in each
mode. A run-bench or power-up run whose output still moves at the end of its
window is void, and the sign-off counts such a row as not measured (no
value).
The noise figure is the integrated output noise from 50 kHz to 1 MHz divided
by the peak gain, from `.noise`.

The wake-up figures carry the simulator's own error, measured at tt by
running the sign-off's processed deck again at 1 ns steps (Design notes,
6.11 and 6.12). The run bench holds its steps to 2 ns and stops the clock
5.5 us after ready. Against 1 ns its baseline_mv reads 0.06 mV high
(1.682 against 1.619 mV), its burst gain 0.2 % low, its drift figure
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
without a clock tree.

The model rows read the Verilog-A channel model (`model/channel.va`), which
`make model` compiles with OpenVAF. At each corner the model bench
simulates the blocks on their own: the kit's passives, the CSA's forward gain
with the shaper input as its load, the multiplier's two-port, the shaper
amplifier with the buffer and the servo, and the output swing. It fits the
model's parameters to those runs, simulates the whole channel on transistors
as the ac bench does, and compares the two centres. THD is read on the model
from 64 periods at 200 kHz with 0.6 Vpp at the output, after 400 us of
settling. The model's peak gain lies 2.6 to 4.6 % above the transistors'. It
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
clone of revision 0ac5763 with an empty HOME it took 22 min 19 s on eight
cores and 127.6 CPU minutes (user and system time), and 144.3 CPU minutes
for revision 67eece9, against 220 CPU minutes for revision 9ce3210, so a
two-core machine needs about 65 to 75 minutes. The run
bench's 20 runs take about 99 of them (Design notes, 6.13). The machine must
provide ngspice 45 with d_cosim, Icarus Verilog, OpenVAF, Yosys, OpenROAD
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
block alone, and its `signoff run` of this revision's sizes gave the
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
(`signoff sim signoff/channel.toml ymult --corner C --samples 0`, with
`--schematic` for the second). The last column is slow transistors with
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

