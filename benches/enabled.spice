* ============================================================================
* enabled.spice  --  channel enabled and settled, small-signal test source
* ============================================================================
* Supplies, reference and controls with the sequencer's outputs released, so
* the channel sits at its enabled operating point. The test source puts
* 1 pC per volt into inp.
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

.param code = 8
Vdd   vdd  0 {vdd}
Iref  0    iref 10u
Ven   en   0 {vdd}
Vk0   k0   0 {vdd*(code%2)}
Vk1   k1   0 {vdd*(floor(code/2)%2)}
Vk2   k2   0 {vdd*(floor(code/4)%2)}
Vk3   k3   0 {vdd*(floor(code/8)%2)}
Vrst  rst_in  0 0
Vpre  pre_in  0 0
Vfast fast_in 0 0
Vazs  az_short_in  0 0
Vazp  az_sample_in 0 0
Vkeep ref_keep_in  0 0
Vtch  ref_touch_in 0 0
Vconn conn_in      0 {vdd}
Vtest test 0 dc 0 ac 1

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in az_short_in
+   az_sample_in ref_keep_in ref_touch_in conn_in vdd 0 receiver
