// ============================================================================
// channel.va  --  behavioural model of the receive channel
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module channel(inp, out, vss);
    inout inp, out, vss;
    electrical inp, out, vss;
    electrical csa_pole, csa_out, node_a, node_b, port2, shunt, sum, amp_pole, servo;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // levels
    parameter real vmid        = 0.9      from (0:inf);
    parameter real out_high    = 1.5      from (0:inf);
    parameter real out_low     = 0.3      from (0:inf);
    parameter real knee        = 0.01     from (0:inf);

    // charge amplifier
    parameter real csa_gain    = 5000     from (1:inf);
    parameter real csa_gbw     = 90e6     from (0:inf);
    parameter real csa_rout    = 100      from (0:inf);
    parameter real cf          = 10e-12   from (0:inf);
    parameter real rf          = 2e6      from (0:inf);

    // multiplier, Gm1 to Gm4 around C1
    parameter real c1          = 10e-12   from (0:inf);
    parameter real gm1         = 280e-6   from (0:inf);
    parameter real vlin1       = 0.1      from (0:inf);
    parameter real gm2         = 540e-6   from (0:inf);
    parameter real gm3         = 17e-6    from (0:inf);
    parameter real gm4         = 140e-6   from (0:inf);
    parameter real ca          = 0.5e-12  from [0:inf);
    parameter real ga          = 3e-6     from [0:inf);
    parameter real gb          = 0.1e-6   from [0:inf);
    parameter real cport1      = 0        from (-inf:inf);
    parameter real gport1      = 0        from (-inf:inf);
    parameter real cport2      = 0        from (-inf:inf);
    parameter real gport2      = 0        from (-inf:inf);

    // shaper
    parameter real r1          = 18.8e3   from (0:inf);
    parameter real cp2         = 2e-12    from (0:inf);
    parameter real rp2         = 9e3      from (0:inf);
    parameter real rf2         = 189e3    from (0:inf);
    parameter real cf2         = 3.69e-12 from (0:inf);
    parameter real amp_gain    = 660      from (1:inf);
    parameter real amp_gbw     = 44e6     from (0:inf);
    parameter real buffer_gain = 0.87     from (0:inf);
    parameter real buffer_rout = 100      from (0:inf);

    // servo, slow mode
    parameter real servo_rate  = 0.075    from [0:inf);
    parameter real servo_g     = 0        from (-inf:inf);
    parameter real servo_c     = 0        from (-inf:inf);

    // The servo integrator state is kept in volts over this time scale, so
    // that it stays well above the simulator's voltage tolerance.
    localparam real servo_scale = 1e-6;

    real vd, i1, drive, high_excess, low_excess, vbuffer;

    analog begin
        // --------------------------------------------------------------------
        // Charge amplifier
        // --------------------------------------------------------------------
        // single pole, inverting, around the input at vmid
        I(csa_pole) <+ V(csa_pole) + csa_gain*(V(inp) - vmid)
                       + ddt(V(csa_pole))*csa_gain/(`M_TWO_PI*csa_gbw);
        I(csa_out)  <+ (V(csa_out) - vmid - V(csa_pole))/csa_rout;
        I(csa_out, inp) <+ cf*ddt(V(csa_out, inp)) + V(csa_out, inp)/rf;

        // --------------------------------------------------------------------
        // Multiplier, Ceq = gm1 gm4 / (gm2 gm3) C1
        // --------------------------------------------------------------------
        // Gm1 senses the port difference into node A, Gm2 returns node B to
        // node A, Gm3 charges C1 from node A, and Gm4 drives the ports.
        vd = V(csa_out, port2);
        i1 = gm1*vlin1*tanh(vd/vlin1);
        I(node_a) <+ ca*ddt(V(node_a)) + ga*V(node_a) - i1 + gm2*V(node_b);
        I(node_b) <+ c1*ddt(V(node_b)) + gb*V(node_b) - gm3*V(node_a);
        I(csa_out) <+ gm4*V(node_a);
        I(port2)   <+ -gm4*V(node_a);

        // port admittances to ground
        I(csa_out) <+ cport1*ddt(V(csa_out)) + gport1*(V(csa_out) - vmid);
        I(port2)   <+ cport2*ddt(V(port2)) + gport2*(V(port2) - vmid);

        // --------------------------------------------------------------------
        // Shaper
        // --------------------------------------------------------------------
        I(port2, sum)   <+ V(port2, sum)/r1;
        I(port2, shunt) <+ cp2*ddt(V(port2, shunt));
        I(shunt)        <+ V(shunt)/rp2;

        // Miller amplifier, single pole
        I(amp_pole) <+ V(amp_pole) + amp_gain*(V(sum) - vmid)
                       + ddt(V(amp_pole))*amp_gain/(`M_TWO_PI*amp_gbw);

        // buffer with smooth output limits
        drive = vmid + buffer_gain*V(amp_pole);
        high_excess = max(drive - out_high, 0) + knee*ln(1 + exp(-abs(drive - out_high)/knee));
        low_excess  = max(out_low - drive, 0) + knee*ln(1 + exp(-abs(out_low - drive)/knee));
        vbuffer = drive - high_excess + low_excess;
        I(out) <+ (V(out) - vbuffer)/buffer_rout;

        I(out, sum) <+ V(out, sum)/rf2 + cf2*ddt(V(out, sum));

        // --------------------------------------------------------------------
        // DC servo, slow mode
        // --------------------------------------------------------------------
        I(servo) <+ servo_scale*ddt(V(servo)) - (V(out) - vmid);
        I(sum)   <+ -servo_rate*servo_scale*V(servo)
                    - servo_g*(V(out) - vmid) - servo_c*ddt(V(out));
    end
endmodule
