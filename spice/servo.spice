* ============================================================================
* servo.spice  --  output DC servo, one input stage for both modes
* ============================================================================

.subckt servo sense ref inj fast ib en vdd vss

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
XMpe   enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter
XMne   enb   en    vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter
XMpf   fastb fast  vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ logic inverter
XMnf   fastb fast  vss  vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 as=0.145 ad=0.145 ps=1.58  pd=1.58   $ logic inverter

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XMnoff ib    enb   vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ NMOS mirror gate to vss
XMpoff pb    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ PMOS mirror gate to vdd, turns off both tails and the output source
XMndv  dbot  en    vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  as=0.29  ad=0.29  ps=2.58  pd=2.58   $ opens the cascode divider, so vcp rises to vdd and the cascodes are off

* While down, x would float up on PMOS leakage (1.7 V at fast, 125 C) and
* the output stage would sink 8 uA from the port-2 hold switch through R1
* and the injection resistor. The stage's source is opened instead and x is
* tied to vbuf, which follows the summing node with no current in the
* injection resistor. At enable the stage pulls vbuf down and Cint takes x
* along until the stage balances its source, so the servo starts near its
* operating point and not at full injection.
XMxs   x     en    vbuf vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  as=0.12  ad=0.12  ps=1.42  pd=1.42   $ x to vbuf while down
XMgoff g     enb   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  as=0.12  ad=0.12  ps=1.42  pd=1.42   $ mirror gate to vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMnd   ib    ib    vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 10 uA reference diode
XMnp   pb    ib    vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=1    as=0.58  ad=0.58  ps=4.58  pd=4.58   $ 5 uA into the PMOS diode
XMpd   pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=50   l=1    as=14.5  ad=14.5  ps=100.6 pd=100.6  $ 5 uA, wide so the tails need under 0.1 V
XMpo   vbuf  pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=40   l=1    as=11.6  ad=11.6  ps=80.6  pd=80.6   $ 4 uA output source, sources 2.5 uA of injection with margin

* The two tails are standard-Vt PMOS: an lvt device 50 um wide leaks about
* 0.2 uA at 125 C with its gate on vdd, several times the slow tail.
XMps   tail  pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=6    l=9    as=1.74  ad=1.74  ps=12.58 pd=12.58  $ 66 nA slow tail, always on, slow crossover near 4 kHz
XMpt   tail  gt    vdd  vdd  sky130_fd_pr__pfet_01v8     w=50   l=1    as=14.5  ad=14.5  ps=100.6 pd=100.6  $ 5 uA fast tail, 75 times the slow one
XMgn   gt    fast  pb   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ fast tail gate on pb
XMgp   gt    fastb pb   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ fast tail gate on pb

* The fast tail is turned off by a 44 nA source, so its current falls over
* about 1 us. A hard switch-off dumps the charge of g and d2 into x at
* different rates and kicked the output by 5 mV for 2 us at tt.
XMgu   gt    fast  gu   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ fast tail gate to the ramp source in slow mode
XMgr   gu    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=9    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 44 nA ramp source
XMgd   gt    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 as=0.29  ad=0.29  ps=2.58  pd=2.58   $ fast tail gate to vdd while down

* The cascode gate sits 0.2 vdd below VCM, which leaves the pair about
* 0.2 V of drain voltage in both modes, because the pair and the cascodes
* move together when the tail current changes.
XRct   vdd   vcp   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=191                                       $ 1.4 MOhm
XRcb   vcp   dbot  vss  sky130_fd_pr__res_xhigh_po w=0.35 l=82                                        $ 0.6 MOhm, vcp = 0.3 vdd

* ----------------------------------------------------------------------------
* Input pair and cascodes
* ----------------------------------------------------------------------------
* Mismatch in this kit is in the threshold only, so the offset moves with
* the tail current only through the ratio of load to pair gm. The lvt PMOS
* leaves weak inversion near 1 nA a square, so neither the pair nor the
* mirror stays there at the fast-mode current (gm/Id 27 in slow mode and 19
* in fast mode at tt). Both lose gm/Id alike, which holds the ratio within
* 1 % and moves the step by 0.03 mV per mV of mirror mismatch.
XMr1   d1    ref   tail vdd  sky130_fd_pr__pfet_01v8_lvt w=110  l=2    as=31.9  ad=31.9  ps=220.6 pd=220.6  $ W/L 110 with XMr2, 0.3 nA a square in slow mode
XMr2   d1    ref   tail vdd  sky130_fd_pr__pfet_01v8_lvt w=110  l=2    as=31.9  ad=31.9  ps=220.6 pd=220.6  $ second half of the ref device
XMs1   d2    sense tail vdd  sky130_fd_pr__pfet_01v8_lvt w=110  l=2    as=31.9  ad=31.9  ps=220.6 pd=220.6  $ matched to XMr1
XMs2   d2    sense tail vdd  sky130_fd_pr__pfet_01v8_lvt w=110  l=2    as=31.9  ad=31.9  ps=220.6 pd=220.6  $ matched to XMr2
XMcr   g     vcp   d1   vdd  sky130_fd_pr__pfet_01v8_lvt w=56   l=4    as=16.24 ad=16.24 ps=112.6 pd=112.6  $ long, holds d1 within 2 mV of d2 with g 0.25 V below x
XMcs   x     vcp   d2   vdd  sky130_fd_pr__pfet_01v8_lvt w=56   l=4    as=16.24 ad=16.24 ps=112.6 pd=112.6  $ matched to XMcr

* When the tail current falls, the mirror gate g drops about 0.2 V and its
* charge reaches x through the mirror. d2 drops by about as much, and Cbal
* returns the same charge to x through XMcs.
Xcbal  d2    vss   sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                               $ 0.3 pF, balances the hand-over charge at tt

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* All four gates share g. The cascodes are lvt and eight times wider than
* the mirror, so they leave da and db 0.14 to 0.18 V in both modes and hold
* them equal.
XMca   g     g     da   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    as=9.28  ad=9.28  ps=64.58 pd=64.58  $ diode side cascode
XMa    da    g     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ 8 nA a square in slow mode, small so g carries little charge
XMcb   x     g     db   vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=1    as=9.28  ad=9.28  ps=64.58 pd=64.58  $ matched to XMca
XMb    db    g     vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=1    as=1.16  ad=1.16  ps=8.58  pd=8.58   $ matched to XMa

* ----------------------------------------------------------------------------
* Output stage and Miller capacitor
* ----------------------------------------------------------------------------
XMo    vbuf  x     so   vss  sky130_fd_pr__nfet_01v8     w=10   l=1    as=2.9   ad=2.9   ps=20.58 pd=20.58  $ sinks 1.5 to 6.5 uA across the injection range
XMos   so    en    vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  as=1.16  ad=1.16  ps=8.58  pd=8.58   $ output stage source, open while down

* Rz puts the Miller zero on the Rf2 Cf2 pole of the shaper feedback, so the
* servo loop stays first order up to its fast-mode crossover.
XRz    vbuf  z     vss  sky130_fd_pr__res_high_po w=1 l=260                                           $ 84 kOhm, fastest fast-mode settling
Xcint  x     z     sky130_fd_pr__cap_mim_m3_1 w=86 l=86                                               $ 15 pF

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* The res_xhigh_po voltage coefficient turns its resistance negative beyond
* about 190 V, and the DC solver can settle there with inj hundreds of volts
* below vss. Two small junction diodes on inj rule that solution out.
Xdn    vss   inj   sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2                                   $ clamps inj above vss
Xdp    inj   vdd   sky130_fd_pr__diode_pd2nw_05v5 area=0.25 perim=2                                   $ clamps inj below vdd

Xrinj  vbuf  inj   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=34.1                                      $ 250 kOhm, 1.5 uA at 0.375 V
Cwx    x     vss   20f                                                                                $ estimated wire load
Cwd1   d1    vss   20f                                                                                $ estimated wire load
Cwd2   d2    vss   20f                                                                                $ estimated wire load
Cwinj  inj   vss   30f                                                                                $ estimated wire load

.ends servo
