* ============================================================================
* shaper.spice  --  CR-RC shaper around the capacitance multiplier
* ============================================================================

* ----------------------------------------------------------------------------
* Shaper passives
* ----------------------------------------------------------------------------
* Global, so the loop benches load the amplifiers with the same values.
.param r1_length  = 56.6  $ 18.8 kOhm, centres f0 between the slow and fast corners
.param rf2_length = 602   $ 196 kOhm, sets the gain window between slow and fast
.param cf2_side   = 44.2  $ 3.94 pF, tau2 = 0.76 us, near tau1

.subckt shaper in out vcm pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+ vdd vss

* ----------------------------------------------------------------------------
* Series capacitor, multiplier
* ----------------------------------------------------------------------------
Xmult   in  port2 vcm pre ik1 ik4 ib_mult en vdd vss cmult_core
XR1     port2 sum vss sky130_fd_pr__res_high_po w=1 l={r1_length}

* ----------------------------------------------------------------------------
* Amplifier, buffer and feedback
* ----------------------------------------------------------------------------
Xamp    sum vcm amp_out ib_amp en vdd vss shaper_amp
Xbuf    amp_out out ib_fvf en vdd vss fvf
XRf2    out sum vss sky130_fd_pr__res_high_po w=1 l={rf2_length}
XCf2    out sum sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
Xservo  out vcm sum fast ib_servo en vdd vss servo

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sum   sum   vss 100f $ estimated wire load, summing node
Cw_port2 port2 vss 50f  $ estimated wire load
Cw_out   out   vss 100f $ estimated wire load, route to the output pin

.ends shaper
