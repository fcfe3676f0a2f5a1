csa -- charge amplifier forward gain in the run state, shaper input as load
* ============================================================================
* csa.sp  --  CSA forward gain for the channel model
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* Supplies, bias and controls in the run state
* ----------------------------------------------------------------------------
Vdd     vdd    0      {vdd}
Ven     en     0      {vdd}
Vrst    rst    0      0
Vconn   conn   0      {vdd}
Vconnb  conn_b 0      0
Voff    off    0      {vdd}
Vlow    low    0      0
.include $ROOT/benches/bias_nominal.spice

* ----------------------------------------------------------------------------
* Transducer, test charge and shaper input load
* ----------------------------------------------------------------------------
Xpiezo  inp    0      transducer
.include $ROOT/benches/transducer.spice
Vtest   ts     0      dc 0 ac 1
Rs      ts     ts1    50
Ctest   ts1    inp    1p

xcsa    inp    out    vcm    vcm_csa rst   conn   conn_b low    off    off
+       off    off    ib_csa en     vdd    0      csa
xmult   out    p2     vcm    bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core
xr1     p2     vcm    0      sky130_fd_pr__res_high_po w=1 l={r1_length}
xcp2    p2     psn           sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
xrp2    psn    0      0      sky130_fd_pr__res_high_po w=1 l={rp2_length}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_error = abs(v(out) - v(xcsa.vref))
if out_error > 0.05
  echo "Error: operating point off, out is not at vref"
  let stop_on_bad_op = no_such_vector
end

* forward gain out / (inx - vref), and the charge gain out / test
ac dec 40 1 100meg
let csa_gain = v(out) / (v(xcsa.inx) - v(xcsa.vref))
let charge_gain = v(out) / v(ts)
wrdata csa_gain.txt csa_gain charge_gain
.endc
.end
