leak_slope  --  off current of the kit's logic devices, 100 C and 125 C
* ============================================================================
* leak_slope.sp  --  temperature slope of logic leakage at the fast corner
* ============================================================================
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ff

Vd  d  0 1.95
Vp  pd 0 0
Xn  d  0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xp  pd d d d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
set temp=100
op
let n100 = abs(i(vd))
let p100 = abs(i(vp))
set temp=125
op
let n125 = abs(i(vd))
let p125 = abs(i(vp))
let nfet_slope = n125/op1.n100
let pfet_slope = p125/op1.p100
print nfet_slope pfet_slope
.endc
.end
