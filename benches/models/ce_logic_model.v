// =============================================================================
// ce_logic_model.v -- stand-in for the loop logic
// =============================================================================

`timescale 1ps/1fs

module ce_logic_model (
    input  wire       clk_logic,
    input  wire       rst_n,
    input  wire       clk_free,
    input  wire [7:0] arb,
    input  wire [1:0] preset_band,
    input  wire       preset_track,
    input  wire [3:0] preset_coarse,
    input  wire [3:0] preset_fine,
    output reg        swap,
    output reg  [1:0] band,
    output wire [3:0] coarse,
    output reg  [3:0] fine,
    output reg        load,
    output reg        en,
    output reg        locked,
    output reg        lol
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------
    localparam WALK  = 2'd0;
    localparam FINE  = 2'd1;
    localparam TRACK = 2'd2;

    localparam FRACTION      = 6;    // accumulator bits below one fine code
    localparam FINE_PER_STEP = 12;   // fine codes per coarse step at k_f = 1.27
    localparam LOCK_PAIRS    = 32;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    reg  [1:0]  mode;
    reg  [3:0]  coarse_bin;
    reg  [3:0]  trial;
    reg         seen_early;
    reg  [1:0]  discard;
    reg  signed [5:0]  half_sum;
    reg  signed [5:0]  error;
    reg  signed [15:0] acc;
    reg  [3:0]  start_count;
    reg  [7:0]  hold_count;
    reg  signed [9:0] anchor, lock_point;
    reg         codes_moved;
    integer     votes, k;

    wire signed [9:0] position = coarse_bin * FINE_PER_STEP + fine;

    assign coarse = coarse_bin ^ (coarse_bin >> 1);

    function [3:0] gray_to_binary(input [3:0] gray);
        begin
            gray_to_binary[3] = gray[3];
            gray_to_binary[2] = gray[3] ^ gray[2];
            gray_to_binary[1] = gray[3] ^ gray[2] ^ gray[1];
            gray_to_binary[0] = gray[3] ^ gray[2] ^ gray[1] ^ gray[0];
        end
    endfunction

    // -------------------------------------------------------------------------
    // Gate enable after 8 clean clk_free cycles
    // -------------------------------------------------------------------------
    always @(posedge clk_free or negedge rst_n) begin
        if (!rst_n) begin
            start_count <= 4'd0;
            en          <= 1'b0;
        end else if (start_count != 4'd8) begin
            start_count <= start_count + 4'd1;
        end else begin
            en <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Encoder, sequencer and filter
    // -------------------------------------------------------------------------
    always @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            swap        <= 1'b0;
            band        <= preset_band;
            coarse_bin  <= preset_track ? gray_to_binary(preset_coarse) : 4'd1;
            fine        <= preset_track ? preset_fine : 4'd0;
            load        <= 1'b0;
            mode        <= preset_track ? TRACK : WALK;
            trial       <= 4'b1000;
            seen_early  <= 1'b0;
            discard     <= 2'd2;
            half_sum    <= 6'sd0;
            error       <= 6'sd0;
            acc         <= 16'sd0;
            hold_count  <= 8'd0;
            anchor      <= 10'sd0;
            lock_point  <= 10'sd0;
            locked      <= 1'b0;
            lol         <= 1'b0;
            codes_moved <= 1'b0;
        end else begin
            swap <= ~swap;

            // Load toggles one cycle after a code change
            if (codes_moved) load <= ~load;
            codes_moved <= 1'b0;

            votes = 0;
            for (k = 0; k < 8; k = k + 1) votes = votes + (arb[k] ? 1 : -1);

            if (!swap) begin
                half_sum <= votes;
            end else if (discard != 2'd0) begin
                discard <= discard - 2'd1;
            end else begin
                error = half_sum - votes;

                case (mode)
                    WALK: begin
                        if (error < 0) seen_early <= 1'b1;
                        if (seen_early && error > 0) begin
                            coarse_bin <= coarse_bin - 4'd1;
                            mode       <= FINE;
                            fine       <= 4'b1000;
                        end else if (coarse_bin != 4'd15) begin
                            coarse_bin <= coarse_bin + 4'd1;
                        end
                        codes_moved <= 1'b1;
                        discard     <= 2'd1;
                    end

                    FINE: begin
                        if (error > 0) fine <= (fine & ~trial) | (trial >> 1);
                        else           fine <= fine | (trial >> 1);
                        if (trial == 4'b0001) begin
                            if (error > 0) fine <= fine & ~trial;
                            mode <= TRACK;
                            acc  <= 16'sd0;
                        end
                        trial       <= trial >> 1;
                        codes_moved <= 1'b1;
                        discard     <= 2'd1;
                    end

                    default: begin
                        acc = acc - error;
                        if (acc >= (1 <<< FRACTION) || acc <= -(1 <<< FRACTION)) begin
                            if (acc > 0) begin
                                if (fine == 4'd15 && coarse_bin != 4'd15) begin
                                    coarse_bin <= coarse_bin + 4'd1;
                                    fine       <= 15 - FINE_PER_STEP + 1;
                                end else if (fine != 4'd15) begin
                                    fine <= fine + 4'd1;
                                end
                            end else begin
                                if (fine == 4'd0 && coarse_bin != 4'd0) begin
                                    coarse_bin <= coarse_bin - 4'd1;
                                    fine       <= FINE_PER_STEP - 1;
                                end else if (fine != 4'd0) begin
                                    fine <= fine - 4'd1;
                                end
                            end
                            acc = 16'sd0;
                            codes_moved <= 1'b1;
                        end

                        // Lock and loss of lock
                        if (position - anchor > 1 || anchor - position > 1) begin
                            anchor     <= position;
                            hold_count <= 8'd0;
                        end else if (hold_count != 8'd255) begin
                            hold_count <= hold_count + 8'd1;
                        end
                        if (!locked && hold_count >= LOCK_PAIRS) begin
                            locked     <= 1'b1;
                            lock_point <= position;
                        end
                        if (locked && (position - lock_point > FINE_PER_STEP ||
                                       lock_point - position > FINE_PER_STEP))
                            lol <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
