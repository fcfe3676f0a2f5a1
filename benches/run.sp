run  --  wake-up with the sequencer, then a 200 kHz charge burst
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* ----------------------------------------------------------------------------
* Supplies, reference, code
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Iref  0    iref 10u
Vk0   k0   0 0
Vk1   k1   0 0
Vk2   k2   0 0
Vk3   k3   0 {vdd}

* ----------------------------------------------------------------------------
* Enable, clock and test burst
* ----------------------------------------------------------------------------
* en rises at 5 us, the 4 MHz clock has 2 ns edges, and the burst is
* 0.4 pC at 200 kHz from 40 us on.
Ven_src  en_src  0 pwl(0 0 5u 0 5.002u {vdd})
Ren      en_src  en 50
Cen      en      0 20f
Vclk_src clk_src 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n)
Rclk     clk_src clk 50
Cclk     clk     0 20f
Vtest    test    0 sin(0 0.4 200k 40u)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
.model to_bit    adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_level  dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Abits  [clk en] [clk_bit en_bit] to_bit
Aseq   [clk_bit en_bit] [rst_bit pre_bit fast_bit ready_bit] seq_logic
Alevel [rst_bit pre_bit fast_bit ready_bit] [rst_in pre_in fast_in ready] to_level
Cready ready 0 20f

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in vdd 0 receiver

* ----------------------------------------------------------------------------
* Settled copy for the final baseline
* ----------------------------------------------------------------------------
* A second channel, enabled from its operating point with the servo settled
* and no signal, gives the baseline that the woken channel must reach. It
* has its own supply, so it does not enter the power figures.
Vdd_ref   vdd_ref 0 {vdd}
Iref_ref  0 iref_ref 10u
Vtest_ref test_ref 0 0
Vlow      low 0 0
Xref test_ref out_ref iref_ref vdd_ref k0 k1 k2 k3 low low low vdd_ref 0 receiver

.control
tran 5n 80u

let half = v(vdd)[0]/2
meas tran t_enable when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let ready_us = (t_ready - t_enable)*1e6
print ready_us

meas tran idd_off avg i(vdd) from=1u to=4.8u
let off_ua = abs(idd_off)*1e6
print off_ua

meas tran idd_on avg i(vdd) from=30u to=39u
let power_mw = abs(idd_on)*v(vdd)[0]*1e3
print power_mw

let window = (time ge t_ready) * (time le 40u)
let distance = abs(v(out) - v(out_ref))*window
let baseline_mv = vecmax(distance)*1e3
print baseline_mv

meas tran inp_before find v(xrx.inp) at=4.9u
let wake = (time ge t_enable) * (time le t_ready)
let inp_move = abs(v(xrx.inp) - inp_before)*wake
let inp_step_mv = vecmax(inp_move)*1e3
print inp_step_mv

meas tran out_max max v(out) from=70u to=80u
meas tran out_min min v(out) from=70u to=80u
let burst_vpc = (out_max - out_min)/2/0.4
print burst_vpc
.endc
.end
