* ============================================================================
* cmult_core.spice  --  Gm-C floating capacitance multiplier
* ============================================================================

.subckt cmult_core p1 p2 vcm pre ik1 ik4 ib en vdd vss

* ----------------------------------------------------------------------------
* Control inverters
* ----------------------------------------------------------------------------
XMIE1  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ inverter
XMIE2  enb   en    vss   vss  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  as=0.145   ad=0.145   ps=1.58    pd=1.58    $ inverter
XMIP1  preb  pre   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ inverter
XMIP2  preb  pre   vss   vss  sky130_fd_pr__nfet_01v8      w=0.5    l=0.15  as=0.145   ad=0.145   ps=1.58    pd=1.58    $ inverter

* ----------------------------------------------------------------------------
* Bias from ib
* ----------------------------------------------------------------------------
XMB0   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=20     l=1     as=5.8     ad=5.8     ps=40.58   pd=40.58   $ diode, 10 uA
XMB3   pc    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=2      l=1     as=0.58    ad=0.58    ps=4.58    pd=4.58    $ 1 uA into cascode bias
XMB4   pc    pc    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.5    l=4     as=0.145   ad=0.145   ps=1.58    pd=1.58    $ strong inversion, 0.2 V over the loads
XMVP   vcn   pc    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.5    l=4     as=0.145   ad=0.145   ps=1.58    pd=1.58    $ 1 uA, mirrors pc so vcn starts with ib
XMVD   vcn   vcn   tv    vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5    l=4     as=0.145   ad=0.145   ps=1.58    pd=1.58    $ strong inversion, 0.2 V over the pairs
XMVR   vdd   vcm   tv    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ tracks the pair source voltage
XMVT   tv    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ 2 uA sink

* ----------------------------------------------------------------------------
* Gm3 load replica
* ----------------------------------------------------------------------------
* The drains of each replica pair are joined, so that the pair mismatch
* cannot move the load current of Gm3 or Gm4 and reach the ports.
XMRT3  tr3   ib    vss   vss  sky130_fd_pr__nfet_01v8      w=12     l=8     as=3.48    ad=3.48    ps=24.58   pd=24.58   $ copy of MT3
XMRA3  xr3   vcm   tr3   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=2     as=2.9     ad=2.9     ps=20.58   pd=20.58   $ copy of M3A
XMRB3  xr3   vcm   tr3   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=2     as=2.9     ad=2.9     ps=20.58   pd=20.58   $ copy of M3B
XMRN3A pb    vcn   xr3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ copy of MN3
XMRN3B pb    vcn   xr3   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ copy of MN3
XMRC3A pb    pc    cr3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     as=1.74    ad=1.74    ps=12.58   pd=12.58   $ copy of MC3
XMRC3B pb    pc    cr3   vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     as=1.74    ad=1.74    ps=12.58   pd=12.58   $ copy of MC3
XMRP3A cr3   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=20    as=2.32    ad=2.32    ps=16.58   pd=16.58   $ copy of MP3, sets pb
XMRP3B cr3   pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=20    as=2.32    ad=2.32    ps=16.58   pd=16.58   $ copy of MP3, sets pb

* ----------------------------------------------------------------------------
* Gm4 load replica
* ----------------------------------------------------------------------------
XMK4   ik4   ik4   vss   vss  sky130_fd_pr__nfet_01v8      w=80     l=4     as=23.2    ad=23.2    ps=160.6   pd=160.6   $ diode, long for a stiff tail
XMRT4  tr4   ik4   vss   vss  sky130_fd_pr__nfet_01v8      w=70.5   l=4     as=20.445  ad=20.445  ps=141.58  pd=141.58  $ half of MT4, one load current
XMRA4  pk4   vcm   tr4   vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1.6   as=4.64    ad=4.64    ps=32.58   pd=32.58   $ copy of M4A
XMRB4  pk4   vcm   tr4   vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1.6   as=4.64    ad=4.64    ps=32.58   pd=32.58   $ copy of M4B
XMRP4  pk4   pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=9     as=4.64    ad=4.64    ps=32.58   pd=32.58   $ copy of MP4A, sets pk4

* ----------------------------------------------------------------------------
* Gm1 load replica
* ----------------------------------------------------------------------------
XMK1   ik1   ik1   vss   vss  sky130_fd_pr__nfet_01v8      w=40     l=4     as=11.6    ad=11.6    ps=80.58   pd=80.58   $ diode, long for a stiff tail
XMRT1  tr1   ik1   vss   vss  sky130_fd_pr__nfet_01v8      w=20     l=4     as=5.8     ad=5.8     ps=40.58   pd=40.58   $ gm1 replica, 1/4 scale
XMRA1  xa1   vcm   tr1   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.75  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ gm1 replica, 1/4 scale
XMRM1  vdd   vcn   xa1   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.5   as=0.58    ad=0.58    ps=4.58    pd=4.58    $ gm1 replica, 1/4 scale
XMRB1  xr1   vcm   tr1   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=0.75  as=1.16    ad=1.16    ps=8.58    pd=8.58    $ gm1 replica, 1/4 scale
XMRN1  pk1   vcn   xr1   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.5   as=0.58    ad=0.58    ps=4.58    pd=4.58    $ gm1 replica, 1/4 scale
XMRP1  pk1   pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, sets pk1

* ----------------------------------------------------------------------------
* Gm2 load replica
* ----------------------------------------------------------------------------
XMRT2  tr2   ib    vss   vss  sky130_fd_pr__nfet_01v8      w=10     l=1     as=2.9     ad=2.9     ps=20.58   pd=20.58   $ gm2 replica, 1/10 scale
XMRA2  xr2   vcm   tr2   vss  sky130_fd_pr__nfet_01v8_lvt  w=5      l=0.5   as=1.45    ad=1.45    ps=10.58   pd=10.58   $ gm2 replica, 1/10 scale
XMRB2  xb2   vcm   tr2   vss  sky130_fd_pr__nfet_01v8_lvt  w=5      l=0.5   as=1.45    ad=1.45    ps=10.58   pd=10.58   $ gm2 replica, 1/10 scale
XMRM2  vdd   vcn   xb2   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.5   as=0.58    ad=0.58    ps=4.58    pd=4.58    $ gm2 replica, 1/10 scale
XMRN2  pb2   vcn   xr2   vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=0.5   as=0.58    ad=0.58    ps=4.58    pd=4.58    $ gm2 replica, 1/10 scale
XMRP2  pb2   pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, sets pb2

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
XMXB   ib    enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMX1   ik1   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMX4   ik4   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXN   vcn   enb   vss   vss  sky130_fd_pr__nfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXP   pb    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXQ   pb2   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXC   pc    en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXP1  pk1   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch
XMXP4  pk4   en    vdd   vdd  sky130_fd_pr__pfet_01v8      w=1      l=0.15  as=0.29    ad=0.29    ps=2.58    pd=2.58    $ off switch

* ----------------------------------------------------------------------------
* Gm1, ports to node A
* ----------------------------------------------------------------------------
XMT1   t1    ik1   vss   vss  sky130_fd_pr__nfet_01v8      w=120    l=4     as=34.8    ad=34.8    ps=240.6   pd=240.6   $ tail, 2 x ik1
XM1A   x1a   p1    t1    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=0.75  as=4.64    ad=4.64    ps=32.58   pd=32.58   $ gm1 280 uS, 15 uA, moderate inversion
XMM1   vdd   vcn   x1a   vss  sky130_fd_pr__nfet_01v8_lvt  w=8      l=0.5   as=2.32    ad=2.32    ps=16.58   pd=16.58   $ dummy cascode, balances the pair
XM1B   x1    p2    t1    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=0.75  as=4.64    ad=4.64    ps=32.58   pd=32.58   $ matched to M1A
XMN1   na    vcn   x1    vss  sky130_fd_pr__nfet_01v8_lvt  w=8      l=0.5   as=2.32    ad=2.32    ps=16.58   pd=16.58   $ cascode, lowers G_A
XMP1A  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP1B  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP1C  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP1D  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP1E  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP1F  na    pk1   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA

* ----------------------------------------------------------------------------
* Gm2, node B to node A
* ----------------------------------------------------------------------------
XMT2   t2    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=100    l=1     as=29      ad=29      ps=200.6   pd=200.6   $ tail, 50 uA, 1 uA per 2 um
XM2A   x2    nb    t2    vss  sky130_fd_pr__nfet_01v8_lvt  w=50     l=0.5   as=14.5    ad=14.5    ps=100.6   pd=100.6   $ gm2 540 uS, weak inversion
XM2B   x2b   vcm   t2    vss  sky130_fd_pr__nfet_01v8_lvt  w=50     l=0.5   as=14.5    ad=14.5    ps=100.6   pd=100.6   $ matched to M2A
XMM2   vdd   vcn   x2b   vss  sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.5   as=5.8     ad=5.8     ps=40.58   pd=40.58   $ dummy cascode, balances the pair
XMN2   na    vcn   x2    vss  sky130_fd_pr__nfet_01v8_lvt  w=20     l=0.5   as=5.8     ad=5.8     ps=40.58   pd=40.58   $ cascode, lowers G_A
XMP2A  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2B  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2C  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2D  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2E  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2F  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2G  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2H  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2I  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA
XMP2J  na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=3      l=3     as=0.87    ad=0.87    ps=6.58    pd=6.58    $ load unit, 2.5 uA

* ----------------------------------------------------------------------------
* Gm3, node A to node B
* ----------------------------------------------------------------------------
XMT3   t3    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=12     l=8     as=3.48    ad=3.48    ps=24.58   pd=24.58   $ tail 1.74 uA, long for low gm/I
XM3A   x3a   na    t3    vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=2     as=2.9     ad=2.9     ps=20.58   pd=20.58   $ gm3 21 uS, 0.87 uA, weak inversion
XMM3   vdd   vcn   x3a   vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ dummy cascode, balances the pair
XM3B   x3    vcm   t3    vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=2     as=2.9     ad=2.9     ps=20.58   pd=20.58   $ matched to M3A
XMN3   nb    vcn   x3    vss  sky130_fd_pr__nfet_01v8_lvt  w=4      l=1     as=1.16    ad=1.16    ps=8.58    pd=8.58    $ cascode, G_B under 0.2 uS
XMC3   nb    pc    c3    vdd  sky130_fd_pr__pfet_01v8_lvt  w=6      l=1     as=1.74    ad=1.74    ps=12.58   pd=12.58   $ cascode, lvt for headroom at slow
XMP3   c3    pb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=8      l=20    as=2.32    ad=2.32    ps=16.58   pd=16.58   $ load, long for low gm/I

* ----------------------------------------------------------------------------
* Node A damping
* ----------------------------------------------------------------------------
XMTA   ta    ib    vss   vss  sky130_fd_pr__nfet_01v8      w=0.98   l=2     as=0.2842  ad=0.2842  ps=2.54    pd=2.54    $ tail, 0.29 uA, raised with gm3 to hold the tank Q
XMAA   na    na    ta    vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=2     as=0.58    ad=0.58    ps=4.58    pd=4.58    $ G_A 3.1 uS, tracks gm2 and gm3
XMAB   vdd   vcm   ta    vss  sky130_fd_pr__nfet_01v8_lvt  w=2      l=2     as=0.58    ad=0.58    ps=4.58    pd=4.58    $ matched to MAA
XMPA   na    pb2   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.6    l=4     as=0.174   ad=0.174   ps=1.78    pd=1.78    $ load, about 0.3 uA

* ----------------------------------------------------------------------------
* Gm4, node A to ports
* ----------------------------------------------------------------------------
XMT4   t4    ik4   vss   vss  sky130_fd_pr__nfet_01v8      w=141    l=4     as=40.89   ad=40.89   ps=282.58  pd=282.58  $ tail, 1.76 x ik4, raised with gm3 so K stays
XM4A   x4a   na    t4    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1.6   as=4.64    ad=4.64    ps=32.58   pd=32.58   $ gm4 158 uS, 8.7 uA, moderate inversion
XM4B   x4b   vcm   t4    vss  sky130_fd_pr__nfet_01v8_lvt  w=16     l=1.6   as=4.64    ad=4.64    ps=32.58   pd=32.58   $ matched to M4A
XMN4A  p1    vcn   x4a   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5   as=2.9     ad=2.9     ps=20.58   pd=20.58   $ cascode, isolates p1 from p2
XMN4B  p2    vcn   x4b   vss  sky130_fd_pr__nfet_01v8_lvt  w=10     l=0.5   as=2.9     ad=2.9     ps=20.58   pd=20.58   $ cascode, isolates p1 from p2
XMP4A  p1    pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=9     as=4.64    ad=4.64    ps=32.58   pd=32.58   $ load, long for low gm/I
XMP4B  p2    pk4   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  w=16     l=9     as=4.64    ad=4.64    ps=32.58   pd=32.58   $ load, long for low gm/I

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
XMSB1  nb    pre   vcm   vss  sky130_fd_pr__nfet_01v8      w=2      l=0.15  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ charges C1 in under 1 us
XMSB2  nb    preb  vcm   vdd  sky130_fd_pr__pfet_01v8      w=2      l=0.15  as=0.58    ad=0.58    ps=4.58    pd=4.58    $ charges C1 in under 1 us

* ----------------------------------------------------------------------------
* C1, 10 pF
* ----------------------------------------------------------------------------
XC1a  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1b  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1c  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each
XC1d  nb    vss   sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ C1, 2.5 pF each

* The estimated wire loads on na, nb, p1 and p2 were taken out when the core
* was drawn, because the benches now simulate its extracted layout.

.ends cmult_core
