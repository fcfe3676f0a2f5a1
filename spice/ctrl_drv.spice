* ============================================================================
* ctrl_drv.spice  --  sequencer output drivers
* ============================================================================
.subckt ctrl_drv rst_in pre_in fast_in rst pre fast vdd vss

* rst
Xrst_1n  rst_b rst_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ first stage, light load on the logic
Xrst_1p  rst_b rst_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrst_2n  rst   rst_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the reset switch gates
Xrst_2p  rst   rst_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pre
Xpre_1n  pre_b pre_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ first stage, light load on the logic
Xpre_1p  pre_b pre_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xpre_2n  pre   pre_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives precharge and bypass switches
Xpre_2p  pre   pre_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* fast
Xfast_1n fast_b fast_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ first stage, light load on the logic
Xfast_1p fast_b fast_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xfast_2n fast   fast_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the servo mode switches
Xfast_2p fast   fast_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends ctrl_drv
