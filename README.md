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
through four cascaded mirror stages, buffers VCM from an always-on keep-alive
divider and powers the channel down.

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

The sequencer asserts rst and pre for 24 cycles after the second clock edge
that sees en, holds fast for 16 more cycles, and asserts ready on the 66th
edge (16.35 us after en in the run bench).

## 3 Results

The table gives every row of the specification, with its limit and the worst
figure over the sign-off corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
res and cap high) and fast (ff, 1.98 V, 125 C, res and cap low). Every figure
comes from the schematic, with junction areas and estimated wire loads, in the
`signoff run signoff/channel.toml` of this revision (`make check`). Rows that
are not met are listed in `signoff/pending` with their reasons.

| row | limit | tt | slow | fast | bench | status |
|---|---|---|---|---|---|---|
| function_tt | 0.375 to 0.625 V/pC | 0.465 | | | run | met |
| function | 0.375 to 0.625 V/pC | 0.465 | 0.376 | 0.606 | run | met |
| centre_frequency | 160 to 240 kHz | 191 to 205 | 162 to 176 | 215 to 226 | ac | met |
| tuning_low | ≤ 140 kHz | 116 | | | tune | met |
| tuning_high | ≥ 280 kHz | 394 | | | tune | met |
| tuning_best | ≤ 5 % | 0.449 | 2.61 | 2.76 | tune | met |
| multiplier_q | ≥ 10  | 19.6 | 26.8 | 12.7 | ymult | met |
| peak_gain | 0.375 to 0.625 V/pC | 0.503 | 0.429 | 0.616 | ac | met |
| noise | ≤ 5 fC | 1.82 | 1.69 | 2.01 | noise | met |
| wake_ready | ≤ 20 us | 16.4 | 16.4 | 16.4 | run | met |
| wake_baseline | ≤ 5 mV | 42.1 | 93 | 160 | run | pending |
| power_enabled | ≤ 2.5 mW | 1.8 | | | run | met |
| current_disabled | ≤ 5 uA | | | 2.28 | run | met |
| csa_phase_margin | ≥ 50 deg | 58.1 | 80.5 | 53.5 | csa_loop | met |
| shaper_phase_margin | ≥ 50 deg | 79.4 | 96 | 60.7 | shaper_loop | met |
| buffer_phase_margin | ≥ 50 deg | 60 | 56.8 | 60.2 | buffer_loop | met |
| model_centre_frequency | ≤ 5 % | not built | not built | not built | model | pending |
| sequencer_bench | ≤ 0  | not built | | | seq_bench | pending |
| sequencer_violations | ≤ 0  | not built | | | seq_flow | pending |
| sequencer_slack | ≥ 0 ns | not built | | | seq_flow | pending |
| thd | ≤ -40 dBc | not built | not built | not built | model | stretch, not measured |
| multiplier_q_band | ≥ 20  | 60.1 | 78.4 | 40.4 | ymult | stretch, met |
| headroom | ≥ 100 mV | | -6.72 | | headroom | pending |
| csa_gain_200k | ≥ 250  | 483 | 467 | 463 | csa_loop | met |
| output_rest | ≤ 20 mV | 0.413 to 6.17 | 1 to 8.53 | 0.0469 to 4.27 | ac | met |
| inp_step | ≤ 1 mV | 3.15 | 6.97 | 18.6 | run | pending |
| miller_swing | ≥ 200 mV | 684 | 589 | 959 | shaper_loop | met |
| multiplier_tank | ≤ 5  | 4.24 | 5.97 | 3.07 | ymult | pending |

The last six rows are the project's own, taken from the design review
(`doc/design_review.rst`). The centre-frequency row and the output rest row run
20 fixed-seed mismatch
samples at each corner. The noise figure is the integrated output noise from
50 kHz to 1 MHz divided by the peak gain, from `.noise`.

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

`.ci/run` installs what the checks use and calls `make check`. The machine must
provide ngspice 45 with d_cosim, Icarus Verilog, the sky130A PDK under
`PDK_ROOT` and `signoff`.

## 6 Files

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit a block: csa, cmult_core, shaper_amp, fvf, servo, bias, ctrl_drv, and the parents shaper and channel |
| rtl/wake_sequencer.sv | the wake-up sequencer |
| benches/ | ngspice decks: ac, tune, noise, run, headroom, ymult, csa_loop, shaper_loop, buffer_loop, and the transducer model |
| python/twoport.py | two-port Y extraction of the multiplier from .ac data |
| tests/ | pytest tests of the extraction, their inputs, and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
