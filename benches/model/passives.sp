passives -- kit resistors and capacitors of the channel at the corner
* ============================================================================
* passives.sp  --  shaper and CSA passives from the kit models
* ============================================================================
.include $SIGNOFF_HEADER
.include $ROOT/spice/shaper.spice

* ----------------------------------------------------------------------------
* One driven terminal each, the other at ground
* ----------------------------------------------------------------------------
Vr1   r1   0 dc 0 ac 1
Vrf2  rf2  0 dc 0 ac 1
Vcf2  cf2  0 dc 0 ac 1
Vcp2  cp2  0 dc 0 ac 1
Vrp2  rp2  0 dc 0 ac 1
Vcf   cf   0 dc 0 ac 1
Vrf   rf   0 dc 0 ac 1
Vc1   c1   0 dc 0 ac 1

XR1   r1  0 0 sky130_fd_pr__res_high_po  w=1    l={r1_length}   $ shaper input resistor
XRf2  rf2 0 0 sky130_fd_pr__res_high_po  w=1    l={rf2_length}  $ shaper feedback resistor
XCf2  cf2 0   sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side} $ shaper feedback capacitor
XCp2  cp2 0   sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side} $ port-2 shunt
XRp2  rp2 0 0 sky130_fd_pr__res_high_po  w=1    l={rp2_length}  $ port-2 shunt resistor
XCf   cf  0   sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6          $ CSA Cf, as in csa.spice
XRf   rf  0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=272           $ CSA Rf, as in csa.spice
XC1a  c1  0   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2          $ C1, four units as in cmult_core.spice
XC1b  c1  0   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2          $ C1
XC1c  c1  0   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2          $ C1
XC1d  c1  0   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2          $ C1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resistors at 1 kHz, capacitors at 200 kHz
ac lin 1 1k 1k
let r1  = -i(vr1)
let rf2 = -i(vrf2)
let rp2 = -i(vrp2)
let rf  = -i(vrf)
wrdata passives_1k.txt r1 rf2 rp2 rf

ac lin 1 200k 200k
let cf2 = -i(vcf2)
let cp2 = -i(vcp2)
let cf  = -i(vcf)
let c1  = -i(vc1)
wrdata passives_200k.txt cf2 cp2 cf c1
.endc
.end
