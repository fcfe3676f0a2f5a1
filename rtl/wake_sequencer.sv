// ============================================================================
// wake_sequencer.sv  --  enable-to-ready wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module wake_sequencer #(
    parameter int HOLD_CYCLES    = 24,
    parameter int ACQUIRE_CYCLES = 16,
    parameter int SETTLE_CYCLES  = 24
) (
    input  logic clk,
    input  logic en,
    output logic rst,
    output logic pre,
    output logic fast,
    output logic ready
);

    localparam int RELEASE_COUNT = HOLD_CYCLES;
    localparam int SLOW_COUNT    = HOLD_CYCLES + ACQUIRE_CYCLES;
    localparam int READY_COUNT   = HOLD_CYCLES + ACQUIRE_CYCLES + SETTLE_CYCLES;
    localparam int WIDTH         = $clog2(READY_COUNT + 1);

    logic             sync_first;
    logic             sync_second;
    logic [WIDTH-1:0] count;

    // enable synchroniser
    // en is the asynchronous clear of every flop, so dropping en reasserts rst, pre and fast
    // at once. Its release reaches the counter only through the two synchroniser stages.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // phase counter
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (sync_second && count != WIDTH'(READY_COUNT))
            count <= count + 1'b1;
    end

    // registered outputs
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            rst   <= 1'b1;
            pre   <= 1'b1;
            fast  <= 1'b1;
            ready <= 1'b0;
        end else begin
            rst   <= !(sync_second && count >= WIDTH'(RELEASE_COUNT - 1));
            pre   <= !(sync_second && count >= WIDTH'(RELEASE_COUNT - 1));
            fast  <= !(sync_second && count >= WIDTH'(SLOW_COUNT - 1));
            ready <= sync_second && count >= WIDTH'(READY_COUNT - 1);
        end
    end

endmodule
