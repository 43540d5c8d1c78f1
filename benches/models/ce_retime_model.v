// =============================================================================
// ce_retime_model.v -- code flops behind a load synchroniser
// =============================================================================

`timescale 1ps/1fs

module ce_retime_model (
    input  wire       clk,
    input  wire [9:0] d,
    input  wire       load,
    output reg  [9:0] q
);

    real clock_ps = 40.0;
    real q_ps     = 15.0;

    reg [2:0] sync = 3'b000;

    initial q = 10'b0;

    // Codes are taken on the tap's falling edge, delayed past the neighbours
    always @(negedge clk) begin
        sync <= #(clock_ps) {sync[1:0], load};
    end

    always @(sync) begin
        if (sync[2] != sync[1])
            q <= #(q_ps) d;
    end

endmodule
