// =============================================================================
// ce_loop_model.sv -- behavioural divider, line and arbiters
// =============================================================================
`timescale 1ps/1fs

module ce_loop_model #(
    parameter real PERIOD_PS = 250.0,
    parameter real COARSE_PS = 22.0,
    parameter real FINE_PS   = 22.0 * 1.27 / 15.0
) (
    input  logic       en,
    input  logic       swap,
    input  logic [1:0] band,
    input  logic [3:0] coarse,
    input  logic [3:0] fine,
    input  logic       load,
    output logic       clk_free,
    output logic       clk_logic,
    output logic [7:0] arb
);

    // Set by the testbench
    real path_ps;
    real offset_ps [8];

    // Code in the line and phase error of the last detection
    int  line_coarse;
    int  line_fine;
    real phase_ps;

    logic gate;
    logic load_seen;
    logic pending;
    int   pending_coarse;
    int   pending_fine;

    initial begin
        path_ps   = 0.0;
        for (int k = 0; k < 8; k++)
            offset_ps[k] = 0.0;
        line_coarse = 0;
        line_fine   = 0;
        phase_ps    = 0.0;
        clk_free    = 1'b0;
        gate        = 1'b0;
        arb         = 8'd0;
        load_seen   = 1'b0;
        pending     = 1'b0;
    end

    // Divider clocks
    always #(4 * PERIOD_PS) clk_free = ~clk_free;

    always @(negedge clk_free)
        gate <= en;

    assign clk_logic = clk_free & gate;

    function automatic int gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int k = 2; k >= 0; k--)
            binary[k] = binary[k + 1] ^ gray[k];
        return int'(binary);
    endfunction

    function automatic real wrap(input real t);
        return t - PERIOD_PS * $floor((t + PERIOD_PS / 2.0) / PERIOD_PS);
    endfunction

    // Code path
    // A code loaded by a toggle at one edge is in the line for the detections
    // of the cycle after that, the late end of the retime synchroniser.
    always @(posedge clk_logic) begin
        #1;
        if (pending) begin
            line_coarse = pending_coarse;
            line_fine   = pending_fine;
            pending     = 1'b0;
        end
        if (load !== load_seen) begin
            pending        = 1'b1;
            pending_coarse = gray_to_binary(coarse);
            pending_fine   = int'(fine);
            load_seen      = load;
        end

        // Detection on reference edge 5
        #(5 * PERIOD_PS - 1);
        phase_ps = wrap(path_ps + COARSE_PS * line_coarse + FINE_PS * line_fine);
        for (int k = 0; k < 8; k++)
            arb[k] = swap ? (-phase_ps > offset_ps[k]) : (phase_ps > offset_ps[k]);
    end

endmodule
