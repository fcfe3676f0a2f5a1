run  --  wake-up with the sequencer, then a 200 kHz charge burst
* ============================================================================
* run.sp  --  wake-up, settled baseline and charge burst
* ============================================================================
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

.param qburst = 0.4 $ pC, burst amplitude
.csparam qburst = {qburst}

* ----------------------------------------------------------------------------
* Supplies, reference, code
* ----------------------------------------------------------------------------
* The nominal code is 8. Rows at the ends of the range set code.
.param code = 8
Vdd   vdd  0 {vdd}
Iref  0    iref 10u
Vk0   k0   0 {vdd*(code%2)}
Vk1   k1   0 {vdd*(floor(code/2)%2)}
Vk2   k2   0 {vdd*(floor(code/4)%2)}
Vk3   k3   0 {vdd*(floor(code/8)%2)}

* ----------------------------------------------------------------------------
* Enable, clock and test burst
* ----------------------------------------------------------------------------
* en rises at 5 us and the 4 MHz clock has 2 ns edges. The burst starts at
* 130 us.
*
* The clock stops after 120 periods, about 5.5 us after ready. From ready on
* the sequencer gates its phase flops and the clock has no path into the
* channel, but every edge forces a breakpoint, and with 5 ns steps the
* output walks by about 0.9 mV from edge to edge (design notes 6.11).
Ven_src  en_src  0 pwl(0 0 5u 0 5.002u {vdd})
Ren      en_src  en 50
Cen      en      0 20f
Vclk_src clk_src 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n 120)
Rclk     clk_src clk 50
Cclk     clk     0 20f
Vburst   test    0 sin(0 {qburst} 200k 130u)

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
+      ready_bit] [rst_in pre_in fast_in azs_in azp_in keep_in touch_in
+      conn_in ready] to_level
Cready ready 0 20f

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in azs_in azp_in
+   keep_in touch_in conn_in vdd 0 receiver

.control
set num_threads=1
* Gear's rule: the trapezoidal rule rings on the port-2 shunt and needs
* about four times the Newton iterations a time point (design notes 6.8).
option method=gear

* ----------------------------------------------------------------------------
* Wake-up, quiet window and burst
* ----------------------------------------------------------------------------
* The final baseline is where the same instance settles before the burst.
* An operating point cannot be added, because the Icarus co-simulation runs
* only once in a process. Steps are held to 2 ns throughout. With 5 ns the
* output steps by about 1 mV where the clock stops, and the baseline reads
* 0.5 mV above that of 1 ns steps (design notes 6.11).
save v(out) v(en) v(ready) v(vdd) i(vdd) v(xrx.inp) @r.xrx.xchan.xcsa.xrf.rend1[i]
tran 2n 160u 0 2n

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

* ----------------------------------------------------------------------------
* Final baseline
* ----------------------------------------------------------------------------
* The last 10 us before the burst. The 10 us that end 50 us earlier must
* agree within 0.5 mV, or the window was too short to call the output
* settled.
meas tran out_final avg v(out) from=120u to=130u
meas tran out_earlier avg v(out) from=70u to=80u
let drift_mv = abs(out_final - out_earlier)*1e3
print out_final drift_mv
if drift_mv > 0.5
  echo "Error: output still moving at the end of the quiet window"
  let stop_on_drift = no_such_vector
end

let window = (time ge t_ready) * (time le 130u)
let distance = abs(v(out) - out_final)*window
let baseline_mv = vecmax(distance)*1e3
meas tran out_at_ready find v(out) at=t_ready
let ready_offset_mv = (out_at_ready - out_final)*1e3
print baseline_mv ready_offset_mv

* ----------------------------------------------------------------------------
* Transducer node and input leakage
* ----------------------------------------------------------------------------
meas tran inp_before find v(xrx.inp) at=4.9u
let wake = (time ge t_enable) * (time le t_ready)
let inp_move = abs(v(xrx.inp) - inp_before)*wake
let inp_step_mv = vecmax(inp_move)*1e3
print inp_step_mv

* Settled, the current in Rf is the leakage onto inx plus the current that
* moves the transducer (C0 + Cm = 220 pF) while vref still follows VCM_CSA
* through its tie. The second part is taken off.
meas tran rf_current avg @r.xrx.xchan.xcsa.xrf.rend1[i] from=120u to=130u
meas tran inp_earlier avg v(xrx.inp) from=70u to=80u
meas tran inp_final avg v(xrx.inp) from=120u to=130u
let ramp_current = 220e-12*(inp_final - inp_earlier)/50e-6
let rf_current_na = abs(rf_current)*1e9
let inx_leak_na = abs(rf_current - ramp_current)*1e9
print rf_current_na inx_leak_na

* ----------------------------------------------------------------------------
* Burst gain
* ----------------------------------------------------------------------------
meas tran out_max max v(out) from=150u to=160u
meas tran out_min min v(out) from=150u to=160u
let burst_vpc = (out_max - out_min)/2/qburst
print burst_vpc

* ----------------------------------------------------------------------------
* Curves for the datasheet
* ----------------------------------------------------------------------------
* The curves are copied onto a 20 ns grid to keep the files small. The
* analysis above keeps its own 2 ns steps.
set wr_singlescale
set wr_vecnames
set tran_plot = $curplot
setplot new
compose time start=0 stop=70u step=20n
setscale time
let out = interpolate({$tran_plot}.v(out))
let en = interpolate({$tran_plot}.v(en))
let ready = interpolate({$tran_plot}.v(ready))
wrdata run_wake.txt out en ready

setplot new
compose time start=125u stop=160u step=20n
setscale time
let out = interpolate({$tran_plot}.v(out))
wrdata run_burst.txt out
.endc
.end
