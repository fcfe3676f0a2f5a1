swing -- shaper output limits, Miller amplifier with the buffer inside
* ============================================================================
* swing.sp  --  shaper output swing for the channel model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en   0 {vdd}
.include $ROOT/benches/bias_nominal.spice

* ----------------------------------------------------------------------------
* Shaper without its servo
* ----------------------------------------------------------------------------
* The servo would take up the pulled current, so it is left out, as in
* the shaper loop bench.
Xmult  vcm  port2 vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
XR1    port2 sum 0 sky130_fd_pr__res_high_po w=1 l={r1_length}
XCp2   port2 psn   sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
XRp2   psn   0   0 sky130_fd_pr__res_high_po w=1 l={rp2_length}
Xamp   sum vcm amp_out ib_amp en vdd 0 shaper_amp
Xbuf   amp_out out ib_fvf en vdd 0 fvf
XRf2   out sum 0 sky130_fd_pr__res_high_po w=1 l={rf2_length}
XCf2   out sum   sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
Cadc   out 0 5p
* 6 uA through Rf2 takes the output past either rail. A .dc sweep needs
* gmin stepping at every point with the multiplier, so a slow ramp is used.
Ipull  sum 0 dc 0 pwl(0 0 0.1m 6u 0.3m -6u 0.4m 0)

.nodeset v(xmult.na) = {vdd/2} v(xmult.nb) = {vdd/2}

.control
set wr_singlescale
set wr_vecnames

tran 1u 0.4m
let lift = v(out) - v(vcm)
wrdata swing.txt lift
.endc
.end
