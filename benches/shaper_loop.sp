shaper_loop  --  shaper loop gain inside the enabled channel

* ============================================================================
* shaper_loop.sp  --  shaper loop gain inside the enabled channel
* ============================================================================
.include $ROOT/benches/controls.spice
.include $ROOT/benches/loop_channel.spice

* ----------------------------------------------------------------------------
* Two copies of the receiver, broken at the Miller input
* ----------------------------------------------------------------------------
* The loop runs from the Miller amplifier's inverting input through the FVF
* to the output, and back through Rf2 with Cf2 and through the servo, with
* the 5 pF on the output. Copy v has the test voltage in series with the
* input and copy i the test current into it (Middlebrook's double
* injection). The gate draws so little that copy v alone reads within a
* degree.
Irefv 0 irefv 10u
Irefi 0 irefi 10u
Xv 0 outv irefv en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+  az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver_break vbrk=1
Xi 0 outi irefi en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+  az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver_break ibrk=1

.control
set num_threads=1

* loop gain
ac dec 50 1k 2g
let t_v = -v(xv.xchan.xshaper.sum)/v(xv.xchan.xshaper.gate)
let t_i = i(v.xi.xchan.xshaper.vbrk)/(1 - i(v.xi.xchan.xshaper.vbrk))
let loop = (t_v*t_i - 1)/(t_v + t_i + 2)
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
