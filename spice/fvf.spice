* ============================================================================
* fvf.spice  --  folded flipped-voltage-follower output buffer
* ============================================================================

.subckt fvf in out ib en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMpinv enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ logic inverter
XMninv enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58  $ logic inverter

XMnoff ib  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clamps mirror gate when off
XMpoff pb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clamps mirror gate when off
XMcoff pc  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clamps cascode gate when off
XMxoff x   enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ holds shunt device off

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------
XMnd   ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=2    l=2    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ 10 uA reference diode
XMnp   pb  ib  vss vss sky130_fd_pr__nfet_01v8 w=2    l=2    as=0.58  ad=0.58  ps=4.58  pd=4.58  $ 10 uA into the PMOS diode
XMnc   pc  ib  vss vss sky130_fd_pr__nfet_01v8 w=1    l=2    as=0.29  ad=0.29  ps=2.58  pd=2.58  $ 5 uA into the cascode bias
XMpd   pb  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58  $ 10 uA PMOS reference
XMpcd  pc  pc  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=2.5  as=0.29  ad=0.29  ps=2.58  pd=2.58   $ strong inversion, sets y near vdd - 0.45 V for XMps

* ----------------------------------------------------------------------------
* Follower and folded shunt loop
* ----------------------------------------------------------------------------
XMps   y   pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22   l=1    as=6.38  ad=6.38  ps=44.58 pd=44.58  $ 55 uA source for M1 and the fold
XMf1a  y   in  out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ native follower, low VGS for headroom
XMf1b  y   in  out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ native follower
XMf1c  y   in  out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ native follower
XMf1d  y   in  out vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58  $ native follower
XMc    x   pc  y   vdd sky130_fd_pr__pfet_01v8_lvt w=10   l=0.5  as=2.9   ad=2.9   ps=20.58 pd=20.58  $ fold, 15 uA, weak inversion
XMnx   x   ib  vss vss sky130_fd_pr__nfet_01v8 w=3    l=2    as=0.87  ad=0.87  ps=6.58  pd=6.58  $ 15 uA fold sink
XMf2   out x   vss vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  as=2.9   ad=2.9   ps=20.58 pd=20.58  $ shunt device, 40 uA plus load

* ----------------------------------------------------------------------------
* Local loop compensation
* ----------------------------------------------------------------------------
Xrz   x   xz  vss sky130_fd_pr__res_high_po w=1 l=16     $ 5.3 kOhm, zero near 12 MHz ahead of the output pole
Xcx   xz  vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.5 pF, local crossover at twice the shaper loop's or more
Cwx   x   vss 20f  $ estimated wire load
Cwy   y   vss 20f  $ estimated wire load

.ends fvf
