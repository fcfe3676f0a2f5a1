* ============================================================================
* servo.spice  --  output DC servo with fast acquisition
* ============================================================================

.subckt servo sense ref inj fast ib en vdd vss

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
XMpe   enb   en   vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ logic inverter
XMne   enb   en   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ logic inverter
XMpf   fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ logic inverter
XMnf   fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58  $ logic inverter

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMnoff ib    enb  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ NMOS mirror gate to vss
XMpoa  ga    en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.12  ad=0.12  ps=1.42 pd=1.42  $ slow load gate to vdd, long for low leakage
XMpof  gf    en   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  as=0.12  ad=0.12  ps=1.42 pd=1.42  $ fast load gate to vdd
XMpos  vdds  enb  vdd vdd sky130_fd_pr__pfet_01v8     w=2 l=0.15 as=0.58  ad=0.58  ps=4.58 pd=4.58  $ opens the output stage supply, standard Vt for low leakage

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMnd   ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=4    l=1    as=1.16  ad=1.16  ps=8.58 pd=8.58  $ 10 uA reference diode
XMnf1  tf  ib  vss vss sky130_fd_pr__nfet_01v8 w=2    l=1    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 5 uA fast tail
XMno   vbuf ib vss vss sky130_fd_pr__nfet_01v8 w=1.6  l=1    as=0.46  ad=0.46  ps=3.78 pd=3.78  $ 4 uA output sink, sinks 1.5 uA of injection with margin

* Four long devices in series stand for one 64 um device, which has no model bin.
XMs1   ts  ib  s1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ 22 nA slow tail
XMs2   s1  ib  s2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack
XMs3   s2  ib  s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack
XMs4   s3  ib  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack

* ----------------------------------------------------------------------------
* Slow transconductor
* ----------------------------------------------------------------------------
XMsr   ga  ref   ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58  $ gm 0.32 uS, weak inversion, large for matching
XMss   x   sense ts vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4  as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matched to XMsr
XMsa   ga  ga   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ narrow so ga sits near x, low offset
XMsb   x   ga   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ matched to XMsa

* ----------------------------------------------------------------------------
* Fast transconductor
* ----------------------------------------------------------------------------
XMfr   gf  ref   tf vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.6 pd=80.6  $ gm 58 uS, 180 times the slow pair
XMfs   xf  sense tf vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.6 pd=80.6  $ matched to XMfr
XMfa   gf  gf   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1  as=2.32 ad=2.32 ps=16.6 pd=16.6  $ same current density as XMo, so gf sits near x
XMfb   xf  gf   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1  as=2.32 ad=2.32 ps=16.6 pd=16.6  $ matched to XMfa

* The fast output joins x only while fast is high. Otherwise it is parked on
* gf, which sits within about 10 mV of x, so the open switch leaks
* almost nothing into the slow integrator.
XMjn   xf  fast  x  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ long for low leakage
XMjp   xf  fastb x  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ long for low leakage
XMkn   xf  fastb gf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ parking switch
XMkp   xf  fast  gf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ parking switch

* ----------------------------------------------------------------------------
* Output stage and Miller capacitor
* ----------------------------------------------------------------------------
XMo    vbuf x   vdds vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=1 as=3.71 ad=3.71 ps=26.2 pd=26.2  $ 4 uA, sized so x sits near ga and gf

* Rz puts the Miller zero on the Rf2 Cf2 pole of the shaper feedback, so the
* servo loop stays first order up to its fast-mode crossover.
XRz    vbuf z   vss sky130_fd_pr__res_high_po w=1 l=260                                         $ 84 kOhm, fastest fast-mode settling
Xcint  x    z   sky130_fd_pr__cap_mim_m3_1 w=86 l=86                                             $ 15 pF

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* The res_xhigh_po voltage coefficient turns its resistance negative beyond
* about 190 V, and the DC solver can settle there with inj hundreds of volts
* below vss. Two small junction diodes on inj rule that solution out.
Xdn    vss  inj sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2                                 $ clamps inj above vss
Xdp    inj  vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.25 perim=2                                 $ clamps inj below vdd

Xrinj  vbuf inj vss sky130_fd_pr__res_xhigh_po w=0.35 l=34.1                                     $ 250 kOhm, 1.5 uA at 0.375 V
Cwx    x    vss 20f                                                                              $ estimated wire load
Cwinj  inj  vss 30f                                                                              $ estimated wire load

.ends servo
