buffer_loop  --  FVF local loop gain with the 5 pF ADC load

* ============================================================================
* buffer_loop.sp  --  FVF local loop gain
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bench bias
* ----------------------------------------------------------------------------
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}

* The bias block feeds the three copies from three of its 10 uA outputs.
.include $ROOT/benches/bias_nominal.spice

* ----------------------------------------------------------------------------
* Three copies of the buffer
* ----------------------------------------------------------------------------
* The loop has no pin to break, so the gate node x of the shunt device is
* forced in copies b and c to the DC level of the closed copy a. Copy c also
* has its output forced, which leaves only the load admittance of x, and the
* loop gain is (i(vxb) - i(vxc)) / i(vxc).
Xa   vcm outa ib_fvf en vdd 0 fvf
Xb   vcm outb ib_amp en vdd 0 fvf
Xc   vcm outc ib_servo en vdd 0 fvf
Cla  outa 0 5p
Clb  outb 0 5p
Clc  outc 0 5p

Lx   xa.x xhold 1g
Cx   xhold 0 1
Lo   outa ohold 1g
Co   ohold 0 1
Vxb  xhold xb.x dc 0 ac 1
Vxc  xhold xc.x dc 0 ac 1
Voc  ohold outc dc 0

.control
set num_threads=1

* operating point
op
let out_dc = v(outa)
let x_dc = v(xa.x)
print out_dc x_dc

* loop gain
ac dec 50 1k 2g
let loop = (i(vxb) - i(vxc))/i(vxc)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_ph when loop_db=0
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
