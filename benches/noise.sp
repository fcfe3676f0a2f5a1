noise  --  input-referred charge noise, transducer attached
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Iref  0    iref 10u
Ven   en   0 {vdd}
Vk0   k0   0 0
Vk1   k1   0 0
Vk2   k2   0 0
Vk3   k3   0 {vdd}
Vrst  rst_in  0 0
Vpre  pre_in  0 0
Vfast fast_in 0 0
Vtest test 0 dc 0 ac 1

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in vdd 0 receiver

.control
ac dec 100 10k 10meg
let gain = mag(v(out))
meas ac peak max gain

* The charge is referred through the peak gain, which is the figure a
* pulse-height reading uses.
noise v(out) Vtest dec 50 50k 1meg
setplot noise2
let qn_fc = onoise_total/ac1.peak*1000
print qn_fc
.endc
.end
