port_loop  --  loop from port 2 through node A back to port 2

* ============================================================================
* port_loop.sp  --  the multiplier's port-2 loop, broken at its port-2 pin
* ============================================================================
* Gm1 senses port 2 and Gm4 drives it, so port 2, node A and whatever holds
* port 2 form a loop that the two-port bench cannot see: ymult holds both
* ports with ideal sources. Here port 2 sees the shaper as in the channel.
* A source in series with the pin gives the loop gain T = Y_int Z_port2 as
* -v(port2)/v(mp2), with Y_int the multiplier's own admittance at that pin.

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en   0 {vdd}
Vfast fast 0 0

.include $ROOT/benches/bias_nominal.spice
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Shaper around the multiplier
* ----------------------------------------------------------------------------
* Port 1 sits on the CSA output, a low impedance at VCM.
Xmult vcm  mp2 vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
Vinj  mp2  port2 dc 0 ac 1
Xcp2  port2 psn   sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
Xrp2  psn  0   0  sky130_fd_pr__res_high_po w=1 l={rp2_length}
Xr1   port2 inn 0 sky130_fd_pr__res_high_po w=1 l={r1_length}
Xrf2  out  inn 0  sky130_fd_pr__res_high_po w=1 l={rf2_length}
Xcf2  out  inn    sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
Xamp  inn  vcm miller ib_amp en vdd 0 shaper_amp
Xfvf  miller out ib_fvf en vdd 0 fvf
Xsrv  out  vcm inn fast ib_servo en vdd 0 servo
Cadc  out  0 5p

* The gyrator loop also has a DC state with nodes A and B at the rails,
* which pre keeps the channel out of. The nodesets steer the bench clear of it.
.nodeset v(xmult.na) = {vdd/2} v(xmult.nb) = {vdd/2}

.control
set num_threads=1
op

* Loop gain. Below 1 MHz |T| is near 1 and its phase wanders, so the
* crossing that decides stability is the last one. Without the shunt on
* port 2 the drawn core gives 9 degrees at tt and at slow |T| stays above 1
* up to 2 GHz, so the measure finds no crossing and the row fails.
ac dec 50 1meg 2g
let loop = -v(port2)/v(mp2)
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
