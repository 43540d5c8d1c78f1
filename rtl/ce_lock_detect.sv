// =============================================================================
// ce_lock_detect.sv -- lock and loss-of-lock flags
// =============================================================================
`timescale 1ps/1fs

module ce_lock_detect #(
    // The counters hold up to 63 lock pairs and 512 loss pairs
    parameter int LOCK_PAIRS   = 32,
    parameter int RELOCK_PAIRS = 16,
    parameter int LOSS_PAIRS   = 256,
    parameter int RECENTRE     = 12
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              tracking,
    input  logic              update,
    input  logic              held,
    input  logic signed [5:0] error,
    input  logic [3:0]        coarse_code,
    input  logic [3:0]        fine_code,
    input  logic              range_end,
    output logic              locked,
    output logic              lol,
    output logic              lost
);

    logic [7:0] position;
    logic [7:0] reference;
    logic [5:0] count;
    logic [5:0] needed;
    logic [8:0] run;
    logic       run_positive;
    logic       near;
    logic       positive;
    logic       negative;
    logic       same_sign;
    logic       one_sided;

    // Codes as one position in fine steps
    assign position = 8'(coarse_code) * 8'(RECENTRE) + 8'(fine_code);
    assign near     = position <= reference + 8'd1 && position + 8'd1 >= reference;
    assign needed   = held ? 6'(RELOCK_PAIRS) : 6'(LOCK_PAIRS);

    // Error of one sign
    assign positive  = error > 6'sd0;
    assign negative  = error < 6'sd0;
    assign same_sign = run != 9'd0 && (run_positive ? positive : negative);
    assign one_sided = same_sign && run == 9'(LOSS_PAIRS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked       <= 1'b0;
            lol          <= 1'b0;
            lost         <= 1'b0;
            reference    <= 8'd0;
            count        <= 6'd0;
            run          <= 9'd0;
            run_positive <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!tracking) begin
                locked <= 1'b0;
                count  <= 6'd0;
                run    <= 9'd0;
            end else if (update) begin
                // Lock window
                if (count == 6'd0 || !near) begin
                    reference <= position;
                    count     <= 6'd1;
                end else if (count != needed) begin
                    count <= count + 6'd1;
                    if (count + 6'd1 == needed) begin
                        locked <= 1'b1;
                        lol    <= 1'b0;
                    end
                end

                // Loss from phase evidence only
                run          <= same_sign ? run + 9'd1 : {8'd0, positive || negative};
                run_positive <= positive;
                if (one_sided || range_end) begin
                    lost   <= 1'b1;
                    locked <= 1'b0;
                    lol    <= lol || locked;
                end
            end
        end
    end

endmodule
