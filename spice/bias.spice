* ============================================================================
* bias.spice  --  reference mirrors, K-code DAC, VCM and power-down
* ============================================================================
.subckt bias iref en pre k0 k1 k2 k3 vcm vcm_csa ib_csa ib_amp ib_fvf ib_servo
+ ib_mult ik1 ik4 vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
* minimum-size logic, loads are a few switch gates
Xinv_en_n   enb  en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv_en_p   enb  en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xinv_k1_n   k1b  k1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv_k1_p   k1b  k1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xinv_k3_n   k3b  k3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xinv_k3_p   k3b  k3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------
* Unit device is W/L = 2/4 at 1.25 uA. Long channels keep the ratios
* through the K-code stages and the output compliance of each block.
Xref_diode  iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 units, 10 uA from the bench
Xref_sink   pgate iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 units, feeds the PMOS diode
Xp_diode    pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 units, 10 uA

* block currents, 10 uA each
Xp_csa      ib_csa   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6
Xp_amp      ib_amp   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6
Xp_fvf      ib_fvf   pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6
Xp_servo    ib_servo pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6
Xp_mult     ib_mult  pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6

* ----------------------------------------------------------------------------
* K-code mirror DAC
* ----------------------------------------------------------------------------
* Four cascaded mirrors, one per code bit, each switching extra output
* units in series with a drain switch. The stage gains multiply, so the
* code steps are near geometric (x 1.125, 1.25, 1.556, 2.4 per bit,
* 5.25 : 1 in all), about 4.2 uA at code 0, 10.1 uA at code 8, 22 uA at
* code 15.

* stage A, NMOS, bit 0
Xa_base     node_b  iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 units, 10 uA
Xa_extra    a_sw    iref vss vss sky130_fd_pr__nfet_01v8 w=2  l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit, x 9/8
Xa_switch   node_b  k0   a_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* stage B, PMOS, bit 1
Xb_diode    node_b  node_b vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=4 as=11.0 ad=11.0 ps=76.6 pd=76.6 $ 19 units, sets 8/19 of stage A
Xb_base     node_c  node_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 units
Xb_extra    b_sw    node_b vdd vdd sky130_fd_pr__pfet_01v8 w=4  l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 units, x 10/8
Xb_switch   node_c  k1b  b_sw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* stage C, NMOS, bit 2
Xc_diode    node_c  node_c vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 as=5.22 ad=5.22 ps=36.6 pd=36.6 $ 9 units
Xc_base     node_d  node_c vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 as=5.22 ad=5.22 ps=36.6 pd=36.6 $ 9 units, unity
Xc_extra    c_sw    node_c vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.90 ad=2.90 ps=20.6 pd=20.6 $ 5 units, x 14/9
Xc_switch   node_d  k2   c_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* stage D, PMOS, bit 3, one output per transconductor
Xd_diode    node_d  node_d vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.90 ad=2.90 ps=20.6 pd=20.6 $ 5 units
Xd1_base    ik1     node_d vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.90 ad=2.90 ps=20.6 pd=20.6 $ 5 units, unity
Xd1_extra   d1_sw   node_d vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 as=4.06 ad=4.06 ps=28.6 pd=28.6 $ 7 units, x 12/5
Xd1_switch  ik1     k3b  d1_sw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xd4_base    ik4     node_d vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.90 ad=2.90 ps=20.6 pd=20.6
Xd4_extra   d4_sw   node_d vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=4 as=4.06 ad=4.06 ps=28.6 pd=28.6
Xd4_switch  ik4     k3b  d4_sw vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* The bench reference keeps flowing while the channel is down, so the
* clamp on iref carries it straight to vss.
Xpd_iref    iref    enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Xpd_pgate   pgate   en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpd_node_b  node_b  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpd_node_c  node_c  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpd_node_d  node_d  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* ----------------------------------------------------------------------------
* Keep-alive reference
* ----------------------------------------------------------------------------
* Always on. VCM_CSA holds the transducer while the channel is down and in
* reset, and carries nothing else that moves at enable.
Xkeep_top   vdd     vcm_csa vss sky130_fd_pr__res_xhigh_po w=0.35 l=540 $ 4 MOhm, 0.23 uA at 1.8 V
Xkeep_bot   vcm_csa vss     vss sky130_fd_pr__res_xhigh_po w=0.35 l=540 $ 4 MOhm
Xkeep_cap   vcm_csa vss     sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ 60 pF, takes the first landing of Cref

* The buffer takes its input from its own divider, on only while enabled. Its
* pair draws gate charge as it turns on, and this divider clears the kick
* within 2 us instead of leaving VCM to recover with the keep-alive. While
* down, vka is parked on VCM_CSA, so it starts near its final level.
Xka_swp     ka_top  enb     vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, a short one leaks 100 nA at 125 C
Xka_top     ka_top  vka     vss sky130_fd_pr__res_high_po w=1 l=550 $ 180 kOhm, 5 uA enabled
Xka_bot     vka     ka_sw   vss sky130_fd_pr__res_high_po w=1 l=550 $ 180 kOhm
Xka_sw      ka_sw   en      vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long for leakage, 2 kOhm
Xka_cap     vka     vss     sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 0.45 us
Xka_park    vka     enb     vcm_csa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, little charge on VCM_CSA

* ----------------------------------------------------------------------------
* VCM buffer
* ----------------------------------------------------------------------------
* Unity-gain five-transistor OTA. A large pair and long loads keep its
* random offset low, because the first landing divides it only by 7.
Xbuf_tail   btail   iref    vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.6 pd=64.6 $ 20 uA, sinks the precharge kicks
Xbuf_in_p   bmir    vka     btail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 as=29 ad=29 ps=200.6 pd=200.6 $ 200 um2, weak inversion
Xbuf_in_n   vcm     vcm     btail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 as=29 ad=29 ps=200.6 pd=200.6 $ matched
Xbuf_ld_d   bmir    bmir    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt keeps the pair drains near 1 V, long for low gm
Xbuf_ld_o   vcm     bmir    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched
Xvcm_cap    vcm     vss     sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ 60 pF, the multiplier uses VCM as its reference and needs it stiff at its 5 MHz node-A tank

.ends bias
