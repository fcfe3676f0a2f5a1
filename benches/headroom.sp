headroom  --  saturation margin of every signal-path stack
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
op

* Operating point of every MOS, judged by benches/headroom.py. altshow
* prints whole instance names, which the extracted core's devices need.
set altshow
show m : vds vdsat > headroom_op.txt
.endc
.end
