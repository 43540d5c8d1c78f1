// =============================================================================
// ce_sequencer.sv -- band search, coarse walk, fine search and tracking
// =============================================================================
`timescale 1ps/1fs

module ce_sequencer #(
    parameter logic [31:0] CTRL_RESET    = 32'd0,
    parameter int          RECENTRE      = 12,
    parameter int          HALF_LIMIT    = 78,
    parameter int          RETURN_STEP   = 4,
    parameter int          RESTART_PAIRS = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              ref_lost,
    input  logic              enable,
    input  logic              hold,
    input  logic              search,
    input  logic [1:0]        preset_band,
    input  logic [3:0]        preset_coarse,
    input  logic [3:0]        preset_fine,
    input  logic [6:0]        preset_half_period,
    input  logic              valid,
    input  logic signed [5:0] error,
    input  logic signed [1:0] step,
    input  logic              lost,
    output logic [1:0]        band,
    output logic [3:0]        coarse,
    output logic [3:0]        fine,
    output logic              load,
    output logic [1:0]        band_code,
    output logic [3:0]        coarse_code,
    output logic [3:0]        fine_code,
    output logic [2:0]        mode,
    output logic [6:0]        half_period,
    output logic              tracking,
    output logic              update,
    output logic              restart,
    output logic              held,
    output logic              range_end,
    output logic              cal_done,
    output logic              cal_fail,
    output logic [1:0]        cause
);

    // =========================================================================
    // Modes and reset state
    // =========================================================================

    localparam logic [2:0] BAND_SEARCH = 3'd0;
    localparam logic [2:0] WALK        = 3'd1;
    localparam logic [2:0] FINE_SEARCH = 3'd2;
    localparam logic [2:0] TRACK       = 3'd3;
    localparam logic [2:0] RETURN      = 3'd4;
    localparam logic [2:0] PARK        = 3'd5;
    localparam logic [2:0] FAIL        = 3'd6;

    localparam bit         RESET_ENABLE = CTRL_RESET[0];
    localparam bit         RESET_HOLD   = CTRL_RESET[1] && !CTRL_RESET[2] && RESET_ENABLE;
    localparam bit         RESET_SEARCH = CTRL_RESET[2] && RESET_ENABLE;
    localparam logic [1:0] RESET_BAND   = CTRL_RESET[5:4];
    localparam logic [3:0] RESET_COARSE = CTRL_RESET[11:8];
    localparam logic [3:0] RESET_FINE   = CTRL_RESET[15:12];
    localparam logic [6:0] RESET_HALF   = CTRL_RESET[22:16];

    // The code flops reset to band 0, coarse 0, fine 0, so the codes start
    // there too and walk to a strapped start one step a load.
    localparam logic [2:0] RESET_AFTER  = RESET_SEARCH ? BAND_SEARCH :
                                          RESET_HOLD   ? TRACK :
                                          RESET_ENABLE ? WALK : PARK;
    localparam logic [1:0] RESET_TARGET = RESET_SEARCH ? 2'd0 : RESET_BAND;
    localparam logic [3:0] RESET_COARSE_TARGET = RESET_HOLD   ? RESET_COARSE :
                                                 RESET_ENABLE ? 4'd0 : 4'd1;
    localparam logic [3:0] RESET_FINE_TARGET   = RESET_HOLD ? RESET_FINE : 4'd0;

    // =========================================================================
    // State
    // =========================================================================

    logic [2:0] mode_next;
    logic [2:0] after;
    logic [2:0] after_next;
    logic [1:0] band_next;
    logic [3:0] coarse_next;
    logic [3:0] fine_next;
    logic [1:0] target_band;
    logic [3:0] target_coarse;
    logic [3:0] target_fine;
    logic [1:0] target_band_next;
    logic [3:0] target_coarse_next;
    logic [3:0] target_fine_next;
    logic [6:0] half_period_next;
    logic       held_next;
    logic       cal_done_next;
    logic       cal_fail_next;
    logic [1:0] cause_next;
    logic       discard;
    logic       discard_next;
    logic       changed;
    logic       usable;

    // Coarse walk and fine search
    logic       below;
    logic       below_next;
    logic [1:0] bit_index;
    logic [1:0] bit_index_next;
    logic [3:0] trial;

    // Band walk, with a fine search at each sign change
    logic       sweep_started;
    logic       sweep_started_next;
    logic       sweep_positive;
    logic       sweep_positive_next;
    logic       sweep_changes;
    logic       sweep_changes_next;
    logic       sweep_fine;
    logic       sweep_fine_next;
    logic [7:0] sweep_first;
    logic [7:0] sweep_first_next;
    logic [7:0] sweep_position;
    logic [7:0] sweep_distance;
    logic       reject;
    logic       too_few;

    // Tracking
    logic signed [5:0] fine_sum;

    // Restart after a lost reference
    logic       powered;
    logic       resumed;
    logic       resume_clear_n;
    logic [1:0] restart_pairs;

    // =========================================================================
    // Outputs
    // =========================================================================

    assign band     = band_code;
    assign coarse   = coarse_code ^ (coarse_code >> 1);
    assign fine     = fine_code;
    assign tracking = mode == TRACK;
    assign usable   = valid && !discard && !restart;
    assign update   = usable && tracking;
    assign fine_sum = $signed({2'b00, fine_code}) + 6'(step);

    // =========================================================================
    // Restart
    // =========================================================================
    // ref_lost clears resumed asynchronously. The reference is normally gone
    // by then and en has already stopped clk_logic, so restart is settled well
    // before the next edge. powered keeps a power-up from counting as a
    // restart, because a deposited filter state must be used at once.

    assign resume_clear_n = rst_n && !ref_lost;
    assign restart        = powered && !resumed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            powered <= 1'b0;
        else
            powered <= 1'b1;
    end

    always_ff @(posedge clk or negedge resume_clear_n) begin
        if (!resume_clear_n) begin
            resumed       <= 1'b0;
            restart_pairs <= 2'd0;
        end else if (!powered) begin
            resumed <= 1'b1;
        end else if (restart && valid) begin
            restart_pairs <= restart_pairs + 2'd1;
            if (restart_pairs + 2'd1 == 2'(RESTART_PAIRS)) begin
                resumed       <= 1'b1;
                restart_pairs <= 2'd0;
            end
        end
    end

    // =========================================================================
    // Next codes
    // =========================================================================

    always_comb begin
        mode_next           = mode;
        after_next          = after;
        band_next           = band_code;
        coarse_next         = coarse_code;
        fine_next           = fine_code;
        target_band_next    = target_band;
        target_coarse_next  = target_coarse;
        target_fine_next    = target_fine;
        half_period_next    = half_period;
        held_next           = held;
        cal_done_next       = cal_done;
        cal_fail_next       = cal_fail;
        cause_next          = cause;
        discard_next        = discard;
        below_next          = below;
        bit_index_next      = bit_index;
        sweep_started_next  = sweep_started;
        sweep_positive_next = sweep_positive;
        sweep_changes_next  = sweep_changes;
        sweep_fine_next     = sweep_fine;
        sweep_first_next    = sweep_first;
        sweep_position      = 8'd0;
        sweep_distance      = 8'd0;
        trial               = fine_code;
        range_end           = 1'b0;
        reject              = 1'b0;
        too_few             = 1'b0;

        if (restart && mode == TRACK)
            held_next = 1'b1;

        if (lost) begin
            // Loss of lock, back to code 0 and a new coarse search
            mode_next          = RETURN;
            after_next         = WALK;
            target_band_next   = band_code;
            target_coarse_next = 4'd0;
            target_fine_next   = 4'd0;
            held_next          = 1'b0;
        end else if (valid) begin
            discard_next = 1'b0;

            if (!enable && mode != PARK && !(mode == RETURN && after == PARK)) begin
                // Disabled, walk back and park
                mode_next          = RETURN;
                after_next         = PARK;
                target_band_next   = band_code;
                target_coarse_next = 4'd1;
                target_fine_next   = 4'd0;
                held_next          = 1'b0;
            end else begin
                case (mode)
                    // Start from the control register
                    PARK: if (enable) begin
                        mode_next     = RETURN;
                        cal_fail_next = 1'b0;
                        cause_next    = 2'd0;
                        if (search) begin
                            after_next          = BAND_SEARCH;
                            target_band_next    = 2'd0;
                            target_coarse_next  = 4'd0;
                            target_fine_next    = 4'd0;
                            cal_done_next       = 1'b0;
                            sweep_started_next  = 1'b0;
                            sweep_changes_next  = 1'b0;
                            sweep_fine_next     = 1'b0;
                        end else begin
                            half_period_next = preset_half_period;
                            cal_done_next    = 1'b1;
                            target_band_next = preset_band;
                            if (hold) begin
                                after_next         = TRACK;
                                target_coarse_next = preset_coarse;
                                target_fine_next   = preset_fine;
                                held_next          = 1'b1;
                            end else begin
                                after_next         = WALK;
                                target_coarse_next = 4'd0;
                                target_fine_next   = 4'd0;
                            end
                        end
                    end

                    // One step a load towards the target. Fine goes down by at
                    // most four codes and coarse moves only at fine 0, so a load
                    // never moves the line by more than one coarse step. The
                    // band changes on its own load at coarse 0, fine 0.
                    RETURN: begin
                        if (band_code != target_band) begin
                            if (fine_code != 4'd0)
                                fine_next = (fine_code > 4'(RETURN_STEP)) ?
                                            fine_code - 4'(RETURN_STEP) : 4'd0;
                            else if (coarse_code != 4'd0)
                                coarse_next = coarse_code - 4'd1;
                            else
                                band_next = target_band;
                        end else if (coarse_code != target_coarse) begin
                            if (fine_code != 4'd0)
                                fine_next = (fine_code > 4'(RETURN_STEP)) ?
                                            fine_code - 4'(RETURN_STEP) : 4'd0;
                            else if (coarse_code > target_coarse)
                                coarse_next = coarse_code - 4'd1;
                            else
                                coarse_next = coarse_code + 4'd1;
                        end else if (fine_code > target_fine) begin
                            fine_next = (fine_code - target_fine > 4'(RETURN_STEP)) ?
                                        fine_code - 4'(RETURN_STEP) : target_fine;
                        end else if (fine_code < target_fine) begin
                            fine_next = (target_fine - fine_code > 4'(RETURN_STEP)) ?
                                        fine_code + 4'(RETURN_STEP) : target_fine;
                        end else begin
                            mode_next          = after;
                            below_next         = 1'b0;
                            sweep_started_next = 1'b0;
                            sweep_changes_next = 1'b0;
                            sweep_fine_next    = 1'b0;
                        end
                    end

                    // Walk a band up from code 0, one code a pair. Each sign
                    // change is placed within a fine code by a binary search at
                    // the code below it, so the half period is counted in fine
                    // positions. After the first change the walk goes on from the
                    // next code, whose sign is read again before any comparison.
                    BAND_SEARCH: if (usable) begin
                        if (sweep_fine) begin
                            if ((error > 6'sd0) != sweep_positive)
                                trial[bit_index] = 1'b0;
                            if (bit_index == 2'd0) begin
                                sweep_fine_next = 1'b0;
                                sweep_position  = 8'(coarse_code) * 8'(RECENTRE) + 8'(trial);
                                sweep_distance  = sweep_position - sweep_first;
                                if (!sweep_changes) begin
                                    sweep_changes_next = 1'b1;
                                    sweep_first_next   = sweep_position;
                                    sweep_started_next = 1'b0;
                                    coarse_next        = coarse_code + 4'd1;
                                    fine_next          = 4'd0;
                                end else if (sweep_distance <= 8'(HALF_LIMIT)) begin
                                    // Band kept, coarse search from code 0
                                    half_period_next   = 7'(sweep_distance);
                                    cal_done_next      = 1'b1;
                                    mode_next          = RETURN;
                                    after_next         = WALK;
                                    target_coarse_next = 4'd0;
                                    target_fine_next   = 4'd0;
                                    fine_next          = trial;
                                end else begin
                                    fine_next = trial;
                                    reject    = 1'b1;
                                end
                            end else begin
                                trial[bit_index - 2'd1] = 1'b1;
                                bit_index_next          = bit_index - 2'd1;
                                fine_next               = trial;
                            end
                        end else if (sweep_started && (error > 6'sd0) != sweep_positive) begin
                            coarse_next     = coarse_code - 4'd1;
                            fine_next       = 4'd8;
                            bit_index_next  = 2'd3;
                            sweep_fine_next = 1'b1;
                        end else if (coarse_code == 4'd15) begin
                            reject  = 1'b1;
                            too_few = 1'b1;
                        end else begin
                            coarse_next         = coarse_code + 4'd1;
                            sweep_started_next  = 1'b1;
                            sweep_positive_next = error > 6'sd0;
                        end
                    end

                    // Walk up to the first change from negative to positive E. A
                    // walk that reaches code 15 without one has no feedback to
                    // follow, so calibration fails.
                    WALK: if (usable) begin
                        if (error > 6'sd0 && below) begin
                            coarse_next    = coarse_code - 4'd1;
                            fine_next      = 4'd8;
                            bit_index_next = 2'd3;
                            mode_next      = FINE_SEARCH;
                        end else if (coarse_code == 4'd15) begin
                            mode_next          = RETURN;
                            after_next         = FAIL;
                            target_coarse_next = 4'd1;
                            target_fine_next   = 4'd0;
                            cal_fail_next      = 1'b1;
                            cal_done_next      = 1'b0;
                            cause_next         = 2'd2;
                        end else begin
                            coarse_next = coarse_code + 4'd1;
                            below_next  = error <= 6'sd0;
                        end
                    end

                    // Binary search, one fine bit per settled pair
                    FINE_SEARCH: if (usable) begin
                        if (error > 6'sd0)
                            trial[bit_index] = 1'b0;
                        if (bit_index == 2'd0) begin
                            mode_next = TRACK;
                            held_next = 1'b0;
                        end else begin
                            trial[bit_index - 2'd1] = 1'b1;
                            bit_index_next          = bit_index - 2'd1;
                        end
                        fine_next = trial;
                    end

                    // Filter steps, carrying into coarse. A carry re-centres
                    // fine by 12 codes, so the line moves by about one fine step.
                    TRACK: if (usable) begin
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
                            fine_next = 4'(fine_sum);
                        end
                    end

                    default: ;
                endcase

                // A rejected band moves on to the next one. The heaviest fails
                // with cause 1 after two changes too far apart, or with cause 2
                // after fewer than two.
                if (reject) begin
                    mode_next          = RETURN;
                    target_coarse_next = 4'd0;
                    target_fine_next   = 4'd0;
                    if (band_code == 2'd3) begin
                        after_next         = FAIL;
                        target_coarse_next = 4'd1;
                        cal_fail_next      = 1'b1;
                        cause_next         = too_few ? 2'd2 : 2'd1;
                    end else begin
                        after_next       = BAND_SEARCH;
                        target_band_next = band_code + 2'd1;
                    end
                end
            end

            // A pair measured before a search or return code reached the line is stale
            if (mode != TRACK && (band_next != band_code || coarse_next != coarse_code
                                  || fine_next != fine_code))
                discard_next = 1'b1;
        end
    end

    // =========================================================================
    // Registers
    // =========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode           <= RETURN;
            after          <= RESET_AFTER;
            band_code      <= 2'd0;
            coarse_code    <= 4'd0;
            fine_code      <= 4'd0;
            target_band    <= RESET_TARGET;
            target_coarse  <= RESET_COARSE_TARGET;
            target_fine    <= RESET_FINE_TARGET;
            half_period    <= RESET_HALF;
            held           <= RESET_HOLD;
            cal_done       <= RESET_ENABLE && !RESET_SEARCH;
            cal_fail       <= 1'b0;
            cause          <= 2'd0;
            discard        <= 1'b1;
            below          <= 1'b0;
            bit_index      <= 2'd3;
            sweep_started  <= 1'b0;
            sweep_positive <= 1'b0;
            sweep_changes  <= 1'b0;
            sweep_fine     <= 1'b0;
            sweep_first    <= 8'd0;
            changed        <= 1'b1;
            load           <= 1'b0;
        end else begin
            load           <= load ^ changed;
            mode           <= mode_next;
            after          <= after_next;
            band_code      <= band_next;
            coarse_code    <= coarse_next;
            fine_code      <= fine_next;
            target_band    <= target_band_next;
            target_coarse  <= target_coarse_next;
            target_fine    <= target_fine_next;
            half_period    <= half_period_next;
            held           <= held_next;
            cal_done       <= cal_done_next;
            cal_fail       <= cal_fail_next;
            cause          <= cause_next;
            discard        <= discard_next;
            below          <= below_next;
            bit_index      <= bit_index_next;
            sweep_started  <= sweep_started_next;
            sweep_positive <= sweep_positive_next;
            sweep_changes  <= sweep_changes_next;
            sweep_fine     <= sweep_fine_next;
            sweep_first    <= sweep_first_next;
            changed        <= band_next != band_code || coarse_next != coarse_code
                              || fine_next != fine_code;
        end
    end

endmodule
