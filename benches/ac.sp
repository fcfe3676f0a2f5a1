ac  --  channel response at the nominal code, transducer attached
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_dc_mv = abs(v(out) - v(vdd)/2)*1000
print out_dc_mv

ac dec 200 10k 10meg
let gain = mag(v(out))
wrdata ac_response.txt gain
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
