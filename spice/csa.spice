* ============================================================================
* csa.spice  --  folded-cascode charge amplifier
* ============================================================================

.subckt csa inp out vcm vcm_csa rst conn conn_b az_sample short_b buf_b keep_b
+ touch_b ib en vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
xmie_p  en_b  en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic, fan-out of four gates
xmie_n  en_b  en    vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic

* reset switch on for rst and en, so the output is off inx while down
xmir_pa rst_b rst   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ nand of rst and en
xmir_pb rst_b en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmir_na rst_b rst   rn   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmir_nb rn    en    vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmiri_p rst_on rst_b vdd vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic
xmiri_n rst_on rst_b vss vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmis_p  azs_b az_sample vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmis_n  azs_b az_sample vss vss sky130_fd_pr__nfet_01v8  w=0.5   l=0.15  as=0.145 ad=0.145 ps=1.58   pd=1.58   $ logic

* stand = rst and not conn and en, so the stand-in is out during auto-zero.
* It is also out while down, where its 90 pF on vref would stretch the
* settling through the tie to 2 ms.
xmst_pa stand_b rst   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ nand of rst, conn_b and en
xmst_pb stand_b conn_b vdd vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmst_pc stand_b en    vdd  vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic
xmst_na stand_b rst  sn    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  as=0.435 ad=0.435 ps=3.58   pd=3.58   $ stacked three
xmst_nb sn    conn_b sm    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  as=0.435 ad=0.435 ps=3.58   pd=3.58   $ logic
xmst_nc sm    en    vss    vss  sky130_fd_pr__nfet_01v8     w=1.5   l=0.15  as=0.435 ad=0.435 ps=3.58   pd=3.58   $ logic
xmsi_p  stand stand_b vdd  vdd  sky130_fd_pr__pfet_01v8     w=2     l=0.15  as=0.58  ad=0.58  ps=4.58   pd=4.58   $ logic, drives the stand-in gates
xmsi_n  stand stand_b vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ logic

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

* auxiliary pair, one twentieth of the main pair, nulls the offset from Caz.
* Its reference is VCM_CSA, which holds still while vref lands after
* auto-zero. VCM carries the multiplier's signal currents, and as the
* reference it cut the gain at 200 kHz to a quarter.
xm8a    fa    vcm_csa atail vss sky130_fd_pr__nfet_01v8_lvt w=28    l=1.4   as=8.12  ad=8.12  ps=56.58  pd=56.58  $ 1/20 of the main pair
xm8b    fb    caz   atail vss sky130_fd_pr__nfet_01v8_lvt w=28    l=1.4   as=8.12  ad=8.12  ps=56.58  pd=56.58  $ 1/20 of the main pair
xmta    atail ntail vss  vss  sky130_fd_pr__nfet_01v8     w=6     l=1     as=1.74  ad=1.74  ps=12.58  pd=12.58  $ 15 uA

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
xrf     out   rfx   vss  sky130_fd_pr__res_xhigh_po w=0.35 l=272                                                 $ Rf 2 MOhm, corner 8 kHz
* While down, Rf and the reset path are opened, so the leakage of the idle
* output, which floats up to vdd at 125 C, does not reach inx and vref. The
* switches are longer than minimum, because at 0.15 um the tie carried
* 3.5 nA and vref sat 70 mV above VCM_CSA at fast. The reset nfet stays lvt,
* since a regular-Vt one barely conducts at slow.
xmf_n   rfx   en    inx  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=1     as=0.12  ad=0.12  ps=1.42   pd=1.42   $ long, for leakage while down
xmf_p   rfx   en_b  inx  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=1     as=0.12  ad=0.12  ps=1.42   pd=1.42   $ long
xrr     out   rr    vss  sky130_fd_pr__res_high_po  w=0.35 l=22                                                  $ 23 kOhm reset path, lead zero below 700 kHz
xmr_n   rr    rst_on inx  vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=0.35  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ lvt for drive at 0.81 V, slow, 0.35 um for leakage
xmr_p   rr    rst_b inx  vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.35  as=1.16  ad=1.16  ps=8.58   pd=8.58   $ with the nfet, a few kOhm at slow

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
* Reference
* ----------------------------------------------------------------------------
* vref is driven by the VCM buffer while the bias starts, then landed on
* VCM_CSA and on inp, then left on Cref. The switch wells sit on vref, so
* their junctions carry no voltage.
xsw_buf   vref buf_b   vcm     vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ settles 10 pF within 0.5 us at slow
xsw_keep  vref keep_b  vcm_csa vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, for its charge on Cref
xsw_touch vref touch_b inp     vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, for its charge on Cref
xcref     vref vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ Cref 10 pF
xrtie     vref vcm_csa vss sky130_fd_pr__res_xhigh_po w=0.35 l=2720 $ 20 MOhm tie, 0.46 fC of noise with Cref

* ----------------------------------------------------------------------------
* Auto-zero
* ----------------------------------------------------------------------------
* inx is shorted to vref while down and during auto-zero. The short also
* holds inx at the level of inp, so the isolation switch sees no voltage.
xsw_short inx  short_b vref    vref sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 2 kOhm at slow, so Cf does not slow the auto-zero
xsw_az_n  out  az_sample caz   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, 0.1 mV on Caz
xsw_az_p  out  azs_b   caz     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xcaz      caz  vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ Caz 4 pF, droop under 3 V/s at 125 C

* ----------------------------------------------------------------------------
* Input hold and isolation
* ----------------------------------------------------------------------------
* Until the connection the transducer is held at VCM_CSA and kept off the
* amplifier. It joins inx inside reset, and the stand-in leaves at the same
* time. The stand-in is also out during auto-zero, where it would slow the
* input short. The isolation and stand-in switches pair an NMOS with a PMOS whose
* junction leakage into the node cancels most of the NMOS leakage out of it.
xmh_n   inp   conn_b hr   vss sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15  as=0.29  ad=0.29  ps=2.58   pd=2.58   $ hold, small for leakage
xmh_p   inp   conn   hr   vdd sky130_fd_pr__pfet_01v8     w=1.5   l=0.15  as=0.435 ad=0.435 ps=3.58   pd=3.58   $ hold
xrh     hr    vcm_csa vss sky130_fd_pr__res_high_po  w=0.35 l=100                                                 $ 100 kOhm, 20 us with C0
xmi_n   inp   conn   inx  vss sky130_fd_pr__nfet_01v8_lvt w=60    l=0.15  as=17.4  ad=17.4  ps=120.58 pd=120.58 $ isolation, 35 Ohm at slow
xmi_p   inp   conn_b inx  vdd sky130_fd_pr__pfet_01v8     w=86    l=0.15  as=24.9  ad=24.9  ps=172.58 pd=172.58 $ leakage 1.44 times the NMOS
xmd_n   inx   stand  cdum vss sky130_fd_pr__nfet_01v8_lvt w=60    l=0.15  as=17.4  ad=17.4  ps=120.58 pd=120.58 $ stand-in switch
xmd_p   inx   stand_b cdum vdd sky130_fd_pr__pfet_01v8     w=86    l=0.15  as=24.9  ad=24.9  ps=172.58 pd=172.58 $ stand-in switch
xccd    cdum  vss   sky130_fd_pr__cap_mim_m3_1 w=212 l=212                                                     $ 90 pF, stands for C0 while held

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
cw1     inp   vss   200f  $ estimated wire load
cw6     inx   vss   100f  $ estimated wire load
cw7     vref  vss   100f  $ estimated wire load
cw2     hz    vss   50f   $ estimated wire load
cw3     out   vss   150f  $ estimated wire load
cw4     fa    vss   50f   $ estimated wire load
cw5     fb    vss   50f   $ estimated wire load

.ends csa
