swing -- shaper output limits, Miller amplifier with the buffer inside
* ============================================================================
* swing.sp  --  shaper output swing for the channel model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/shaper.spice
.include $ROOT/benches/model/shaper_path.spice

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
Xpath  vcm sum out vcm bias_pre ik1 ik4 ib_mult ib_amp ib_fvf en vdd 0 shaper_path
Cadc   out 0 5p
* 6 uA through Rf2 takes the output past either rail. A .dc sweep needs
* gmin stepping at every point with the multiplier, so a slow ramp is used.
Ipull  sum 0 dc 0 pwl(0 0 0.1m 6u 0.3m -6u 0.4m 0)

.nodeset v(xpath.xmult.na) = {vdd/2} v(xpath.xmult.nb) = {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 1u 0.4m
let lift = v(out) - v(vcm)
wrdata swing.txt lift
.endc
.end
