tune  --  centre frequency over the 16 K codes
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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

* centre by code
setplot new
let code = vector(16)
let centre_khz = centre
setscale code
wrdata tune_centre.txt centre_khz
.endc
.end
