// =============================================================================
// ce_logic.sv -- loop logic top
// =============================================================================
`timescale 1ps/1fs

module ce_logic #(
    parameter int FRAC_BITS    = 10,
    parameter int GAIN_BAND0   = 8,
    parameter int GAIN_BAND1   = 6,
    parameter int GAIN_BAND2   = 4,
    parameter int GAIN_BAND3   = 3,
    parameter int GEAR_PAIRS   = 4,
    parameter int RECENTRE     = 12,
    parameter int LOCK_PAIRS   = 32,
    parameter int RELOCK_PAIRS = 16,
    parameter int LOSS_PAIRS   = 256
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       clk_free,
    input  logic [7:0] arb,
    input  logic [1:0] preset_band,
    input  logic       preset_track,
    input  logic [3:0] preset_coarse,
    input  logic [3:0] preset_fine,
    output logic       swap,
    output logic [1:0] band,
    output logic [3:0] coarse,
    output logic [3:0] fine,
    output logic       load,
    output logic       en,
    output logic       locked,
    output logic       lol
);

    // =========================================================================
    // Gate enable
    // =========================================================================

    logic       free_ready;
    logic [2:0] free_count;

    ce_sync free_reset (
        .clk   (clk_free),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (free_ready)
    );

    always_ff @(posedge clk_free or negedge rst_n) begin
        if (!rst_n) begin
            free_count <= 3'd0;
            en         <= 1'b0;
        end else if (free_ready && !en) begin
            free_count <= free_count + 3'd1;
            if (free_count == 3'd7)
                en <= 1'b1;
        end
    end

    // =========================================================================
    // Loop
    // =========================================================================
    // rst_n is used directly in the clk_logic domain. Its release always lands
    // while en still holds clk_logic off, so no synchroniser is needed there.

    logic              valid;
    logic signed [5:0] error;
    logic signed [1:0] step;
    logic [3:0]        coarse_code;
    logic [3:0]        fine_code;
    logic              tracking;
    logic              update;
    logic              held;
    logic              range_end;
    logic              lost;

    ce_encoder encoder (
        .clk   (clk_logic),
        .rst_n (rst_n),
        .arb   (arb),
        .swap  (swap),
        .valid (valid),
        .error (error)
    );

    ce_filter #(
        .FRAC_BITS  (FRAC_BITS),
        .GAIN_BAND0 (GAIN_BAND0),
        .GAIN_BAND1 (GAIN_BAND1),
        .GAIN_BAND2 (GAIN_BAND2),
        .GAIN_BAND3 (GAIN_BAND3),
        .GEAR_PAIRS (GEAR_PAIRS)
    ) filter (
        .clk    (clk_logic),
        .rst_n  (rst_n),
        .clear  (!tracking),
        .update (update),
        .locked (locked),
        .band   (band),
        .error  (error),
        .step   (step)
    );

    ce_sequencer #(
        .RECENTRE (RECENTRE)
    ) sequencer (
        .clk           (clk_logic),
        .rst_n         (rst_n),
        .preset_band   (preset_band),
        .preset_track  (preset_track),
        .preset_coarse (preset_coarse),
        .preset_fine   (preset_fine),
        .valid         (valid),
        .error         (error),
        .step          (step),
        .lost          (lost),
        .band          (band),
        .coarse        (coarse),
        .fine          (fine),
        .load          (load),
        .coarse_code   (coarse_code),
        .fine_code     (fine_code),
        .tracking      (tracking),
        .update        (update),
        .held          (held),
        .range_end     (range_end)
    );

    ce_lock_detect #(
        .LOCK_PAIRS   (LOCK_PAIRS),
        .RELOCK_PAIRS (RELOCK_PAIRS),
        .LOSS_PAIRS   (LOSS_PAIRS),
        .RECENTRE     (RECENTRE)
    ) lock_detect (
        .clk         (clk_logic),
        .rst_n       (rst_n),
        .tracking    (tracking),
        .update      (update),
        .held        (held),
        .error       (error),
        .coarse_code (coarse_code),
        .fine_code   (fine_code),
        .range_end   (range_end),
        .locked      (locked),
        .lol         (lol),
        .lost        (lost)
    );

endmodule
