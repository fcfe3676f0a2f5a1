tune  --  centre frequency over the 16 K codes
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
let centre = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 100 20k 5meg
  let gain = mag(v(out))
  meas ac peak max gain
  let edge = peak/sqrt(2)
  meas ac f_low when gain=edge rise=1
  meas ac f_high when gain=edge fall=last
  let centre[$code] = sqrt(f_low*f_high)/1000
end

let f_lowest_khz = vecmin(centre)
let f_highest_khz = vecmax(centre)
let best_error_pct = vecmin(abs(centre - 200))/2
print f_lowest_khz
print f_highest_khz
print best_error_pct
.endc
.end
