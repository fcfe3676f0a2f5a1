* ============================================================================
* shaper_path.spice  --  shaper signal path without its servo
* ============================================================================
* The passives are sized from the design's parameters in shaper.spice, so
* the model benches see the shaper as designed.
.subckt shaper_path in sum out vcm pre ik1 ik4 ib_mult ib_amp ib_fvf en vdd vss
Xmult  in    port2 vcm pre ik1 ik4 ib_mult en vdd vss cmult_core
XR1    port2 sum   vss sky130_fd_pr__res_high_po w=1 l={r1_length}
XCp2   port2 psn       sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
XRp2   psn   vss   vss sky130_fd_pr__res_high_po w=1 l={rp2_length}
Xamp   sum   vcm   amp_out ib_amp en vdd vss shaper_amp
Xbuf   amp_out out ib_fvf en vdd vss fvf
XRf2   out   sum   vss sky130_fd_pr__res_high_po w=1 l={rf2_length}
XCf2   out   sum       sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
.ends shaper_path
