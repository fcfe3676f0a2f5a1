multiplier -- cmult_core two-port and node-B transfer for the channel model
* ============================================================================
* multiplier.sp  --  multiplier two-port and Gm1 large-signal transfer
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ----------------------------------------------------------------------------
* Supply, bias and ports
* ----------------------------------------------------------------------------
* The ports sit at vdd/2, as in the ymult bench.
Vdd    vdd   0     {vdd}
Vport  vport 0     {vdd/2}
Ven    en    0     {vdd}
.include $ROOT/benches/bias_nominal.spice

* The ramp on port 1 serves the node-B transfer after the two .ac runs.
Vp1    p1    vport dc 0 ac 1 pwl(0 0 0.25m 0.15 0.75m -0.15 1m 0)
Vp2    p2    vport dc 0 ac 0
xdut   p1 p2 vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core

.nodeset v(xdut.na) = {vdd/2} v(xdut.nb) = {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option itl2 = 300

* two-port, each port driven in turn
ac dec 40 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata multiplier_drive1.txt i1 i2

alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 40 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata multiplier_drive2.txt i1 i2

* Node B against the port difference, a slow ramp. Gm2 balances Gm1 on
* node A, so node B follows the large-signal transfer of Gm1. A .dc sweep
* needs gmin stepping at every point here, twenty times the time.
tran 2u 1m
let port_difference = v(p1) - v(p2)
let node_b = v(xdut.nb) - v(vcm)
wrdata multiplier_node_b.txt port_difference node_b
.endc
.end
