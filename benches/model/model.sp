model -- channel model with transducer, test charge and ADC load
* ============================================================================
* model.sp  --  channel model response and distortion record
* ============================================================================
* The compiled model is loaded by osdi in the run's start-up file, and
* its parameters come from the extraction of the same run.
.include $SIGNOFF_HEADER
.include $SIGNOFF_DIR/model_parameters.spice
.include $ROOT/benches/transducer.spice

* ----------------------------------------------------------------------------
* Test charge, transducer, model and load as in receiver.spice
* ----------------------------------------------------------------------------
Vtest   test    0       dc 0 ac 1 sin(0 0 200k)
Rtest   test    test_r  50
Ctest   test_r  inp     1p
Xpiezo  inp     0       transducer
Nchan   inp     out     0 channel_model
Cadc    out     0       5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* response, as the ac bench takes it
ac dec 200 10k 10meg
let response = v(out)
wrdata model_ac.txt response
let model_gain = mag(v(out))
meas ac gain_200k find model_gain at = 200k

* 0.6 Vpp at the output. The first 400 us let the transducer's motional
* branch (32 us ring-down) and the servo settle, and the 64 periods after
* them are taken on a 25 ns grid.
let amplitude = 0.3 / gain_200k
alter @vtest[sin] = [ 0 $&amplitude 200k ]
tran 25n 720u 0 25n
linearize v(out)
let record = v(out)
wrdata model_tran.txt record
.endc
.end
