* ============================================================================
* channel.spice  --  receive channel top level
* ============================================================================
.subckt channel inp out iref en k0 k1 k2 k3 rst_in pre_in fast_in
+ az_short_in az_sample_in ref_keep_in ref_touch_in conn_in vdd vss

Xdrv    rst_in pre_in fast_in az_short_in az_sample_in ref_keep_in ref_touch_in
+       conn_in en rst pre fast az_sample short_b buf_b keep_b touch_b conn conn_b
+       vdd vss ctrl_drv
Xbias   iref en pre k0 k1 k2 k3 vcm vcm_csa ib_csa ib_amp ib_fvf ib_servo
+       ib_mult ik1 ik4 vdd vss bias
Xcsa    inp csa_out vcm vcm_csa rst conn conn_b az_sample short_b buf_b keep_b
+       touch_b ib_csa en vdd vss csa
Xshaper csa_out out vcm pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+       vdd vss shaper

* wire loads
Cw_csa_out csa_out vss 100f $ estimated wire load, CSA to multiplier
Cw_vcm     vcm     vss 200f $ estimated wire load, VCM distribution
Cw_vcm_csa vcm_csa vss 50f  $ estimated wire load

.ends channel
