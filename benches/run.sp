run  --  wake-up with the sequencer, then a 200 kHz charge burst
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

.param qburst = 0.4 $ pC, burst amplitude
.csparam qburst = {qburst}
.csparam vdd_bench = {vdd}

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
* en rises at 5 us, the 4 MHz clock has 2 ns edges, and the burst starts at
* 40 us.
Ven_src  en_src  0 pwl(0 0 5u 0 5.002u {vdd})
Ren      en_src  en 50
Cen      en      0 20f
Vclk_src clk_src 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n)
Rclk     clk_src clk 50
Cclk     clk     0 20f
Vtest    test    0 sin(0 {qburst} 200k 40u)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
.model to_bit    adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_level  dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
Abits  [clk en] [clk_bit en_bit] to_bit
Aseq   [clk_bit en_bit] [rst_bit pre_bit fast_bit azs_bit azp_bit keep_bit
+      touch_bit conn_bit ready_bit] seq_logic
Alevel [rst_bit pre_bit fast_bit azs_bit azp_bit keep_bit touch_bit conn_bit
+      ready_bit] [rst_seq pre_seq fast_in azs_in azp_in keep_in touch_in
+      conn_seq ready] to_level
Cready ready 0 20f

* Settled state for the final baseline. For the operating point after the
* transient these sources lift en and conn to the enabled state, while the
* bridges rest low. They are 0 V in the transient.
Ven_set   en_chan  en       0
Vconn_set conn_in  conn_seq 0

Xrx test out iref en_chan k0 k1 k2 k3 rst_seq pre_seq fast_in azs_in azp_in
+   keep_in touch_in conn_in vdd 0 receiver

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Wake-up and burst
* ----------------------------------------------------------------------------
tran 5n 80u
set wake_plot = $curplot

* ----------------------------------------------------------------------------
* Final baseline and input leakage, same instance
* ----------------------------------------------------------------------------
* The transient comes first because an operating point ahead of it hangs the
* Icarus co-simulation, and alter is used because reset does the same.
alter ven_set   dc = $&vdd_bench
alter vconn_set dc = $&vdd_bench
op
let control_high = min(v(en_chan), v(conn_in))
let control_low  = max(v(rst_seq), max(v(pre_seq), max(v(fast_in), max(v(azs_in), max(v(azp_in), max(v(keep_in), v(touch_in)))))))
if control_high < 0.9*vdd_bench
  echo "Error: settled state not reached, en or conn low"
  let stop_on_bad_state = no_such_vector
end
if control_low > 0.1*vdd_bench
  echo "Error: settled state not reached, a wake-up control high"
  let stop_on_bad_state = no_such_vector
end
let out_final   = v(out)
let inx_leak_na = @r.xrx.xchan.xcsa.xrf.rend1[i]*1e9
set out_final_v = $&out_final
print out_final inx_leak_na
setplot $wake_plot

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
let distance = abs(v(out) - $out_final_v)*window
let baseline_mv = vecmax(distance)*1e3
meas tran out_at_ready find v(out) at=t_ready
let ready_offset_mv = (out_at_ready - $out_final_v)*1e3
print baseline_mv ready_offset_mv

meas tran inp_before find v(xrx.inp) at=4.9u
let wake = (time ge t_enable) * (time le t_ready)
let inp_move = abs(v(xrx.inp) - inp_before)*wake
let inp_step_mv = vecmax(inp_move)*1e3
print inp_step_mv

meas tran out_max max v(out) from=70u to=80u
meas tran out_min min v(out) from=70u to=80u
let burst_vpc = (out_max - out_min)/2/qburst
print burst_vpc
.endc
.end
