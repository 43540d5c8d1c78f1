// =============================================================================
// ce_sequencer.sv -- coarse walk, fine search and code tracking
// =============================================================================
`timescale 1ps/1fs

module ce_sequencer #(
    parameter int RECENTRE = 12
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [1:0]        preset_band,
    input  logic              preset_track,
    input  logic [3:0]        preset_coarse,
    input  logic [3:0]        preset_fine,
    input  logic              valid,
    input  logic signed [5:0] error,
    input  logic signed [1:0] step,
    input  logic              lost,
    output logic [1:0]        band,
    output logic [3:0]        coarse,
    output logic [3:0]        fine,
    output logic              load,
    output logic [3:0]        coarse_code,
    output logic [3:0]        fine_code,
    output logic              tracking,
    output logic              update,
    output logic              held,
    output logic              range_end
);

    typedef enum logic [1:0] {
        WALK   = 2'd0,
        SEARCH = 2'd1,
        TRACK  = 2'd2,
        RETURN = 2'd3
    } mode_t;

    mode_t      mode;
    mode_t      mode_next;
    logic       started;
    logic [1:0] band_code;
    logic [3:0] coarse_next;
    logic [3:0] fine_next;
    logic       discard;
    logic       discard_next;
    logic       below;
    logic       below_next;
    logic [1:0] bit_index;
    logic [1:0] bit_index_next;
    logic       changed;

    logic [1:0]        start_band;
    logic [3:0]        start_coarse;
    logic [3:0]        start_fine;
    logic [3:0]        coarse_binary;
    logic [3:0]        trial;
    logic signed [5:0] fine_sum;
    logic [3:0]        fine_plain;

    // Start codes
    assign start_band   = preset_band;
    assign start_coarse = preset_track ? preset_coarse : 4'd1;
    assign start_fine   = preset_track ? preset_fine   : 4'd0;

    // Outputs
    // Until the first edge the registers still hold their reset values, so the
    // start codes are driven straight from the static presets. The first load
    // toggle then takes the right codes without waiting an extra cycle.
    assign band          = started ? band_code   : start_band;
    assign coarse_binary = started ? coarse_code : start_coarse;
    assign coarse        = coarse_binary ^ (coarse_binary >> 1);
    assign fine          = started ? fine_code   : start_fine;

    assign tracking   = started && mode == TRACK;
    assign update     = valid && !discard && tracking;
    assign fine_sum   = $signed({2'b00, fine_code}) + 6'(step);
    assign fine_plain = fine_sum[3:0];

    // Next codes
    always_comb begin
        mode_next      = mode;
        coarse_next    = coarse_code;
        fine_next      = fine_code;
        discard_next   = discard;
        below_next     = below;
        bit_index_next = bit_index;
        trial          = fine_code;
        range_end      = 1'b0;

        if (lost) begin
            mode_next = RETURN;
        end else if (valid) begin
            discard_next = 1'b0;

            case (mode)
                // One coarse code per load back to the start of the walk
                RETURN: begin
                    fine_next = 4'd0;
                    if (coarse_code > 4'd1)
                        coarse_next = coarse_code - 4'd1;
                    else if (coarse_code < 4'd1)
                        coarse_next = coarse_code + 4'd1;
                    if (coarse_next == 4'd1) begin
                        mode_next  = WALK;
                        below_next = 1'b0;
                    end
                end

                // Walk up to the first change from negative to positive error
                WALK: if (!discard) begin
                    if (error > 6'sd0 && below) begin
                        coarse_next    = coarse_code - 4'd1;
                        fine_next      = 4'd8;
                        bit_index_next = 2'd3;
                        mode_next      = SEARCH;
                    end else if (coarse_code == 4'd15) begin
                        mode_next = RETURN;
                    end else begin
                        coarse_next = coarse_code + 4'd1;
                        below_next  = error <= 6'sd0;
                    end
                end

                // Binary search, one fine bit per settled pair
                SEARCH: if (!discard) begin
                    if (error > 6'sd0)
                        trial[bit_index] = 1'b0;
                    if (bit_index == 2'd0) begin
                        mode_next = TRACK;
                    end else begin
                        trial[bit_index - 2'd1] = 1'b1;
                        bit_index_next          = bit_index - 2'd1;
                    end
                    fine_next = trial;
                end

                // Filter steps, carrying into coarse
                TRACK: if (!discard) begin
                    if (fine_sum > 6'sd15) begin
                        if (coarse_code == 4'd15) begin
                            range_end = 1'b1;
                        end else begin
                            coarse_next = coarse_code + 4'd1;
                            fine_next   = 4'(fine_sum - 6'(RECENTRE));
                        end
                    end else if (fine_sum < 6'sd0) begin
                        if (coarse_code == 4'd0) begin
                            range_end = 1'b1;
                        end else begin
                            coarse_next = coarse_code - 4'd1;
                            fine_next   = 4'(fine_sum + 6'(RECENTRE));
                        end
                    end else begin
                        fine_next = fine_plain;
                    end
                end

                default: ;
            endcase

            // A pair measured before a search code has reached the line is stale
            if (mode_next != TRACK && (coarse_next != coarse_code || fine_next != fine_code))
                discard_next = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started     <= 1'b0;
            mode        <= WALK;
            held        <= 1'b0;
            band_code   <= 2'd0;
            coarse_code <= 4'd1;
            fine_code   <= 4'd0;
            discard     <= 1'b1;
            below       <= 1'b0;
            bit_index   <= 2'd3;
            changed     <= 1'b1;
            load        <= 1'b0;
        end else begin
            load <= load ^ changed;

            if (!started) begin
                started     <= 1'b1;
                mode        <= mode_t'(preset_track ? TRACK : WALK);
                held        <= preset_track;
                band_code   <= start_band;
                coarse_code <= start_coarse;
                fine_code   <= start_fine;
                changed     <= 1'b0;
            end else begin
                mode        <= mode_next;
                held        <= held && !lost;
                coarse_code <= coarse_next;
                fine_code   <= fine_next;
                discard     <= discard_next;
                below       <= below_next;
                bit_index   <= bit_index_next;
                changed     <= coarse_next != coarse_code || fine_next != fine_code;
            end
        end
    end

endmodule
