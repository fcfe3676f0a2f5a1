noise  --  input-referred charge noise, transducer attached
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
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
