servo_offset  --  servo offset in fast and in slow mode, one mismatch sample

* ============================================================================
* servo_offset.sp  --  change of the output level between the servo modes
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ven   en   0 {vdd}
Vfast fast 0 0

.include $ROOT/benches/bias_nominal.spice
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Shaper as in the channel
* ----------------------------------------------------------------------------
* Port 1 sits on the CSA output, a low impedance at VCM. The servo closes
* its loop through the shaper amplifier, the buffer and Rf2, so the output
* level moves by exactly the change of the servo's input offset.
Xshaper vcm out vcm bias_pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+       vdd 0 shaper
Cadc    out 0 5p

.nodeset v(xshaper.xmult.na) = {vdd/2} v(xshaper.xmult.nb) = {vdd/2}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Slow mode, then fast mode on the same sample
* ----------------------------------------------------------------------------
op
let out_slow = v(out) - v(vcm)
let split_slow = v(xshaper.xservo.d1) - v(xshaper.xservo.d2)

let fast_level = v(vdd)
alter vfast dc = $&fast_level
op
let out_fast = v(out) - v(vcm)
let split_fast = v(xshaper.xservo.d1) - v(xshaper.xservo.d2)

* A loop that did not close leaves the output far from VCM, and the
* difference of two such levels means nothing.
if abs(op1.out_slow) > 0.05
  echo "Error: slow-mode output is not at VCM"
  let stop_on_open_loop = no_such_vector
end
if abs(out_fast) > 0.05
  echo "Error: fast-mode output is not at VCM"
  let stop_on_open_loop = no_such_vector
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let offset_step_mv = abs(out_fast - op1.out_slow)*1e3
let out_slow_mv = op1.out_slow*1e3
let drain_split_slow_mv = abs(op1.split_slow)*1e3
let drain_split_fast_mv = abs(split_fast)*1e3
echo "offset_step_mv = $&offset_step_mv"
echo "out_slow_mv = $&out_slow_mv"
echo "drain_split_slow_mv = $&drain_split_slow_mv"
echo "drain_split_fast_mv = $&drain_split_fast_mv"
.endc
.end
