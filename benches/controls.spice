* ============================================================================
* controls.spice  --  supplies, code and controls of the enabled channel
* ============================================================================
* The sequencer's outputs are released and conn is high, so the channel sits
* at its enabled operating point after ready. Each receiver instance takes
* its own reference current.
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

.param code = 8
Vdd   vdd  0 {vdd}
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
