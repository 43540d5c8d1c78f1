// =============================================================================
// ce_stdc_model.v -- interchange, edge gate and eight arbiters
// =============================================================================

`timescale 1ps/1fs

module ce_stdc_model (
    input  wire       a,
    input  wire       b,
    input  wire       swap,
    input  wire       win,
    output reg  [7:0] q
);

    real switch_ps = 8.0;
    real decide_ps = 50.0;
    real offset_ps = 0.0;

    // Arbiter k decides for c1 when c2 - c1 exceeds threshold_ps[k]. The
    // defaults sit at the eight quantiles of sigma_T = 3 ps, so that the count
    // follows the erf transfer of the transistor detector.
    real threshold_ps [0:7];

    reg  c1 = 1'b0, c2 = 1'b0;
    reg  armed1 = 1'b0, armed2 = 1'b0;
    reg  open1 = 1'b0, open2 = 1'b0;
    reg  seen1 = 1'b0, seen2 = 1'b0;
    real edge1, edge2;
    integer k;

    initial begin
        q = 8'h00;
        threshold_ps[0] = -4.60;
        threshold_ps[1] = -2.65;
        threshold_ps[2] = -1.46;
        threshold_ps[3] = -0.47;
        threshold_ps[4] =  0.47;
        threshold_ps[5] =  1.46;
        threshold_ps[6] =  2.65;
        threshold_ps[7] =  4.60;
    end

    // Interchange
    always @(a or b or swap) begin
        c1 <= #(switch_ps) (swap ? b : a);
        c2 <= #(switch_ps) (swap ? a : b);
    end

    // Edge gate
    always @(posedge win) begin
        armed1 = 1'b1;
        armed2 = 1'b1;
        seen1  = 1'b0;
        seen2  = 1'b0;
    end

    always @(negedge c1) if (armed1) begin armed1 = 1'b0; open1 = 1'b1; end
    always @(negedge c2) if (armed2) begin armed2 = 1'b0; open2 = 1'b1; end

    always @(posedge c1) if (open1) begin
        open1 = 1'b0;
        seen1 = 1'b1;
        edge1 = $realtime;
        if (seen2) decide;
    end

    always @(posedge c2) if (open2) begin
        open2 = 1'b0;
        seen2 = 1'b1;
        edge2 = $realtime;
        if (seen1) decide;
    end

    // Arbiters
    task decide;
        begin
            for (k = 0; k < 8; k = k + 1)
                q[k] <= #(decide_ps) ((edge2 - edge1 + offset_ps) > threshold_ps[k]);
        end
    endtask

endmodule
