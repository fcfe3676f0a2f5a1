servo_loop  --  servo loop gain in fast and in slow mode, shaper attached

* ============================================================================
* servo_loop.sp  --  servo loop gain, broken at the servo's sense pin
* ============================================================================
* The servo senses the output and injects into the summing node, so its
* loop runs through the shaper amplifier, the buffer and Rf2 Cf2. A source
* in series with the sense pin leaves the gate load on the output, and the
* loop gain is -v(out)/v(sns).

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en   0 {vdd}
Vfast fast 0 0

.include $ROOT/benches/bias_nominal.spice
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Shaper as in shaper.spice, port 1 on VCM
* ----------------------------------------------------------------------------
Xmult vcm   port2 vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
Xcp2  port2 psn  sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
Xrp2  psn   0  0 sky130_fd_pr__res_high_po w=1 l={rp2_length}
Xr1   port2 sum 0 sky130_fd_pr__res_high_po w=1 l={r1_length}
Xrf2  out   sum 0 sky130_fd_pr__res_high_po w=1 l={rf2_length}
Xcf2  out   sum  sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
Xamp  sum   vcm amp_out ib_amp en vdd 0 shaper_amp
Xfvf  amp_out out ib_fvf en vdd 0 fvf
Cadc  out   0 5p

Cw_sum   sum   0 100f $ estimated wire load, as in shaper.spice
Cw_port2 port2 0 50f  $ estimated wire load
Cw_out   out   0 100f $ estimated wire load

* ----------------------------------------------------------------------------
* Servo and loop break
* ----------------------------------------------------------------------------
Xsrv  sns   vcm sum fast ib_servo en vdd 0 servo
Vinj  out   sns dc 0 ac 1

.nodeset v(xmult.na) = {vdd/2} v(xmult.nb) = {vdd/2}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Slow mode
* ----------------------------------------------------------------------------
op
ac dec 40 1 100meg
let loop = -v(out)/v(sns)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_slow when loop_db=0 fall=1
meas ac phase_slow find loop_ph when loop_db=0 fall=1
let pm_raw = 180 + phase_slow
let pm_slow_deg = pm_raw - 360*floor((pm_raw + 180)/360)
let ugf_slow_khz = ugf_slow/1e3

* ----------------------------------------------------------------------------
* Fast mode
* ----------------------------------------------------------------------------
let fast_level = op1.vdd
alter vfast dc = $&fast_level
op
ac dec 40 1 100meg
let loop = -v(out)/v(sns)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_fast when loop_db=0 fall=1
meas ac phase_fast find loop_ph when loop_db=0 fall=1
let pm_raw = 180 + phase_fast
let pm_fast_deg = pm_raw - 360*floor((pm_raw + 180)/360)
let ugf_fast_khz = ugf_fast/1e3

echo "pm_slow_deg = $&ac1.pm_slow_deg"
echo "ugf_slow_khz = $&ac1.ugf_slow_khz"
echo "pm_fast_deg = $&pm_fast_deg"
echo "ugf_fast_khz = $&ugf_fast_khz"
.endc
.end
