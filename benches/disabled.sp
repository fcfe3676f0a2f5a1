disabled  --  receiver down with the routed sequencer as kit cells
* ============================================================================
* disabled.sp  --  disabled supply current with the gate-level sequencer
* ============================================================================
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* Written by make seq-spice. Without it the include fails and voids the run.
.include $ROOT/build/seq/wake_sequencer.spice

* ----------------------------------------------------------------------------
* Supplies, reference, code
* ----------------------------------------------------------------------------
* Vseq only measures the sequencer's share of the supply current.
Vdd   vdd  0       {vdd}
Vseq  vdd  vdd_seq 0
Iref  0    iref    10u
Vk0   k0   0 0
Vk1   k1   0 0
Vk2   k2   0 0
Vk3   k3   0 {vdd}

* ----------------------------------------------------------------------------
* Enable, clock and test input
* ----------------------------------------------------------------------------
Ven_src  en_src  0 0
Ren      en_src  en 50
Cen      en      0 20f
Vclk_src clk_src 0 pulse(0 {vdd} 0.1u 2n 2n 123n 250n)
Rclk     clk_src clk 50
Cclk     clk     0 20f
Vtest    test    0 0

* ----------------------------------------------------------------------------
* Sequencer and receiver
* ----------------------------------------------------------------------------
Xseq az_sample az_short clk conn en fast pre ready ref_keep ref_touch rst
+    0 vdd_seq wake_sequencer
Cready ready 0 20f

Xrx test out iref en k0 k1 k2 k3 rst pre fast az_short az_sample ref_keep
+   ref_touch conn vdd 0 receiver

.control
set num_threads=1
option method=gear

* ----------------------------------------------------------------------------
* Down state with the clock running
* ----------------------------------------------------------------------------
* The average is taken over 8 whole clock periods after 4 periods of
* running, so the clock tree's switching charge is counted once for every
* edge.
save i(vdd) i(vseq) v(vdd) v(en) v(clk) v(xseq.gated_clk) v(rst) v(pre)
save v(fast) v(az_short) v(az_sample) v(ref_keep) v(ref_touch) v(conn) v(ready)
tran 1n 3u 0 1n

meas tran idd_off avg i(vdd) from=1u to=3u
meas tran iseq_off avg i(vseq) from=1u to=3u

* ----------------------------------------------------------------------------
* Down state of the sequencer
* ----------------------------------------------------------------------------
* rst must stay high and every other control low, and the gated clock must
* not run, or the figure is not the disabled current.
let window = time ge 1u
let high = vecmin(v(rst) + (1 - window)*v(vdd))
let controls = v(en) + v(pre) + v(fast) + v(az_short) + v(az_sample) + v(conn)
let low = vecmax((controls + v(ref_keep) + v(ref_touch) + v(ready))*window)
let gated = vecmax(v(xseq.gated_clk)*window)
let clock = vecmax(v(clk)*window)
if high < 0.9*v(vdd)[0] or low > 0.1*v(vdd)[0] or gated > 0.1*v(vdd)[0] or clock < 0.9*v(vdd)[0]
  echo "Error: the sequencer is not in its down state with the clock running"
  let stop_on_state = no_such_vector
end

let off_ua = abs(idd_off)*1e6
let seq_ua = abs(iseq_off)*1e6
print off_ua seq_ua
.endc
.end
