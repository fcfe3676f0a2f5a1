* ============================================================================
* receiver.spice  --  channel with transducer, test charge and ADC load
* ============================================================================
.subckt receiver test out iref en k0 k1 k2 k3 rst_in pre_in fast_in
+ az_short_in az_sample_in ref_keep_in ref_touch_in conn_in vdd vss

* test charge, 1 pC per volt of the test source
Rtest   test    test_r  50
Ctest   test_r  inp     1p

Xpiezo  inp vss transducer
Xchan   inp out iref en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+       az_sample_in ref_keep_in ref_touch_in conn_in vdd vss channel
Cadc    out vss 5p

.ends receiver
