* ============================================================================
* ctrl_drv.spice  --  sequencer output drivers
* ============================================================================
.subckt ctrl_drv rst_in pre_in fast_in az_short_in az_sample_in ref_keep_in
+ ref_touch_in conn_in en rst pre fast az_sample short_b buf_b keep_b touch_b
+ conn conn_b vdd vss

* ----------------------------------------------------------------------------
* Synchronised enable
* ----------------------------------------------------------------------------
* sync is set by the first pre and cleared by en low. A latch is used rather
* than an or of the phase outputs, whose hand-overs at cycles 19, 24 and 36
* could glitch the input short. An enable pulse shorter than the
* synchroniser never sets it. conn also sets it, so that the latch has one
* operating point with the channel connected, where pre is low.
Xsy_na   sync    en_b   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of en_b and sync_b, clear wins
Xsy_nb   sync    sync_b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xsy_pa   sync    en_b   sy_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ stacked pair of the nor
Xsy_pb   sy_x    sync_b vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
Xsyb_na  sync_b  pre_in  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of pre, conn and sync, set
Xsyb_nc  sync_b  conn_in vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xsyb_nb  sync_b  sync    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xsyb_pa  sync_b  pre_in  syb_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ stack of three in the nor
Xsyb_pc  syb_x   conn_in syb_y vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
Xsyb_pb  syb_y   sync    vdd   vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* ----------------------------------------------------------------------------
* Buffered controls
* ----------------------------------------------------------------------------
* rst = rst_in and sync, so the reset and stand-in switches stay open
* until the synchronised enable
Xrst_1na rst_b rst_in rst_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pair of the nand
Xrst_1nb rst_x sync   vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrst_1pa rst_b rst_in vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xrst_1pb rst_b sync   vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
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

* az_sample
Xazs_1n  azs_b az_sample_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xazs_1p  azs_b az_sample_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xazs_2n  az_sample azs_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one minimum switch and its inverter
Xazs_2p  az_sample azs_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* conn, both phases for the isolation and stand-in switches
Xconn_1n conn_b conn_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xconn_1p conn_b conn_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xconn_2n conn   conn_b  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 150 fF of switch gates
Xconn_2p conn   conn_b  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ----------------------------------------------------------------------------
* Reference switch gates, active low
* ----------------------------------------------------------------------------
* The buffer switch waits for pre and the input short for sync, both of
* which rise after the synchroniser, so the input pair's gate charge lands
* on Cref first and the buffer restores it. While down and until sync, vref
* floats on Cref and inx is shorted to it.
Xen_n    en_b  en     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xen_p    en_b  en     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* buf_b = not (pre and en)
Xbuf_na  buf_b pre_in buf_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pair of the nand
Xbuf_nb  buf_x en     vss   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xbuf_pa  buf_b pre_in vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xbuf_pb  buf_b en     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* short_b = not (az_short or not sync)
Xsh_na   short_b az_short_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xsh_nb   short_b sync_b      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xsh_pa   short_b az_short_in sh_x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ stacked pair of the nor
Xsh_pb   sh_x    sync_b      vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* keep_b, touch_b
Xkeep_n  keep_b  ref_keep_in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xkeep_p  keep_b  ref_keep_in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xtouch_n touch_b ref_touch_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xtouch_p touch_b ref_touch_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

.ends ctrl_drv
