* ============================================================================
* csa.spice  --  folded-cascode charge amplifier
* ============================================================================

.subckt csa inp out vref rst ib en vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
xmie_p  en_b  en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic, fan-out of four gates
xmie_n  en_b  en    vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmir_p  rst_b rst   vdd  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic
xmir_n  rst_b rst   vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmhd_pa hold  en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ hold = not (en and not rst)
xmhd_pb hold  rst_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmhd_na hold  en    hn   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmhd_nb hn    rst_b vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmhi_p  hold_b hold vdd  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic, drives the switch gates
xmhi_n  hold_b hold vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xmb0    ib    ib    vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA reference diode
xmb1    pb    ib    vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA into pbias diode
xmb2    vcp   ib    vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58   pd=8.58   $ 10 uA into cascode diode
xmb3    pb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=28.6  l=3     as=8.294 ad=8.294 ps=57.78  pd=57.78  $ 1/21 of the top sources
xmb4    vcp   vcp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.6   l=0.5   as=0.174 ad=0.174 ps=1.78   pd=1.78   $ starved diode, 0.3 V across the top source
xmb5    vcn   pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=28.6  l=3     as=8.294 ad=8.294 ps=57.78  pd=57.78  $ 10 uA into vcn diode
xmb7    nf    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=28.6  l=3     as=8.294 ad=8.294 ps=57.78  pd=57.78  $ 10 uA into the follower diode
xmb8    nf    nf    vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58   pd=8.58   $ follower sink starts with pb, not ib
xmb6    vcn   vcn   vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=3     as=0.29  ad=0.29  ps=2.58   pd=2.58   $ narrow, one vdsat above the mirror gate
xmb9    ntail pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=28.6  l=3     as=8.294 ad=8.294 ps=57.78  pd=57.78  $ 10 uA into the tail diode
xmb10   ntail ntail vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=1     as=1.16  ad=1.16  ps=8.58   pd=8.58   $ tail follows pb, so the pair never outruns the top sources

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------
xm1a    fa    vref  tail vss  sky130_fd_pr__nfet_01v8_lvt w=560   l=1.4   as=162.4 ad=162.4 ps=1120.58 pd=1120.58 $ 784 um2 for 0.3 mV offset, weak inversion
xm1b    fb    inx   tail vss  sky130_fd_pr__nfet_01v8_lvt w=560   l=1.4   as=162.4 ad=162.4 ps=1120.58 pd=1120.58 $ 784 um2 for 0.3 mV offset, weak inversion
xmt     tail  ntail vss  vss  sky130_fd_pr__nfet_01v8     w=120   l=1     as=34.8  ad=34.8  ps=240.58 pd=240.58 $ 300 uA, wide for low vdsat at slow

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
xm2a    fa    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=600   l=3     as=174   ad=174   ps=1200.58 pd=1200.58 $ 210 uA, low vdsat, 1800 um2 for offset
xm2b    fb    pb    vdd  vdd  sky130_fd_pr__pfet_01v8     w=600   l=3     as=174   ad=174   ps=1200.58 pd=1200.58 $ 210 uA, low vdsat, 1800 um2 for offset
xm3a    xa    vcp   fa   fa   sky130_fd_pr__pfet_01v8     w=80    l=0.5   as=23.2  ad=23.2  ps=160.58 pd=160.58 $ 50 uA cascode, own well, short for a fast fold node
xm3b    hz    vcp   fb   fb   sky130_fd_pr__pfet_01v8     w=80    l=0.5   as=23.2  ad=23.2  ps=160.58 pd=160.58 $ 50 uA cascode, own well, short for a fast fold node
xm4a    xa    vcn   ya   vss  sky130_fd_pr__nfet_01v8     w=20    l=0.5   as=5.8   ad=5.8   ps=40.58  pd=40.58  $ mirror cascode
xm4b    hz    vcn   yb   vss  sky130_fd_pr__nfet_01v8     w=20    l=0.5   as=5.8   ad=5.8   ps=40.58  pd=40.58  $ mirror cascode
xm5a    ya    xa    vss  vss  sky130_fd_pr__nfet_01v8     w=36    l=4     as=10.44 ad=10.44 ps=72.58  pd=72.58  $ 50 uA mirror, long for low gm and offset
xm5b    yb    xa    vss  vss  sky130_fd_pr__nfet_01v8     w=36    l=4     as=10.44 ad=10.44 ps=72.58  pd=72.58  $ 50 uA mirror, long for low gm and offset
xcc     hz    vss   sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6                                                     $ dominant pole, about 96 MHz GBW

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
xm6     vdd   hz    out  vss  sky130_fd_pr__nfet_03v3_nvt w=40    l=0.9   as=11.6  ad=11.6  ps=80.58  pd=80.58  $ native, 0.2 V vgs keeps hz below the cascodes
xm7     out   nf    vss  vss  sky130_fd_pr__nfet_01v8     w=20    l=1     as=5.8   ad=5.8   ps=40.58  pd=40.58  $ 50 uA follower sink

* ----------------------------------------------------------------------------
* Feedback and reset
* ----------------------------------------------------------------------------
xcf     out   inx   sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6                                                     $ Cf 10 pF
xrf     out   inx   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=272                                                 $ Rf 2 MOhm, corner 8 kHz
xrr     out   rr    vss  sky130_fd_pr__res_high_po  w=0.35 l=22                                                  $ 23 kOhm reset path, lead zero below 700 kHz
xmr_n   rr    rst   inx  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ lvt for drive at 0.81 V, slow
xmr_p   rr    rst_b inx  vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ under 1 kOhm with the nfet

* ----------------------------------------------------------------------------
* Power down
* ----------------------------------------------------------------------------
xmd0    ib    en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp, no dc current
xmd5    nf    en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp
xmd6    ntail en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp
xmd1    vcn   en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp
xmd2    hz    en_b  vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ turns the follower off
xmd3    pb    en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp
xmd4    vcp   en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ clamp

* ----------------------------------------------------------------------------
* Input hold and isolation
* ----------------------------------------------------------------------------
* While down and through the reset time the transducer is held at vref,
* slowly, and kept off the amplifier input, so the amplifier wakes without
* moving it.
* At the end of reset the input connects to a virtual ground that differs
* from vref only by the offset.
xmh_n   inp   hold   hr   vss sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ hold, on while down and in reset
xmh_p   inp   hold_b hr   vdd sky130_fd_pr__pfet_01v8     w=4     l=0.15  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ hold
xrh     hr    vref  vss  sky130_fd_pr__res_high_po  w=0.35 l=100                                                 $ 100 kOhm, 20 us with C0 keeps fast vref kicks off the transducer
xmi_n   inp   hold_b inx  vss sky130_fd_pr__nfet_01v8_lvt w=80    l=0.15  as=23.2  ad=23.2  ps=160.58 pd=160.58 $ isolation, under 40 Ohm, so C0 still sets the feedback at 30 MHz
xmi_p   inp   hold   inx  vdd sky130_fd_pr__pfet_01v8     w=160   l=0.15  as=46.4  ad=46.4  ps=320.58 pd=320.58 $ isolation

* The transducer normally sets the feedback factor near 1/21. While it is
* held off, a capacitor of about half its size takes its place, so the reset
* loop keeps its phase margin.
xmd_n   inx   hold   cdum vss sky130_fd_pr__nfet_01v8_lvt w=80    l=0.15  as=23.2  ad=23.2  ps=160.58 pd=160.58 $ stand-in switch, low Ron up to 30 MHz
xmd_p   inx   hold_b cdum vdd sky130_fd_pr__pfet_01v8     w=160   l=0.15  as=46.4  ad=46.4  ps=320.58 pd=320.58 $ stand-in switch
xccd    cdum  vss   sky130_fd_pr__cap_mim_m3_1 w=212 l=212                                                     $ 90 pF, stands for C0 while held

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
cw1     inp   vss   200f  $ estimated wire load
cw6     inx   vss   100f  $ estimated wire load
cw2     hz    vss   50f   $ estimated wire load
cw3     out   vss   150f  $ estimated wire load
cw4     fa    vss   50f   $ estimated wire load
cw5     fb    vss   50f   $ estimated wire load

.ends csa
