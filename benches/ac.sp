ac  --  channel response at the nominal code, transducer attached
.include $ROOT/benches/transducer.spice
.include $ROOT/benches/receiver.spice
.include $ROOT/spice/shaper.spice
.include $ROOT/spice/channel.spice

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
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
Vtest test 0 dc 0 ac 1

Xrx test out iref en k0 k1 k2 k3 rst_in pre_in fast_in vdd 0 receiver

.control
op
let out_dc_mv = abs(v(out) - v(vdd)/2)*1000
print out_dc_mv

ac dec 200 10k 10meg
let gain = mag(v(out))
meas ac peak max gain
let gain_vpc = peak
let edge = peak/sqrt(2)
meas ac f_low when gain=edge rise=1
meas ac f_high when gain=edge fall=last
let f0_khz = sqrt(f_low*f_high)/1000
print f0_khz
print gain_vpc
.endc
.end
