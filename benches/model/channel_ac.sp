channel_ac -- channel response on transistors, as the ac bench takes it
* ============================================================================
* channel_ac.sp  --  transistor response for the model comparison
* ============================================================================
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/enabled.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
ac dec 200 10k 10meg
let response = v(out)
wrdata channel_ac.txt response
.endc
.end
