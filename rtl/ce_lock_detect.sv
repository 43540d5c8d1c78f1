// =============================================================================
// ce_lock_detect.sv -- lock window and loss-of-lock flags
// =============================================================================
`timescale 1ps/1fs

module ce_lock_detect #(
    parameter int LOCK_PAIRS   = 32,
    parameter int RELOCK_PAIRS = 16,
    parameter int LOSS_PAIRS   = 256,
    parameter int RECENTRE     = 12,
    parameter int WINDOW       = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              ref_lost,
    input  logic              restart,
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

    logic       clear_n;
    logic [7:0] position;
    logic [7:0] lowest;
    logic [7:0] highest;
    logic [7:0] lowest_next;
    logic [7:0] highest_next;
    logic [6:0] count;
    logic [6:0] needed;
    logic [8:0] run;
    logic       run_positive;
    logic       positive;
    logic       negative;
    logic       same_sign;
    logic       one_sided;

    // A lost reference drops lock at once, while clk_logic is already gated
    assign clear_n = rst_n && !ref_lost;

    // Window of positions since the last restart
    assign position     = 8'(coarse_code) * 8'(RECENTRE) + 8'(fine_code);
    assign lowest_next  = (position < lowest)  ? position : lowest;
    assign highest_next = (position > highest) ? position : highest;
    assign needed       = held ? 7'(RELOCK_PAIRS) : 7'(LOCK_PAIRS);

    // Error of one sign
    assign positive  = error > 6'sd0;
    assign negative  = error < 6'sd0;
    assign same_sign = run != 9'd0 && (run_positive ? positive : negative);
    assign one_sided = same_sign && run == 9'(LOSS_PAIRS - 1);

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            locked <= 1'b0;
        else if (!tracking || restart)
            locked <= 1'b0;
        else if (update) begin
            if (one_sided || range_end)
                locked <= 1'b0;
            else if (count != 7'd0 && highest_next - lowest_next <= 8'(WINDOW)
                     && count + 7'd1 == needed)
                locked <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol          <= 1'b0;
            lost         <= 1'b0;
            lowest       <= 8'd0;
            highest      <= 8'd0;
            count        <= 7'd0;
            run          <= 9'd0;
            run_positive <= 1'b0;
        end else begin
            lost <= 1'b0;

            if (!tracking || restart) begin
                count <= 7'd0;
                run   <= 9'd0;
            end else if (update) begin
                // Lock window
                if (count == 7'd0 || highest_next - lowest_next > 8'(WINDOW)) begin
                    lowest  <= position;
                    highest <= position;
                    count   <= 7'd1;
                end else begin
                    lowest  <= lowest_next;
                    highest <= highest_next;
                    if (count != needed)
                        count <= count + 7'd1;
                    if (count + 7'd1 == needed)
                        lol <= 1'b0;
                end

                // Loss from phase evidence only
                run          <= same_sign ? run + 9'd1 : {8'd0, positive || negative};
                run_positive <= positive;
                // A range end is flagged even before the first lock
                if (one_sided || range_end) begin
                    lost <= 1'b1;
                    lol  <= lol || locked || range_end;
                end
            end
        end
    end

endmodule
