* ============================================================================
* shaper_amp.spice  --  two-stage Miller amplifier of the shaper
* ============================================================================

.subckt shaper_amp inn inp out ib en vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMpinv enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ logic inverter
XMninv enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ logic inverter
XMnoff ib  enb vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ clamps mirror gate when off
XMpoff o1  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ holds second stage off

* Nothing else holds the output while down, and left floating near vdd on
* leakage it stalled the transient's time step for whole clock half-periods.
XMpout out en  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ holds the output and the FVF gate at vdd

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMnd   ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=6   l=1    as=1.74  ad=1.74  ps=12.58 pd=12.58 $ 10 uA reference diode, wide for a low tail vdsat
XMnt   tail ib vss vss sky130_fd_pr__nfet_01v8 w=24  l=1    as=6.96  ad=6.96  ps=48.58 pd=48.58 $ 40 uA tail, 100 mV margin at slow

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XMin   d1  inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ weak inversion, gm 0.45 mS
XMip   o1  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58  $ matched to XMin
XMld   d1  d1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror load, 20 uA
XMlo   o1  d1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ mirror load, 20 uA

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMp2   out o1  vdd vdd  sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 as=4.35 ad=4.35 ps=30.58 pd=30.58 $ 150 uA, same density as the load
XMn2   out ib  vss vss  sky130_fd_pr__nfet_01v8 w=90  l=1    as=26.1  ad=26.1  ps=180.58 pd=180.58 $ 150 uA sink

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
Xrc    out cz  vss sky130_fd_pr__res_high_po w=1 l=6                                         $ zero nulling
Xcc    cz  o1  sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                         $ 3.3 pF, shaper loop crosses at 13 to 17 MHz
Cwo1   o1  vss 20f                                                                               $ estimated wire load
Cwout  out vss 30f                                                                               $ estimated wire load

.ends shaper_amp
