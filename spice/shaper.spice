* ============================================================================
* shaper.spice  --  CR-RC shaper around the capacitance multiplier
* ============================================================================

* ----------------------------------------------------------------------------
* Shaper passives
* ----------------------------------------------------------------------------
* Global, so the loop benches load the amplifiers with the same values.
.param r1_length  = 54.0  $ 18.0 kOhm, centres f0 between the slow and fast corners
.param rf2_length = 555   $ 180 kOhm, splits the gain window between the slow 200 kHz and fast peak rows
.param cf2_side   = 42.8  $ 3.69 pF, tau2 = 0.69 us; raises f0 at slow, where the extracted Ceq put it under 160 kHz
.param cp2_side   = 31.6  $ 2 pF port-2 shunt, see below
.param rp2_length = 27    $ 9 kOhm in series with it

.subckt shaper in out vcm pre fast ik1 ik4 ib_mult ib_amp ib_fvf ib_servo en
+ vdd vss

* ----------------------------------------------------------------------------
* Series capacitor, multiplier
* ----------------------------------------------------------------------------
Xmult   in  port2 vcm pre ik1 ik4 ib_mult en vdd vss cmult_core
XR1     port2 sum vss sky130_fd_pr__res_high_po w=1 l={r1_length}
* Port 2 needs a low impedance above the band. Gm1 senses port 2 and Gm4
* drives it, so port 2, node A and R1 close a loop that crosses unity near
* 60 MHz; with the drawn core's wiring it has no margin and node A
* oscillates at 52 MHz. The shunt takes the crossing down to 20 to 30 MHz,
* and its resistor turns it into a zero there.
XCp2    port2 psn sky130_fd_pr__cap_mim_m3_1 w={cp2_side} l={cp2_side} $ 2 pF; 1 pF with 5 kOhm leaves 37 degrees at fast
XRp2    psn   vss vss sky130_fd_pr__res_high_po w=1 l={rp2_length} $ 9 kOhm; 5 kOhm leaves 49 degrees at fast
* While down, the lvt loads of Gm4 leak about 0.1 uA into port 2 at 125 C,
* and the port-2, sum and servo nodes float on it above vdd with their
* junctions forward biased. The switch holds them at vdd, where the wake-up
* starts from one known state.
XMpd2   port2 en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few mV at 0.1 uA; standard Vt, pA when open

* ----------------------------------------------------------------------------
* Amplifier, buffer and feedback
* ----------------------------------------------------------------------------
Xamp    sum vcm amp_out ib_amp en vdd vss shaper_amp
Xbuf    amp_out out ib_fvf en vdd vss fvf
XRf2    out sum vss sky130_fd_pr__res_high_po w=1 l={rf2_length}
XCf2    out sum sky130_fd_pr__cap_mim_m3_1 w={cf2_side} l={cf2_side}

* ----------------------------------------------------------------------------
* DC servo
* ----------------------------------------------------------------------------
Xservo  out vcm sum fast ib_servo en vdd vss servo

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_sum   sum   vss 100f $ estimated wire load, summing node
Cw_port2 port2 vss 50f  $ estimated wire load
Cw_out   out   vss 100f $ estimated wire load, route to the output pin

.ends shaper
