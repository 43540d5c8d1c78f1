// =============================================================================
// ce_delay_model.v -- buffer with fixed transport delay
// =============================================================================

`timescale 1ps/1fs

module ce_delay_model (
    input  wire in,
    output reg  out
);

    real delay_ps = 10.0;

    initial out = 1'b0;

    always @(in) out <= #(delay_ps) in;

endmodule
