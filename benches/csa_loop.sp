csa_loop -- charge amplifier loop gain, run and reset states
* ============================================================================
* csa_loop.sp  --  charge amplifier loop gain and open-loop gain
* ============================================================================

.param rstv  = 0
.param connv = 1
.param tac   = 0
.param iac  = 0

* ----------------------------------------------------------------------------
* Supplies and bench references
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ven     en     0      {vdd}
Vrst    rst    0      {vdd*rstv}
Vconn   conn   0      {vdd*connv}
Vconnb  conn_b 0      {vdd*(1-connv)}
Voff    off    0      {vdd}
Vlow    low    0      0

.include $ROOT/benches/bias_nominal.spice
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Transducer and test charge
* ----------------------------------------------------------------------------
C0      inp    0      200p
Rm      inp    m1     2.0k
Lm      m1     m2     31.66m
Cm      m2     0      20p
Vtest   ts     0      dc 0 ac {tac}
Rs      ts     ts1    50
Ctest   ts1    inp    1p

* Before the connection the transducer is held off the amplifier, so the
* test charge also reaches the amplifier input node directly.
Ctest_in ts1   xcsa.inx 1p

* ----------------------------------------------------------------------------
* Charge amplifier and shaper input load
* ----------------------------------------------------------------------------
xcsa    inp    out    vcm    vcm_csa rst   conn   conn_b low    off    off
+       off    off    ib_csa en     vdd    0      csa
xmult   out    p2     vcm    bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
xr1     p2     vcm    0      sky130_fd_pr__res_high_po w=1 l={r1_length}
xcp2    p2     psn           sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
xrp2    psn    0      0      sky130_fd_pr__res_high_po w=1 l={rp2_length}

* Test current into out. The feedback network sits inside the cell, so the
* loop is not cut. Instead the loaded amplifier gain A = out/inx is taken
* with the test charge driving the input, and the feedback factor
* B = inx/out with this current driving out. The loop gain is -A B.
Iinj    0      out    dc 0 ac {iac}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point, run state
* ----------------------------------------------------------------------------
op
let idd_ua = -i(vdd)*1e6
let out_error = abs(v(out) - v(xcsa.vref))
if out_error > 0.05
  echo "Error: operating point off, out is not at vref"
  let stop_on_bad_op = no_such_vector
end
print idd_ua

* ----------------------------------------------------------------------------
* Four driven sweeps
* ----------------------------------------------------------------------------
alterparam tac = 1
reset
ac dec 40 1 1g
let gain_run = v(out) / (v(xcsa.inx) - v(xcsa.vref))

alterparam tac = 0
alterparam iac = 1
reset
ac dec 40 1 1g
let feedback_run = (v(xcsa.inx) - v(xcsa.vref)) / v(out)

alterparam rstv  = 1
alterparam connv = 0
alterparam iac   = 0
alterparam tac   = 1
reset
ac dec 40 1 1g
let gain_reset = v(out) / (v(xcsa.inx) - v(xcsa.vref))

alterparam tac = 0
alterparam iac = 1
reset
ac dec 40 1 1g
let feedback_reset = (v(xcsa.inx) - v(xcsa.vref)) / v(out)

* reset with the transducer joined and the stand-in out
alterparam connv = 1
alterparam iac   = 0
alterparam tac   = 1
reset
ac dec 40 1 1g
let gain_joined = v(out) / (v(xcsa.inx) - v(xcsa.vref))

alterparam tac = 0
alterparam iac = 1
reset
ac dec 40 1 1g
let feedback_joined = (v(xcsa.inx) - v(xcsa.vref)) / v(out)

* ----------------------------------------------------------------------------
* Loop gain and margins
* ----------------------------------------------------------------------------
let loop_run     = -ac1.gain_run * ac2.feedback_run
let loop_reset   = -ac3.gain_reset * ac4.feedback_reset
let loop_joined  = -ac5.gain_joined * feedback_joined
let mag_run      = mag(loop_run)
let mag_reset    = mag(loop_reset)
let mag_joined   = mag(loop_joined)
let phase_run    = cph(loop_run) * 180 / pi
let phase_reset  = cph(loop_reset) * 180 / pi
let phase_joined = cph(loop_joined) * 180 / pi
let amp_gain     = mag(ac1.gain_run)

* Above a few tens of MHz the forward path through Cf holds |A| near one,
* so the gain-bandwidth product is read as |A| at 1 MHz times 1 MHz.

meas ac f_cross_run     when mag_run = 1    fall = 1
meas ac f_cross_reset   when mag_reset = 1  fall = 1
meas ac f_cross_joined  when mag_joined = 1 fall = 1
meas ac ph_cross_run    find phase_run    at = f_cross_run
meas ac ph_cross_reset  find phase_reset  at = f_cross_reset
meas ac ph_cross_joined find phase_joined at = f_cross_joined
meas ac gain_200k      find amp_gain    at = 200e3
meas ac gain_1meg      find amp_gain    at = 1e6

* cph unwraps from 1 Hz, so the margins are folded into -180 to 180 deg
let pm_run_deg    = 180 + ph_cross_run
let pm_reset_deg  = 180 + ph_cross_reset
let pm_joined_deg = 180 + ph_cross_joined
let pm_run_deg    = pm_run_deg - 360*floor((pm_run_deg + 180)/360)
let pm_reset_deg  = pm_reset_deg - 360*floor((pm_reset_deg + 180)/360)
let pm_joined_deg = pm_joined_deg - 360*floor((pm_joined_deg + 180)/360)
let pm_deg        = min(pm_run_deg, min(pm_reset_deg, pm_joined_deg))
let ugf_mhz      = f_cross_run / 1e6
let a200         = gain_200k
let gbw_mhz      = gain_1meg
print pm_deg pm_run_deg pm_reset_deg pm_joined_deg ugf_mhz a200 gbw_mhz
.endc

.end
