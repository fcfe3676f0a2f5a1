// ============================================================================
// wake_sequencer.sv  --  enable-to-ready wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int FAST_START   = 4,
    parameter int AZ_START     = 10,
    parameter int AZ_SAMPLE    = 18,
    parameter int LAND_START   = 19,
    parameter int TOUCH_START  = 24,
    parameter int CONNECT      = 36,
    parameter int FAST_END     = 48,
    parameter int RELEASE      = 51,
    parameter int READY        = 76
) (
    input  logic clk,
    input  logic en,
    output logic rst,
    output logic pre,
    output logic fast,
    output logic az_short,
    output logic az_sample,
    output logic ref_keep,
    output logic ref_touch,
    output logic conn,
    output logic ready
);

    localparam int WIDTH = $clog2(READY + 1);

    logic             sync_first;
    logic             sync_second;
    logic             gate_open;
    logic             gated_clk;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    // enable synchroniser
    // The only flops on the free-running clock. en is the asynchronous clear
    // of every flop, so dropping en returns every control to its down state.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // clock gate
    // Latch open while clk is low, so gated_clk has no partial pulses. The
    // phase flops stop once ready is reached, and never run while down.
    always_latch begin
        if (!clk)
            gate_open = sync_second && (count != WIDTH'(READY));
    end

    assign gated_clk = clk & gate_open;

    // phase counter
    assign next = count + 1'b1;

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en)
            count <= '0;
        else
            count <= next;
    end

    // registered controls
    // pre also connects the VCM buffer to vref, so it stays low until the
    // synchronised enable. An enable pulse shorter than a clock then never
    // drives vref from a buffer that has not started.
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            rst       <= 1'b1;
            pre       <= 1'b0;
            fast      <= 1'b0;
            az_short  <= 1'b0;
            az_sample <= 1'b0;
            ref_keep  <= 1'b0;
            ref_touch <= 1'b0;
            conn      <= 1'b0;
            ready     <= 1'b0;
        end else begin
            rst       <= (next < WIDTH'(AZ_START)) ||
                         (next >= WIDTH'(LAND_START) && next < WIDTH'(RELEASE));
            pre       <= next < WIDTH'(LAND_START);
            fast      <= next >= WIDTH'(FAST_START) && next < WIDTH'(FAST_END);
            az_short  <= next >= WIDTH'(AZ_START) && next < WIDTH'(LAND_START);
            az_sample <= next >= WIDTH'(AZ_START) && next < WIDTH'(AZ_SAMPLE);
            ref_keep  <= next >= WIDTH'(LAND_START) && next < WIDTH'(TOUCH_START);
            ref_touch <= next >= WIDTH'(TOUCH_START) && next < WIDTH'(CONNECT);
            conn      <= next >= WIDTH'(CONNECT);
            ready     <= next >= WIDTH'(READY);
        end
    end

endmodule
