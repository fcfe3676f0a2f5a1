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
XMnoff ib    enb  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 as=0.29  ad=0.29  ps=2.58 pd=2.58  $ clamps mirror gate when off

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMnd   ib  ib  vss vss sky130_fd_pr__nfet_01v8 w=2    l=1    as=0.58  ad=0.58  ps=4.58 pd=4.58  $ 10 uA reference diode
XMnb   tb  ib  vss vss sky130_fd_pr__nfet_01v8 w=1.6  l=1    as=0.46  ad=0.46  ps=3.78 pd=3.78  $ 8 uA buffer tail, keeps its pole near 2 MHz

* Four long devices in series stand for one 64 um device, which has no model bin.
XMs1   tg  ib  s1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ 33 nA integrator tail
XMs2   s1  ib  s2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack
XMs3   s2  ib  s3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack
XMs4   s3  ib  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16   as=0.12  ad=0.12  ps=1.42 pd=1.42  $ tail stack

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
XMgs   ga  sense tg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ gm 0.45 uS, weak inversion, long for gain
XMgr   vint ref  tg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ matched to XMgs
XMga   ga  ga   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ long load for output resistance
XMgb   vint ga  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58     $ matched to XMga

Xcs    vint vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                              $ fast mode, loop corner near 250 kHz
Xcb    cb   vss sky130_fd_pr__cap_mim_m3_1 w=74 l=74                                            $ added in normal mode, corner near 2 kHz

* The large capacitor follows the buffer output while fast is high, so it
* holds the integrator voltage when it is switched back in and the release
* step is only the buffer offset.
XMn1   cb  fastb vint vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ lvt so it conducts at mid-rail at slow
XMp1   cb  fast  vint vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ lvt so it conducts at mid-rail at slow
XMn2   cb  fast  vbuf vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42  $ tracking switch
XMp2   cb  fastb vbuf vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ tracking switch

* ----------------------------------------------------------------------------
* Buffer and injection resistor
* ----------------------------------------------------------------------------
XMbi   ba  vint tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58      $ follower input, 4 uA each side
XMbo   vbuf vbuf tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58     $ matched to XMbi
XMba   ba  ba   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58      $ mirror load, long for low offset
XMbb   vbuf ba  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58     $ mirror load, long for low offset

Xrinj  vbuf inj vss sky130_fd_pr__res_xhigh_po w=0.35 l=82                                       $ 600 kOhm, 0.5 uA at 0.3 V

* Cff matches the Rf2 Cf2 time constant of the shaper feedback, so the pole
* that current sees at the output is cancelled and fast mode settles in 4 us.
Xcff   vbuf inj sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6                                          $ 1.33 pF, Rinj Cff = Rf2 Cf2
Cwint  vint vss 10f                                                                              $ estimated wire load
Cwinj  inj  vss 50f                                                                              $ estimated wire load

.ends servo
