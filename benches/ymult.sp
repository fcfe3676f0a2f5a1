ymult -- two-port Y of cmult_core, each port driven in turn
* ============================================================================
* ymult.sp  --  cmult_core two-port admittance testbench
* ============================================================================

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The ports sit at a bench level of vdd/2, so that their AC currents stay off
* the VCM that the bias block gives the core.
Vdd    vdd   0     {vdd}
Vport  vport 0     {vdd/2}
.include $ROOT/benches/bias_nominal.spice

* ----------------------------------------------------------------------------
* Control levels
* ----------------------------------------------------------------------------
Ven    en    0     {vdd}

* ----------------------------------------------------------------------------
* Ports at VCM, AC drive on port 1 first
* ----------------------------------------------------------------------------
Vp1    p1    vport dc 0 ac 1
Vp2    p2    vport dc 0 ac 0

xdut   p1 p2 vcm bias_pre ik1 ik4 ib_mult en vdd 0 cmult_core

* The gyrator loop also has a DC state with nodes A and B at the rails,
* which pre keeps the channel out of. The nodesets steer the bench clear of it.
.nodeset v(xdut.na) = {vdd/2} v(xdut.nb) = {vdd/2}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* operating point
op
let node_a_mv = 1000 * (v(xdut.na) - v(vcm))
let node_b_mv = 1000 * (v(xdut.nb) - v(vcm))
let supply_ua = -1e6 * i(vdd)
print node_a_mv node_b_mv supply_ua

* drive port 1
ac dec 40 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata ymult_drive1.txt i1 i2

* drive port 2
alter vp1 acmag = 0
alter vp2 acmag = 1
ac dec 40 10k 10meg
let i1 = -i(vp1)
let i2 = -i(vp2)
wrdata ymult_drive2.txt i1 i2

* node-A tank
* The resonance of node A sits above the port band, so it gets its own sweep.
alter vp1 acmag = 1
alter vp2 acmag = 0
ac dec 100 1meg 300meg
let tank = mag(v(xdut.na))
let tank_rel = tank / vecmax(tank)
meas ac tank_low  when tank_rel = 0.7071 rise = 1
meas ac tank_high when tank_rel = 0.7071 fall = last
let tank_q = sqrt(tank_low * tank_high) / (tank_high - tank_low)
print tank_q
.endc

.end
