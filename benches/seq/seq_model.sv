// ============================================================================
// seq_model.sv  --  reference model of the wake-up sequence
// ============================================================================
`timescale 1ns / 1ps

package seq_phases;

    // phase boundaries in cycles
    localparam int FAST_START  = 4;
    localparam int AZ_START    = 10;
    localparam int AZ_SAMPLE   = 18;
    localparam int LAND_START  = 19;
    localparam int TOUCH_START = 24;
    localparam int CONNECT     = 36;
    localparam int FAST_END    = 48;
    localparam int RELEASE     = 51;
    localparam int READY       = 76;

    // control order {rst, pre, fast, az_short, az_sample, ref_keep, ref_touch, conn, ready}
    localparam logic [8:0] DOWN = 9'b1_0000_0000;

    function automatic string control_name(int bit_index);
        case (bit_index)
            8:       return "rst";
            7:       return "pre";
            6:       return "fast";
            5:       return "az_short";
            4:       return "az_sample";
            3:       return "ref_keep";
            2:       return "ref_touch";
            1:       return "conn";
            default: return "ready";
        endcase
    endfunction

    function automatic bit spans(int cycle, int first, int after_last);
        return cycle >= first && cycle < after_last;
    endfunction

    // Cycle 0 is the edge that completes the synchroniser. The controls are
    // registered on the gated clock, which first runs one edge later, so no
    // control leaves its down state before cycle 1.
    function automatic logic [8:0] expected(int cycle);
        int phase;

        if (cycle < 1)
            return DOWN;
        phase = cycle > READY ? READY : cycle;

        return {
            spans(phase, 1, AZ_START) || spans(phase, LAND_START, RELEASE),
            spans(phase, 1, LAND_START),
            spans(phase, FAST_START, FAST_END),
            spans(phase, AZ_START, LAND_START),
            spans(phase, AZ_START, AZ_SAMPLE),
            spans(phase, LAND_START, TOUCH_START),
            spans(phase, TOUCH_START, CONNECT),
            phase >= CONNECT,
            phase >= READY
        };
    endfunction

endpackage

module seq_model (
    input  logic       clk,
    input  logic       en,
    output logic [8:0] controls,
    output int         cycle
);

    int edges_high;

    // edges that see en high
    // The bench never moves en on a clock edge, so the sample has no race.
    always @(posedge clk)
        if (en === 1'b1)
            edges_high = edges_high + 1;

    always @(negedge en)
        edges_high = 0;

    initial edges_high = 0;

    assign cycle    = edges_high - 2;
    assign controls = seq_phases::expected(cycle);

endmodule
