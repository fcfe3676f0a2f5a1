// ============================================================================
// seq_reset.sv  --  power-up test of the sequencer outputs
// ============================================================================
`timescale 1ns / 1ps

module seq_reset (
    output int   failures,
    output logic done
);

    import seq_phases::*;

    localparam realtime PERIOD   = 250ns;
    localparam realtime HOLD     = 2us;
    localparam int      CASES    = 3;
    localparam int      SHOWN    = 10;

    logic       clk     [CASES];
    logic       en      [CASES];
    logic [8:0] outputs [CASES];
    logic       running [CASES];
    int         finished;

    // one sequencer per power-up case
    for (genvar k = 0; k < CASES; k++) begin : power_case
        wake_sequencer dut (
            .clk       (clk[k]),
            .en        (en[k]),
            .rst       (outputs[k][8]),
            .pre       (outputs[k][7]),
            .fast      (outputs[k][6]),
            .az_short  (outputs[k][5]),
            .az_sample (outputs[k][4]),
            .ref_keep  (outputs[k][3]),
            .ref_touch (outputs[k][2]),
            .conn      (outputs[k][1]),
            .ready     (outputs[k][0])
        );

        always #(PERIOD / 2)
            if (running[k])
                clk[k] = ~clk[k];

        always @(outputs[k])
            if ($realtime > 0)
                check(k, "on a change");
    end

    function automatic string case_name(int k);
        case (k)
            0:       return "clock stopped low";
            1:       return "clock stopped high";
            default: return "clock running";
        endcase
    endfunction

    task automatic check(int k, string when);
        if ($isunknown(outputs[k])) begin
            failures++;
            if (failures <= SHOWN)
                $display("power-up failure at %0.1f ns, %s, %s: outputs %b",
                         $realtime, case_name(k), when, outputs[k]);
        end
    endtask

    task automatic check_down(int k);
        check(k, "held down");
        if (!$isunknown(outputs[k]) && outputs[k] !== DOWN) begin
            failures++;
            if (failures <= SHOWN)
                $display("power-up failure at %0.1f ns, %s: outputs %b, not the down state",
                         $realtime, case_name(k), outputs[k]);
        end
    endtask

    // Power-up at time 0. en is driven low by the procedural assignment below,
    // and the change from the unknown start value is the edge a rising supply
    // gives, so the asynchronous clear sees it.
    initial begin
        failures = 0;
        finished = 0;
        done     = 1'b0;
        foreach (en[k]) begin
            en[k]      = 1'b0;
            clk[k]     = k == 1;
            running[k] = k == 2;
        end
    end

    for (genvar k = 0; k < CASES; k++) begin : power_run
        initial begin
            #1ps;
            check_down(k);
            repeat (int'(HOLD / 10ns)) begin
                #10ns;
                check_down(k);
            end

            // first enable through ready, then down again
            running[k] = 1'b1;
            #(3 * PERIOD + 37ns);
            en[k] = 1'b1;
            repeat (READY + 10) begin
                #(PERIOD);
                check(k, "enabled");
            end
            if (outputs[k][0] !== 1'b1) begin
                failures++;
                $display("power-up failure, %s: ready low after %0d cycles", case_name(k), READY + 10);
            end
            en[k] = 1'b0;
            #1ps;
            check_down(k);
            repeat (8) begin
                #(PERIOD);
                check_down(k);
            end

            finished++;
            if (finished == CASES)
                done = 1'b1;
        end
    end

endmodule
