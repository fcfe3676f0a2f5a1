powerup  --  supply ramp, short enable pulse, re-enable and long enable
* ============================================================================
* powerup.sp  --  wake-ups after supply-up, off time and long enable
* ============================================================================
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

.param qburst = 0.4 $ pC, burst amplitude

* ----------------------------------------------------------------------------
* Stated times and schedule
* ----------------------------------------------------------------------------
* vdd reaches its corner value 20 us after the start. en may rise t_supply
* after that and again t_off after it fell. A 0.1 us enable pulse, shorter
* than a clock period, comes first. The second enable is held for 1.2 ms, so
* the third wake-up starts from the reference that a long enable leaves.
.param t_supply = 8m
.param t_off    = 200u
.param t_pulse  = {20u + t_supply}
.param t_en1    = {t_pulse + 0.1u + t_off}
.param t_off1   = {t_en1 + 80u}
.param t_en2    = {t_off1 + t_off}
.param t_off2   = {t_en2 + 1.2m}
.param t_en3    = {t_off2 + t_off}
.param t_stop   = {t_en3 + 60u}
.csparam t_en1  = {t_en1}
.csparam t_en2  = {t_en2}
.csparam t_en3  = {t_en3}
.csparam t_off2 = {t_off2}
.csparam t_stop = {t_stop}
.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Supplies, reference, code
* ----------------------------------------------------------------------------
Vdd   vdd  0 pwl(0 0 20u {vdd})
Iref  0    iref pwl(0 0 20u 10u)
Vk0   k0   0 0
Vk1   k1   0 0
Vk2   k2   0 0
Vk3   k3   0 pwl(0 0 20u {vdd})

* ----------------------------------------------------------------------------
* Enable, clock and bursts
* ----------------------------------------------------------------------------
Ven_src  en_src 0 pwl(0 0
+        {t_pulse} 0 {t_pulse + 2n} {vdd} {t_pulse + 0.1u} {vdd} {t_pulse + 0.102u} 0
+        {t_en1} 0 {t_en1 + 2n} {vdd} {t_off1} {vdd} {t_off1 + 2n} 0
+        {t_en2} 0 {t_en2 + 2n} {vdd} {t_off2} {vdd} {t_off2 + 2n} 0
+        {t_en3} 0 {t_en3 + 2n} {vdd})
Ren      en_src en 50
Cen      en     0  20f

* The clock runs from 1 us before each enable until a few us after its
* ready, and stops for the rest of the enable and while down. After ready
* the sequencer's phase flops are gated off and its outputs hold, so the
* clock has no path into the channel, and its edges would only force short
* time steps through the long enable. Each start puts en at another phase
* of the clock (25, 125 and 230 ns after a rising edge), and a rising edge
* falls inside the short pulse.
.param clk_periods = 100
Vclk0    clk_src c1 pulse(0 {vdd} {t_pulse - 1u + 40n} 2n 2n 123n 250n 8)
Vclk1    c1      c2 pulse(0 {vdd} {t_en1 - 1u - 25n}   2n 2n 123n 250n {clk_periods})
Vclk2    c2      c3 pulse(0 {vdd} {t_en2 - 1u - 125n}  2n 2n 123n 250n {clk_periods})
Vclk3    c3      0  pulse(0 {vdd} {t_en3 - 1u - 230n}  2n 2n 123n 250n {clk_periods})
Rclk     clk_src clk 50
Cclk     clk     0   20f

* Four periods each, so every pair cancels once the second source starts.
Vburst1  test    b1 sin(0 {qburst}  200k {t_en1 + 60u})
Vbend1   b1      b2 sin(0 {-qburst} 200k {t_en1 + 80u})
Vburst2  b2      b3 sin(0 {qburst}  200k {t_en2 + 60u})
Vbend2   b3      0  sin(0 {-qburst} 200k {t_en2 + 80u})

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
* ngspice lowers the truncation tolerance from 7 to 1 once the circuit holds
* an XSPICE device. While down, the floating shaper nodes then hold the steps
* near 4 ns and the bench does not finish, so the default is restored.
set xtrtol=7
save v(out) v(en) v(ready) v(xrx.inp)
tran 5n $&t_stop 0 1u

* ----------------------------------------------------------------------------
* Final baseline, end of the long enable
* ----------------------------------------------------------------------------
let final_from   = t_off2 - 20u
let earlier_from = t_off2 - 120u
let earlier_to   = t_off2 - 100u
meas tran out_final avg v(out) from=$&final_from to=$&t_off2
meas tran out_earlier avg v(out) from=$&earlier_from to=$&earlier_to
let drift_mv = abs(out_final - out_earlier)*1e3
print out_final drift_mv
if drift_mv > 0.2
  echo "Error: output still moving at the end of the long enable"
  let stop_on_drift = no_such_vector
end

* ----------------------------------------------------------------------------
* Three wake-ups
* ----------------------------------------------------------------------------
* The short pulse must not raise ready, so the first rise of ready belongs
* to the first full enable. After ready the steps follow the truncation
* error alone. At tt a variant that held them near 2 ns through each
* wake-up read the second wake-up 2.3 mV lower.
let half = vdd_level/2
meas tran t_ready1 when v(ready)=half rise=1
meas tran t_ready2 when v(ready)=half rise=2
meas tran t_ready3 when v(ready)=half rise=3
let ready1_us = (t_ready1 - t_en1)*1e6
let ready2_us = (t_ready2 - t_en2)*1e6
let ready3_us = (t_ready3 - t_en3)*1e6
print ready1_us ready2_us ready3_us

let end1 = t_en1 + 60u
let end2 = t_en2 + 60u
let end3 = t_en3 + 60u
let distance = abs(v(out) - out_final)
let baseline1_mv = vecmax(distance*(time ge t_ready1)*(time le end1))*1e3
let baseline2_mv = vecmax(distance*(time ge t_ready2)*(time le end2))*1e3
let baseline_long_mv = vecmax(distance*(time ge t_ready3)*(time le end3))*1e3
print baseline1_mv baseline2_mv baseline_long_mv
.endc
.end
