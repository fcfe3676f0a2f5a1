// ============================================================================
// seq_bench.sv  --  self-checking testbench of the wake-up sequencer
// ============================================================================
`timescale 1ns / 1ps

module seq_bench;

    import seq_phases::*;

    localparam realtime PERIOD       = 250ns;
    localparam int      SHOWN        = 20;
    localparam realtime TIME_LIMIT   = 5ms;
    localparam int      OFFSET_COUNT = 6;

    logic       clk = 1'b0;
    logic       en;
    logic [8:0] actual;
    logic [8:0] model;
    int         cycle;
    int         failures;
    int         samples;
    int         reset_failures;
    logic       reset_done;
    realtime    last_rise;
    realtime    last_fall;
    realtime    gated_rise;

    always #(PERIOD / 2) clk = ~clk;

    wake_sequencer dut (
        .clk       (clk),
        .en        (en),
        .rst       (actual[8]),
        .pre       (actual[7]),
        .fast      (actual[6]),
        .az_short  (actual[5]),
        .az_sample (actual[4]),
        .ref_keep  (actual[3]),
        .ref_touch (actual[2]),
        .conn      (actual[1]),
        .ready     (actual[0])
    );

    seq_model reference (
        .clk      (clk),
        .en       (en),
        .controls (model),
        .cycle    (cycle)
    );

    seq_reset power_up (
        .failures (reset_failures),
        .done     (reset_done)
    );

    // en offsets after a rising clock edge
    function automatic realtime offset(int index);
        case (index % OFFSET_COUNT)
            0:       return 0.5ns;
            1:       return 37.0ns;
            2:       return 124.5ns;
            3:       return 125.5ns;
            4:       return 211.0ns;
            default: return 249.5ns;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------
    task automatic compare(string where);
        samples++;
        if (actual !== model) begin
            failures++;
            if (failures <= SHOWN)
                for (int i = 8; i >= 0; i--)
                    if (actual[i] !== model[i])
                        $display("mismatch at %0.1f ns (%s, cycle %0d): %s is %b, model %b",
                                 $realtime, where, cycle, control_name(i), actual[i], model[i]);
        end
    endtask

    always @(negedge clk)
        compare("mid-cycle");

    always @(en) begin
        #1ps;
        compare(en ? "after en rise" : "after en fall");
    end

    // changes only on a clock edge or the fall of en
    always @(posedge clk) last_rise = $realtime;
    always @(negedge en)  last_fall = $realtime;

    always @(actual)
        if ($realtime > 0 && $realtime != last_rise && $realtime != last_fall) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.1f ns: controls moved away from any clock edge or en fall",
                         $realtime);
        end

    // full-width pulses on the gated clock
    always @(posedge dut.gated_clk) gated_rise = $realtime;

    always @(negedge dut.gated_clk)
        if ($realtime > 0 && $realtime - gated_rise != PERIOD / 2) begin
            failures++;
            if (failures <= SHOWN)
                $display("mismatch at %0.1f ns: gated clock pulse of %0.1f ns", $realtime,
                         $realtime - gated_rise);
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // en rises at rise_offset after an edge, sees high_edges edges, and falls
    // at fall_offset after the last of them. It then stays low for low_edges.
    task automatic pulse(realtime rise_offset, int high_edges, realtime fall_offset, int low_edges);
        @(posedge clk);
        #(rise_offset);
        en = 1'b1;
        if (high_edges > 0) begin
            repeat (high_edges) @(posedge clk);
            #(fall_offset);
        end else begin
            #(fall_offset - rise_offset);
        end
        en = 1'b0;
        repeat (low_edges) @(posedge clk);
    endtask

    initial begin
        en             = 1'b0;
        failures       = 0;
        samples        = 0;
        last_rise      = -1.0;
        last_fall      = -1.0;
        repeat (4) @(posedge clk);

        // full sequence at each enable offset
        for (int i = 0; i < OFFSET_COUNT; i++)
            pulse(offset(i), READY + 40, offset(i + 3), 6);

        // fall in every cycle up to past ready
        for (int edges = 1; edges <= READY + 6; edges++)
            pulse(offset(edges), edges, offset(edges / OFFSET_COUNT), 2 + edges % 3);

        // pulses shorter than a clock
        pulse(37.0ns, 0, 211.0ns, 3);
        pulse(0.5ns, 0, 249.5ns, 3);
        pulse(211.0ns, 1, 37.0ns, 3);
        pulse(249.5ns, 1, 0.5ns, 3);

        // two edges, falling before or after the gate opens
        pulse(211.0ns, 2, 37.0ns, 3);
        pulse(211.0ns, 2, 211.0ns, 3);

        // re-enable within the same clock after a fall
        pulse(37.0ns, 30, 37.0ns, 0);
        #50ns;
        en = 1'b1;
        repeat (READY + 10) @(posedge clk);
        #124.5ns;
        en = 1'b0;
        repeat (3) @(posedge clk);

        // re-enable one edge after a fall in every phase
        for (int i = 0; i < OFFSET_COUNT; i++)
            pulse(offset(i), 12 * i + 3, offset(5 - i), 1);
        pulse(offset(2), READY + 5, offset(4), 4);

        // long enable past ready
        pulse(124.5ns, 20 * READY, 125.5ns, 10);

        wait (reset_done === 1'b1);
        $display("seq_bench: %0d samples compared, %0d power-up failures", samples, reset_failures);
        $display("seq_bench: end of bench");
        $display("failures = %0d", failures + reset_failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "seq_bench: simulation time limit reached before the end of bench");
    end

endmodule
