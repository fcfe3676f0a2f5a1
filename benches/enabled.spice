* ============================================================================
* enabled.spice  --  channel enabled and settled, small-signal test source
* ============================================================================
* The test source puts 1 pC per volt into inp.
.include $ROOT/benches/controls.spice

Iref  0    iref 10u
Vtest test 0 dc 0 ac 1

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+   az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver
