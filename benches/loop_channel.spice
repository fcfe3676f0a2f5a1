* ============================================================================
* loop_channel.spice  --  channel with a test break at the Miller input
* ============================================================================
* Copies of the receiver, channel and shaper parents, apart from the break,
* which tests/test_loop_channel.py holds line for line to the originals.
* The Miller amplifier's inverting input is fed through a test source from
* the summing node, and a test current can be put into that input.

.subckt receiver_break test out iref en k0 k1 k2 k3 rst_in pre_in fast_in
+ az_short_in az_sample_in ref_keep_in ref_touch_in conn_in vdd vss vbrk=0 ibrk=0
Rtest   test    test_r  50
Ctest   test_r  inp     1p
Xpiezo  inp vss transducer
Xchan   inp out iref en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+       az_sample_in ref_keep_in ref_touch_in conn_in vdd vss channel_break
+       vbrk={vbrk} ibrk={ibrk}
Cadc    out vss 5p
.ends receiver_break

.subckt channel_break inp out iref en k0 k1 k2 k3 rst_in pre_in fast_in
+ az_short_in az_sample_in ref_keep_in ref_touch_in conn_in vdd vss vbrk=0 ibrk=0
Xdrv    rst_in pre_in fast_in az_short_in az_sample_in ref_keep_in ref_touch_in
+       conn_in en rst pre fast az_sample short_b buf_b keep_b touch_b conn conn_b
+       vdd vss ctrl_drv
Xbias   iref en pre k0 k1 k2 k3 vcm vcm_csa ib_csa ib_amp ib_fvf ib_servo
+       ib_mult ik1 ik4 vdd vss bias
Xcsa    inp csa_out vcm vcm_csa rst conn conn_b az_sample short_b buf_b keep_b
+       touch_b ib_csa en vdd vss csa
Xshaper csa_out out vcm pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+       vdd vss shaper_break vbrk={vbrk} ibrk={ibrk}
Cw_csa_out csa_out vss 100f
Cw_vcm     vcm     vss 200f
Cw_vcm_csa vcm_csa vss 50f
.ends channel_break

.subckt shaper_break in out vcm pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+ vdd vss vbrk=0 ibrk=0
Xmult   in  port2 vcm pre ik1 ik4 ib_mult en vdd vss cmult_core
XR1     port2 sum vss sky130_fd_pr__res_high_po w=1 l={r1_length}
XCp2    port2 psn sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side}
XRp2    psn   vss vss sky130_fd_pr__res_high_po w=1 l={rp2_length}
XMpd2   port2 en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xamp    gate vcm amp_out ib_amp en vdd vss shaper_amp
Xbuf    amp_out out ib_fvf en vdd vss fvf
XRf2    out sum vss sky130_fd_pr__res_high_po w=1 l={rf2_length}
XCf2    out sum sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}
Xservo  out vcm sum fast ib_servo en vdd vss servo
Cw_sum   sum   vss 100f
Cw_port2 port2 vss 50f
Cw_out   out   vss 100f

* break
Vbrk    gate sum dc 0 ac {vbrk}
Ibrk    vss  gate dc 0 ac {ibrk}
.ends shaper_break
