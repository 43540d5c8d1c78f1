// =============================================================================
// ce_div8_model.v -- divide-by-8 with gated logic clock and window
// =============================================================================

`timescale 1ps/1fs

module ce_div8_model (
    input  wire clk,
    input  wire en,
    output reg  clk_free,
    output reg  clk_logic,
    output reg  win
);

    // Clock-to-output delays from the fit
    real free_ps  = 30.0;
    real logic_ps = 35.0;
    real win_rise_ps = 35.0;
    real win_fall_ps = 35.0;

    integer phase = 7;
    reg     gate  = 1'b0;

    initial begin
        clk_free  = 1'b0;
        clk_logic = 1'b0;
        win       = 1'b0;
    end

    // Phase 0 is the reference edge that raises clk_logic
    always @(posedge clk) begin
        phase = (phase + 1) % 8;
        case (phase)
            0: begin
                clk_free <= #(free_ps) 1'b1;
                if (gate) clk_logic <= #(logic_ps) 1'b1;
            end
            4: begin
                clk_free  <= #(free_ps)  1'b0;
                clk_logic <= #(logic_ps) 1'b0;
                if (gate) win <= #(win_rise_ps) 1'b1;
            end
            5: win <= #(win_fall_ps) 1'b0;
            // The gate moves only while clk_logic and win are low
            6: gate = (en === 1'b1);
            default: ;
        endcase
    end

endmodule
