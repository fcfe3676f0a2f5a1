shaper -- Miller amplifier, buffer and servo in the closed shaper
* ============================================================================
* shaper.sp  --  shaper amplifier gain, buffer gain and servo admittance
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
Vfast fast 0 0
.include $ROOT/benches/bias_nominal.spice

* ----------------------------------------------------------------------------
* Shaper as in shaper.spice, port 1 driven from VCM
* ----------------------------------------------------------------------------
Vdrive drive vcm dc 0 ac 1
Xpath  drive sum out vcm bias_pre ik1 ik4 ib_mult ib_amp ib_fvf en vdd 0 shaper_path
Cadc   out 0 5p

* The servo injects through an ammeter, so its current can be read.
Xservo out vcm inj fast ib_servo en vdd 0 servo
Vinj   inj sum dc 0

.nodeset v(xpath.xmult.na) = {vdd/2} v(xpath.xmult.nb) = {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_error = abs(v(out) - v(vcm))
if out_error > 0.05
  echo "Error: operating point off, out is not at vcm"
  let stop_on_bad_op = no_such_vector
end

ac dec 40 10 100meg
let amp_gain    = v(xpath.amp_out) / (v(vcm) - v(sum))
let buffer_gain = v(out) / v(xpath.amp_out)
let servo_y     = i(vinj) / (v(out) - v(vcm))
let shaper_gain = v(out) / v(drive)
wrdata shaper_ac.txt amp_gain buffer_gain servo_y shaper_gain
.endc
.end
