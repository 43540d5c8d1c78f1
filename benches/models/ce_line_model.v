// =============================================================================
// ce_line_model.v -- coarse line, tap mux and fine line
// =============================================================================

`timescale 1ps/1fs

module ce_line_model (
    input  wire in,
    input  wire rise,
    input  wire b0, b1,
    input  wire s0, s1, s2, s3,
    input  wire f0, f1, f2, f3,
    output reg  tap,
    output reg  out
);

    // Delay tables, band * 16 + code
    real tap_ps  [0:63];
    real fine_ps [0:63];

    integer band, coarse, fine, k;
    real    to_tap, to_out;

    initial begin
        tap = 1'b0;
        out = 1'b0;
        for (k = 0; k < 64; k = k + 1) begin
            tap_ps[k]  = 40.0 + 20.0 * (k % 16);
            fine_ps[k] = 20.0 + 1.7 * (k % 16);
        end
    end

    // Gray select to tap index
    function integer gray_to_binary(input [3:0] gray);
        reg [3:0] binary;
        begin
            binary[3] = gray[3];
            binary[2] = binary[3] ^ gray[2];
            binary[1] = binary[2] ^ gray[1];
            binary[0] = binary[1] ^ gray[0];
            gray_to_binary = binary;
        end
    endfunction

    // Codes are read when the edge enters the line, and an edge that meets an
    // unknown code is dropped because the next edge restores the level. The
    // test is a reduction, since $isunknown gave 1 for known bits in Icarus.
    // Rising edges come from rise, which the settling run takes from a finely
    // stepped pick of the line input, and falling edges from in.
    task launch(input level);
        begin
            if ((^{b1, b0, s3, s2, s1, s0, f3, f2, f1, f0}) !== 1'bx) begin
                band   = {b1, b0};
                coarse = gray_to_binary({s3, s2, s1, s0});
                fine   = {f3, f2, f1, f0};
                to_tap = tap_ps[band * 16 + coarse];
                to_out = to_tap + fine_ps[band * 16 + fine];
                tap <= #(to_tap) level;
                out <= #(to_out) level;
            end
        end
    endtask

    always @(posedge rise) launch(1'b1);
    always @(negedge in)   launch(1'b0);

endmodule
