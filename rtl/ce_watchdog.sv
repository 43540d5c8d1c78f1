// =============================================================================
// ce_watchdog.sv -- reference heartbeat, ref_lost and gate enable
// =============================================================================
`timescale 1ps/1fs

module ce_watchdog #(
    parameter int BEAT_CYCLES   = 8,
    parameter int ENABLE_CYCLES = 8,
    parameter int RETURN_CYCLES = 2
) (
    input  logic       clk_free,
    input  logic       clk_bus,
    input  logic       rst_n,
    input  logic       bus_rst_n,
    input  logic [3:0] limit,
    output logic       en,
    output logic       ref_lost,
    output logic       never_arrived
);

    // =========================================================================
    // Heartbeat
    // =========================================================================
    // The first toggle comes one cycle after reset so that a reference present
    // at power-up is seen well inside the shortest limit.

    logic       beat_ready;
    logic [2:0] beat_count;
    logic       heartbeat;

    ce_sync beat_reset (
        .clk   (clk_free),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (beat_ready)
    );

    always_ff @(posedge clk_free or negedge rst_n) begin
        if (!rst_n) begin
            beat_count <= 3'(BEAT_CYCLES - 1);
            heartbeat  <= 1'b0;
        end else if (beat_ready) begin
            beat_count <= beat_count + 3'd1;
            if (beat_count == 3'(BEAT_CYCLES - 1))
                heartbeat <= ~heartbeat;
        end
    end

    // =========================================================================
    // Gate enable
    // =========================================================================

    logic       gate_clear_n;
    logic       gate_ready;
    logic [2:0] gate_count;

    assign gate_clear_n = rst_n && !ref_lost;

    ce_sync gate_reset (
        .clk   (clk_free),
        .rst_n (gate_clear_n),
        .d     (1'b1),
        .q     (gate_ready)
    );

    always_ff @(posedge clk_free or negedge gate_clear_n) begin
        if (!gate_clear_n) begin
            gate_count <= 3'd0;
            en         <= 1'b0;
        end else if (gate_ready && !en) begin
            gate_count <= gate_count + 3'd1;
            if (gate_count == 3'(ENABLE_CYCLES - 1))
                en <= 1'b1;
        end
    end

    // =========================================================================
    // Heartbeat on the bus clock
    // =========================================================================

    logic       beat_seen;
    logic       beat_last;
    logic       toggled;
    logic [3:0] silent;
    logic [1:0] back;

    // The synchroniser leaves reset with rst_n itself, not two bus cycles
    // later, so that it samples the heartbeat's first toggle before the second
    // one can undo it.
    ce_sync beat_sync (
        .clk   (clk_bus),
        .rst_n (rst_n),
        .d     (heartbeat),
        .q     (beat_seen)
    );

    assign toggled = beat_seen != beat_last;

    always_ff @(posedge clk_bus or negedge bus_rst_n) begin
        if (!bus_rst_n) begin
            beat_last     <= 1'b0;
            silent        <= 4'd0;
            back          <= 2'd0;
            ref_lost      <= 1'b0;
            never_arrived <= 1'b1;
        end else begin
            beat_last <= beat_seen;

            if (toggled) begin
                silent        <= 4'd0;
                never_arrived <= 1'b0;
            end else if (silent != 4'hf) begin
                silent <= silent + 4'd1;
            end

            // Lost after limit silent cycles, back two cycles after a toggle
            if (!toggled && {1'b0, silent} + 5'd1 >= {1'b0, limit}) begin
                ref_lost <= 1'b1;
                back     <= 2'd0;
            end else if (ref_lost) begin
                if (toggled || back != 2'd0)
                    back <= back + 2'd1;
                if (back == 2'(RETURN_CYCLES))
                    ref_lost <= 1'b0;
            end
        end
    end

endmodule
