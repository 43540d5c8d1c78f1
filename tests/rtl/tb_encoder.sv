// =============================================================================
// tb_encoder.sv -- sign and scale of the pair error
// =============================================================================
`timescale 1ps/1fs

module tb_encoder;

    logic              clk = 1'b0;
    logic              rst_n;
    logic [7:0]        arb;
    logic              swap;
    logic              valid;
    logic signed [5:0] error;

    ce_encoder dut (.*);

    always #1000 clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    // One pair: decisions of the swap-0 detection, then of the swap-1 one
    task automatic pair(input string name, input logic [7:0] direct,
                        input logic [7:0] crossed, input int expected);
        if (swap !== 1'b0)
            fail($sformatf("%s: pair starts with swap %b", name, swap));
        arb = direct;
        @(posedge clk);
        #1;
        arb = crossed;
        #1;
        if (valid !== 1'b1)
            fail($sformatf("%s: no valid flag at the end of the pair", name));
        if (error !== 6'(expected))
            fail($sformatf("%s: error %0d, expected %0d", name, error, expected));
        else
            $display("%-22s error %3d", name, error);
        @(posedge clk);
        #1;
        if (valid !== 1'b0)
            fail($sformatf("%s: valid flag in the swap-0 cycle", name));
    endtask

    // Decisions of eight arbiters for a feedback delay, in ps
    function automatic logic [7:0] decide(input real late_ps, input logic crossed);
        real offset_ps [8] = '{-2.4, -1.6, -0.9, -0.3, 0.2, 0.8, 1.5, 2.6};
        logic [7:0] decisions;
        for (int k = 0; k < 8; k++)
            decisions[k] = crossed ? (-late_ps > offset_ps[k]) : (late_ps > offset_ps[k]);
        return decisions;
    endfunction

    initial begin
        arb   = 8'd0;
        rst_n = 1'b0;
        #3500;
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        if (swap !== 1'b1)
            fail("swap does not toggle");
        @(posedge clk);
        #1;

        // Fixed patterns
        pair("late_saturated",  8'hff, 8'h00,  16);
        pair("early_saturated", 8'h00, 8'hff, -16);
        pair("late_partial",    8'h0f, 8'h01,   6);
        pair("early_partial",   8'h01, 8'h0f,  -6);
        pair("balanced",        8'ha5, 8'h3c,   0);
        pair("offsets_only",    8'hf0, 8'hf0,   0);

        // Arbiters with offsets, feedback late or early
        pair("feedback_late_1ps",  decide( 1.0, 1'b0), decide( 1.0, 1'b1),  8);
        pair("feedback_early_1ps", decide(-1.0, 1'b0), decide(-1.0, 1'b1), -8);
        pair("feedback_late_5ps",  decide( 5.0, 1'b0), decide( 5.0, 1'b1),  16);

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "FAIL: %0d failed checks", failures);
        $finish;
    end

endmodule
