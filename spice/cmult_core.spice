* ============================================================================
* cmult_core.spice  --  Gm-C floating capacitance multiplier
* ============================================================================

.subckt cmult_core p1 p2 vcm pre ik1 ik4 ib en vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMIE1  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ inverter
XMIE2  enb   en    vss   vss  sky130_fd_pr__nfet_01v8       w=0.5  l=0.15        as=0.145  ad=0.145  ps=1.58   pd=1.58   $ inverter
XMIP1  preb  pre   vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ inverter
XMIP2  preb  pre   vss   vss  sky130_fd_pr__nfet_01v8       w=0.5  l=0.15        as=0.145  ad=0.145  ps=1.58   pd=1.58   $ inverter

* ----------------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------------
XMB0   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1    m=10  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ diode, 1 uA per unit
XMB3   pc    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1           as=0.58   ad=0.58   ps=4.58   pd=4.58   $ 1 uA into cascode bias
XMB4   pc    pc    vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5  l=4           as=0.145  ad=0.145  ps=1.58   pd=1.58   $ strong inversion, 0.2 V over the loads
XMVP   vcn   pc    vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.5  l=4           as=0.145  ad=0.145  ps=1.58   pd=1.58   $ 1 uA, mirrors pc so vcn starts with ib
XMVD   vcn   vcn   tv    vss  sky130_fd_pr__nfet_01v8_lvt   w=0.5  l=4           as=0.145  ad=0.145  ps=1.58   pd=1.58   $ strong inversion, 0.2 V over the pairs
XMVR   vdd   vcm   tv    vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ tracks the pair source voltage
XMVT   tv    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1    m=2   as=0.58   ad=0.58   ps=4.58   pd=4.58   $ 2 uA sink

* ----------------------------------------------------------------------------
* Load replicas
* ----------------------------------------------------------------------------
* Each replica copies one half of its transconductor, cascodes included, so
* that its PMOS gate line sets the load current to exactly half the tail.
XMRT3  tr3   ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1    m=4   as=0.58   ad=0.58   ps=4.58   pd=4.58   $ replica of gm3 tail
XMRA3  vdd   vcm   tr3   vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ replica of gm3 pair
XMRB3  xr3   vcm   tr3   vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ replica of gm3 pair
XMRN3  pb    vcn   xr3   vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ replica of gm3 cascode
XMRC3  pb    pc    cr3   vdd  sky130_fd_pr__pfet_01v8       w=6    l=1           as=1.74   ad=1.74   ps=12.58  pd=12.58  $ replica of gm3 load cascode
XMRP3  cr3   pb    vdd   vdd  sky130_fd_pr__pfet_01v8       w=5    l=2           as=1.45   ad=1.45   ps=10.58  pd=10.58  $ replica of gm3 load, sets pb
XMK1   ik1   ik1   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=10  as=1.16   ad=1.16   ps=8.58   pd=8.58   $ diode, long for a stiff gm1 tail
XMRT1  tr1   ik1   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=5   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ gm1 replica, 1/8 scale
XMRA1  xa1   vcm   tr1   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1           as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm1 replica, 1/8 scale
XMRM1  vdd   vcn   xa1   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5         as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm1 replica, 1/8 scale
XMRB1  xr1   vcm   tr1   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1           as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm1 replica, 1/8 scale
XMRN1  pk1   vcn   xr1   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5         as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm1 replica, 1/8 scale
XMRP1  pk1   pk1   vdd   vdd  sky130_fd_pr__pfet_01v8       w=5    l=2           as=1.45   ad=1.45   ps=10.58  pd=10.58  $ gm1 replica load, sets pk1
XMK4   ik4   ik4   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=10  as=1.16   ad=1.16   ps=8.58   pd=8.58   $ diode, long for a stiff gm4 tail
XMRT4  tr4   ik4   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=5   as=1.16   ad=1.16   ps=8.58   pd=8.58   $ gm4 replica, 1/10 scale
XMRA4  xa4   vcm   tr4   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1           as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm4 replica, 1/10 scale
XMRM4  vdd   vcn   xa4   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5         as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm4 replica, 1/10 scale
XMRB4  xr4   vcm   tr4   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1           as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm4 replica, 1/10 scale
XMRN4  pk4   vcn   xr4   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5         as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm4 replica, 1/10 scale
XMRP4  pk4   pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=5    l=4           as=1.45   ad=1.45   ps=10.58  pd=10.58  $ gm4 replica load, lvt to sit near VCM

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
XMXB   ib    enb   vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMX1   ik1   enb   vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMX4   ik4   enb   vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMXN   vcn   enb   vss   vss  sky130_fd_pr__nfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMXP   pb    en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMXC   pc    en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMXP1  pk1   en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch
XMXP4  pk4   en    vdd   vdd  sky130_fd_pr__pfet_01v8       w=1    l=0.15        as=0.29   ad=0.29   ps=2.58   pd=2.58   $ off switch

* ----------------------------------------------------------------------------
* Gm1, ports to node A
* ----------------------------------------------------------------------------
XMT1   t1    ik1   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=40  as=1.16   ad=1.16   ps=8.58   pd=8.58   $ tail, 4 x ik1
XM1A   x1a   p1    t1    vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1    m=8   as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm1 150 uS, strong inversion
XMM1   vdd   vcn   x1a   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5  m=8   as=0.29   ad=0.29   ps=2.58   pd=2.58   $ dummy cascode, balances the pair
XM1B   x1    p2    t1    vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1    m=8   as=0.29   ad=0.29   ps=2.58   pd=2.58   $ matched to M1A
XMN1   na    vcn   x1    vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5  m=8   as=0.29   ad=0.29   ps=2.58   pd=2.58   $ cascode, lowers G_A
XMP1   na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8       w=5    l=2    m=8   as=1.45   ad=1.45   ps=10.58  pd=10.58  $ load, 2 x ik1

* ----------------------------------------------------------------------------
* Gm2, node B to node A
* ----------------------------------------------------------------------------
XMT2   t2    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1    m=50  as=0.58   ad=0.58   ps=4.58   pd=4.58   $ tail, 50 uA
XM2A   x2    nb    t2    vss  sky130_fd_pr__nfet_01v8_lvt   w=5    l=0.5  m=10  as=1.45   ad=1.45   ps=10.58  pd=10.58  $ gm2 300 uS, weak inversion
XM2B   vdd   vcm   t2    vss  sky130_fd_pr__nfet_01v8_lvt   w=5    l=0.5  m=10  as=1.45   ad=1.45   ps=10.58  pd=10.58  $ matched to M2A
XMN2   na    vcn   x2    vss  sky130_fd_pr__nfet_01v8_lvt   w=5    l=0.5  m=4   as=1.45   ad=1.45   ps=10.58  pd=10.58  $ cascode, lowers G_A
XMP2   na    pb    vdd   vdd  sky130_fd_pr__pfet_01v8       w=5    l=2    m=12  as=1.45   ad=1.45   ps=10.58  pd=10.58  $ load, 24 uA

* ----------------------------------------------------------------------------
* Gm3, node A to node B
* ----------------------------------------------------------------------------
XMT3   t3    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=2    l=1    m=4   as=0.58   ad=0.58   ps=4.58   pd=4.58   $ tail, 4 uA
XM3A   vdd   na    t3    vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ gm3 21 uS, weak inversion
XM3B   x3    vcm   t3    vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ matched to M3A
XMN3   nb    vcn   x3    vss  sky130_fd_pr__nfet_01v8_lvt   w=4    l=1           as=1.16   ad=1.16   ps=8.58   pd=8.58   $ cascode, G_B under 0.2 uS
XMC3   nb    pc    c3    vdd  sky130_fd_pr__pfet_01v8       w=6    l=1           as=1.74   ad=1.74   ps=12.58  pd=12.58  $ cascode, G_B under 0.2 uS
XMP3   c3    pb    vdd   vdd  sky130_fd_pr__pfet_01v8       w=5    l=2           as=1.45   ad=1.45   ps=10.58  pd=10.58  $ load, 2 uA

* ----------------------------------------------------------------------------
* Node A damping
* ----------------------------------------------------------------------------
XMTA   ta    ib    vss   vss  sky130_fd_pr__nfet_01v8       w=1.2  l=1           as=0.348  ad=0.348  ps=2.98   pd=2.98   $ tail, 0.5 uA
XMAA   na    na    ta    vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=2           as=0.58   ad=0.58   ps=4.58   pd=4.58   $ G_A 3 uS, tracks gm2 and gm3
XMAB   vdd   vcm   ta    vss  sky130_fd_pr__nfet_01v8_lvt   w=2    l=2           as=0.58   ad=0.58   ps=4.58   pd=4.58   $ matched to MAA
XMPA   na    pb    vdd   vdd  sky130_fd_pr__pfet_01v8       w=0.6  l=2           as=0.174  ad=0.174  ps=1.78   pd=1.78   $ load, about 0.3 uA

* ----------------------------------------------------------------------------
* Gm4, node A to ports
* ----------------------------------------------------------------------------
XMT4   t4    ik4   vss   vss  sky130_fd_pr__nfet_01v8       w=4    l=2    m=50  as=1.16   ad=1.16   ps=8.58   pd=8.58   $ tail, 5 x ik4
XM4A   x4a   na    t4    vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1    m=10  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ gm4 170 uS, strong inversion
XM4B   x4b   vcm   t4    vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=1    m=10  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ matched to M4A
XMN4A  p1    vcn   x4a   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5  m=10  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ cascode, isolates p1 from p2
XMN4B  p2    vcn   x4b   vss  sky130_fd_pr__nfet_01v8_lvt   w=1    l=0.5  m=10  as=0.29   ad=0.29   ps=2.58   pd=2.58   $ cascode, isolates p1 from p2
XMP4A  p1    pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=5    l=4    m=10  as=1.45   ad=1.45   ps=10.58  pd=10.58  $ load to p1, 2.5 x ik4
XMP4B  p2    pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt   w=5    l=4    m=10  as=1.45   ad=1.45   ps=10.58  pd=10.58  $ load to p2, 2.5 x ik4

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
* Only C1 is precharged. Node A settles by itself within a few hundred ns,
* and tying it to VCM while the loads start up dumps tens of uA into VCM.
XMSB1  nb    pre   vcm   vss  sky130_fd_pr__nfet_01v8       w=2    l=0.15        as=0.58   ad=0.58   ps=4.58   pd=4.58   $ charges C1 in under 1 us
XMSB2  nb    preb  vcm   vdd  sky130_fd_pr__pfet_01v8       w=2    l=0.15        as=0.58   ad=0.58   ps=4.58   pd=4.58   $ charges C1 in under 1 us

* ----------------------------------------------------------------------------
* C1, 10 pF
* ----------------------------------------------------------------------------
XC1a  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1b  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1c  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1d  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
CWA   na    vss   20f $ estimated wire load
CWB   nb    vss   50f $ estimated wire load
CW1   p1    vss   30f $ estimated wire load
CW2   p2    vss   30f $ estimated wire load

.ends cmult_core
