// =============================================================================
// ce_encoder.sv -- interchange state and signed pair error
// =============================================================================
`timescale 1ps/1fs

module ce_encoder (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        arb,
    output logic              swap,
    output logic              valid,
    output logic signed [5:0] error
);

    logic [3:0]        count;
    logic [3:0]        count_direct;
    logic signed [4:0] difference;

    // Arbiters that saw c1 first
    always_comb begin
        count = 4'd0;
        for (int k = 0; k < 8; k++)
            count = count + {3'd0, arb[k]};
    end

    // The decisions sampled at an edge were made with the swap value still on
    // the output, so the pair closes on the edge that ends the swap-1 cycle.
    assign valid      = swap;
    assign difference = $signed({1'b0, count_direct}) - $signed({1'b0, count});
    assign error      = {difference, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            swap         <= 1'b0;
            count_direct <= 4'd0;
        end else begin
            swap <= ~swap;
            if (!swap)
                count_direct <= count;
        end
    end

endmodule
