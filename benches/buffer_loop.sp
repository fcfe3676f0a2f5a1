buffer_loop  --  FVF local loop gain inside the enabled channel

* ============================================================================
* buffer_loop.sp  --  FVF local loop gain inside the enabled channel
* ============================================================================
.include $ROOT/benches/controls.spice

* ----------------------------------------------------------------------------
* Two copies of the receiver
* ----------------------------------------------------------------------------
* The FVF is driven by the Miller amplifier and loaded by the servo, Rf2,
* Cf2 and the 5 pF, so the shaper loop stays closed around it. The loop has
* no pin to break, so the gate node x of the shunt device is held by a test
* source in both copies, and copy c also has its output held. That leaves
* only the load admittance of x in copy c, and the loop gain is
* (i(vxb) - i(vxc)) / i(vxc). The sources reach x and out through 1 F, so
* each copy finds the operating point of the channel on its own.
Irefb 0 irefb 10u
Irefc 0 irefc 10u
Xb 0 outb irefb en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+  az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver
Xc 0 outc irefc en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+  az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver

Vxb  xtb 0 dc 0 ac 1
Cxb  xtb xb.xchan.xshaper.xbuf.x 1
Vxc  xtc 0 dc 0 ac 1
Cxc  xtc xc.xchan.xshaper.xbuf.x 1
Coc  outc 0 1

.control
set num_threads=1

* loop gain
ac dec 50 1k 2g
let loop = (i(vxb) - i(vxc))/i(vxc)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=last
meas ac phase_ugf find loop_ph when loop_db=0 fall=last
let pm_raw = 180 + phase_ugf
let pm_deg = pm_raw - 360*floor((pm_raw + 180)/360)
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
