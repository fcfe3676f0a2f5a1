miller_swing  --  Miller output margin at the top of the output swing

* ============================================================================
* miller_swing.sp  --  Miller output margin at the top of the output swing
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}

.include $ROOT/benches/bias_nominal.spice
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Shaper network
* ----------------------------------------------------------------------------
* The multiplier's port 1 sits on the CSA output, a low impedance at VCM.
Xmult vcm  mult vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
Xr1   mult inn  0 sky130_fd_pr__res_high_po w=1 l={r1_length}
Xcp2  mult psn    sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
Xrp2  psn  0    0 sky130_fd_pr__res_high_po w=1 l={rp2_length}
Xrf2  out  inn  0 sky130_fd_pr__res_high_po w=1 l={rf2_length}
Xcf2  out  inn    sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
Cadc  out  0 5p

* Pulls the summing node to move the output for the swing sweep
Ipull inn 0 dc 0

* ----------------------------------------------------------------------------
* Amplifier and buffer
* ----------------------------------------------------------------------------
* The servo is left out: at DC it would hold the output at VCM.
Xamp  inn vcm miller ib_amp en vdd 0 shaper_amp
Xfvf  miller out ib_fvf en vdd 0 fvf

.control
set num_threads=1

* operating point
op
let vout_dc = v(out) - v(vcm)
print vout_dc v(miller)

* Miller output margin with the output at the top of its swing
* The gyrator's DC state needs more iterations than the sweep default.
option itl2=300
dc Ipull 0 2u 0.05u
let swing = 0.3
if v(vdd)[0] < 1.7
  let swing = 0.2
end
let lift = v(out) - v(vcm)
let headroom = v(vdd) - v(miller)
meas dc margin_v find headroom when lift=swing
let miller_margin_mv = 1000*margin_v
echo "miller_margin_mv = $&miller_margin_mv"
.endc
.end
