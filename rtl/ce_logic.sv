// =============================================================================
// ce_logic.sv -- loop logic top
// =============================================================================
`timescale 1ps/1fs

module ce_logic #(
    parameter logic [31:0] CTRL_RESET      = 32'd0,
    parameter int          FRAC_BITS       = 10,
    parameter int          GEAR_PAIRS      = 4,
    parameter int          RECENTRE        = 12,
    parameter int          HALF_LIMIT      = 78,
    parameter int          LOCK_PAIRS      = 32,
    parameter int          RELOCK_PAIRS    = 16,
    parameter int          LOSS_PAIRS      = 256,
    parameter int          SNAPSHOT_CYCLES = 32,
    parameter logic [3:0]  LIMIT_RESET     = 4'd4
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        clk_free,
    input  logic [7:0]  arb,
    output logic        swap,
    output logic [1:0]  band,
    output logic [3:0]  coarse,
    output logic [3:0]  fine,
    output logic        load,
    output logic        en,
    input  logic        clk_bus,
    input  logic        bus_valid,
    input  logic        bus_write,
    input  logic [7:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,
    output logic        locked,
    output logic        lol,
    output logic        ref_lost,
    output logic        cal_fail
);

    // Values the status registers hold until the first snapshot
    localparam bit         RESET_ENABLE = CTRL_RESET[0];
    localparam bit         RESET_DONE   = RESET_ENABLE && !CTRL_RESET[2];
    localparam logic [2:0] RESET_MODE   = 3'd4;    // walking from the reset codes
    localparam logic [6:0] RESET_HALF   = CTRL_RESET[22:16];
    localparam logic [6:0] RESET_GAIN   = (RESET_HALF == 7'd0) ? 7'd1 : RESET_HALF;

    // =========================================================================
    // Bus clock domain
    // =========================================================================

    logic        bus_rst_n;
    logic [31:0] ctrl;
    logic [3:0]  limit;
    logic        never_arrived;
    logic        locked_bus;
    logic        lol_bus;
    logic        snapshot_toggle;

    logic [1:0]        snapshot_band;
    logic [3:0]        snapshot_coarse;
    logic [3:0]        snapshot_fine;
    logic [2:0]        snapshot_mode;
    logic [1:0]        snapshot_cause;
    logic signed [5:0] snapshot_error;
    logic [6:0]        snapshot_half_period;
    logic [6:0]        snapshot_gain;
    logic              snapshot_cal_fail;
    logic              snapshot_cal_done;

    ce_sync bus_reset (
        .clk   (clk_bus),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (bus_rst_n)
    );

    ce_watchdog watchdog (
        .clk_free      (clk_free),
        .clk_bus       (clk_bus),
        .rst_n         (rst_n),
        .bus_rst_n     (bus_rst_n),
        .limit         (limit),
        .en            (en),
        .ref_lost      (ref_lost),
        .never_arrived (never_arrived)
    );

    ce_regs #(
        .CTRL_RESET   (CTRL_RESET),
        .LIMIT_RESET  (LIMIT_RESET),
        .MODE_RESET   (RESET_MODE),
        .HALF_RESET   (RESET_HALF),
        .GAIN_RESET   (RESET_GAIN),
        .DONE_RESET   (RESET_DONE)
    ) regs (
        .clk                  (clk_bus),
        .rst_n                (bus_rst_n),
        .bus_valid            (bus_valid),
        .bus_write            (bus_write),
        .bus_addr             (bus_addr),
        .bus_wdata            (bus_wdata),
        .bus_rdata            (bus_rdata),
        .ctrl                 (ctrl),
        .limit                (limit),
        .locked               (locked_bus),
        .lol                  (lol_bus),
        .cal_fail             (cal_fail),
        .ref_lost             (ref_lost),
        .never_arrived        (never_arrived),
        .snapshot_toggle      (snapshot_toggle),
        .snapshot_band        (snapshot_band),
        .snapshot_coarse      (snapshot_coarse),
        .snapshot_fine        (snapshot_fine),
        .snapshot_mode        (snapshot_mode),
        .snapshot_cause       (snapshot_cause),
        .snapshot_error       (snapshot_error),
        .snapshot_half_period (snapshot_half_period),
        .snapshot_gain        (snapshot_gain),
        .snapshot_cal_fail    (snapshot_cal_fail),
        .snapshot_cal_done    (snapshot_cal_done)
    );

    assign locked   = locked_bus && !ref_lost;
    assign lol      = lol_bus;

    // =========================================================================
    // Loop
    // =========================================================================
    // rst_n is used directly in the clk_logic domain. Its release always lands
    // while en still holds clk_logic off, so no synchroniser is needed there.

    logic              enable;
    logic              valid;
    logic signed [5:0] error;
    logic signed [1:0] step;
    logic [6:0]        gain;
    logic [1:0]        band_code;
    logic [3:0]        coarse_code;
    logic [3:0]        fine_code;
    logic [2:0]        mode;
    logic [6:0]        half_period;
    logic              tracking;
    logic              update;
    logic              restart;
    logic              held;
    logic              range_end;
    logic              lost;
    logic              cal_done;
    logic              cal_fail_logic;
    logic [1:0]        cause;
    logic              locked_logic;
    logic              lol_logic;

    ce_sync #(
        .RESET_VALUE (RESET_ENABLE)
    ) enable_sync (
        .clk   (clk_logic),
        .rst_n (rst_n),
        .d     (ctrl[0]),
        .q     (enable)
    );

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
        .RECENTRE   (RECENTRE),
        .GEAR_PAIRS (GEAR_PAIRS)
    ) filter (
        .clk         (clk_logic),
        .rst_n       (rst_n),
        .clear       (!tracking),
        .restart     (restart),
        .update      (update),
        .locked      (locked_logic),
        .half_period (half_period),
        .error       (error),
        .step        (step),
        .gain        (gain)
    );

    // CTRL fields other than ENABLE are read only when the synchronised
    // ENABLE leaves park, so they have been stable for two clk_logic cycles.
    ce_sequencer #(
        .CTRL_RESET (CTRL_RESET),
        .RECENTRE   (RECENTRE),
        .HALF_LIMIT (HALF_LIMIT)
    ) sequencer (
        .clk                (clk_logic),
        .rst_n              (rst_n),
        .ref_lost           (ref_lost),
        .enable             (enable),
        .hold               (ctrl[1]),
        .search             (ctrl[2]),
        .preset_band        (ctrl[5:4]),
        .preset_coarse      (ctrl[11:8]),
        .preset_fine        (ctrl[15:12]),
        .preset_half_period (ctrl[22:16]),
        .valid              (valid),
        .error              (error),
        .step               (step),
        .lost               (lost),
        .band               (band),
        .coarse             (coarse),
        .fine               (fine),
        .load               (load),
        .band_code          (band_code),
        .coarse_code        (coarse_code),
        .fine_code          (fine_code),
        .mode               (mode),
        .half_period        (half_period),
        .tracking           (tracking),
        .update             (update),
        .restart            (restart),
        .held               (held),
        .range_end          (range_end),
        .cal_done           (cal_done),
        .cal_fail           (cal_fail_logic),
        .cause              (cause)
    );

    ce_lock_detect #(
        .LOCK_PAIRS   (LOCK_PAIRS),
        .RELOCK_PAIRS (RELOCK_PAIRS),
        .LOSS_PAIRS   (LOSS_PAIRS),
        .RECENTRE     (RECENTRE)
    ) lock_detect (
        .clk         (clk_logic),
        .rst_n       (rst_n),
        .ref_lost    (ref_lost),
        .restart     (restart),
        .tracking    (tracking),
        .update      (update),
        .held        (held),
        .error       (error),
        .coarse_code (coarse_code),
        .fine_code   (fine_code),
        .range_end   (range_end),
        .locked      (locked_logic),
        .lol         (lol_logic),
        .lost        (lost)
    );

    // =========================================================================
    // Status crossing
    // =========================================================================
    // LOCKED and LOL pass two-flop synchronisers. Everything else is copied
    // into a snapshot every SNAPSHOT_CYCLES clk_logic cycles with a toggle. The
    // bus copies them within four bus cycles of the toggle, well before the
    // next snapshot, and a stopped clk_logic simply leaves the last one.
    // CAL_FAIL and CAL_DONE travel in the snapshot, so a read of ERROR or
    // CONFIG after either flag always agrees with it.

    logic [5:0]        snapshot_count;
    logic signed [5:0] last_error;

    ce_sync locked_sync   (.clk(clk_bus), .rst_n(bus_rst_n), .d(locked_logic),   .q(locked_bus));
    ce_sync lol_sync      (.clk(clk_bus), .rst_n(bus_rst_n), .d(lol_logic),      .q(lol_bus));

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            last_error           <= 6'sd0;
            snapshot_count       <= 6'd0;
            snapshot_toggle      <= 1'b0;
            snapshot_band        <= 2'd0;
            snapshot_coarse      <= 4'd0;
            snapshot_fine        <= 4'd0;
            snapshot_mode        <= RESET_MODE;
            snapshot_cause       <= 2'd0;
            snapshot_error       <= 6'sd0;
            snapshot_half_period <= RESET_HALF;
            snapshot_gain        <= RESET_GAIN;
            snapshot_cal_fail    <= 1'b0;
            snapshot_cal_done    <= RESET_DONE;
        end else begin
            if (valid)
                last_error <= error;

            snapshot_count <= (snapshot_count == 6'(SNAPSHOT_CYCLES - 1)) ? 6'd0
                                                                          : snapshot_count + 6'd1;
            if (snapshot_count == 6'd0) begin
                snapshot_toggle      <= ~snapshot_toggle;
                snapshot_band        <= band_code;
                snapshot_coarse      <= coarse_code;
                snapshot_fine        <= fine_code;
                snapshot_mode        <= mode;
                snapshot_cause       <= cause;
                snapshot_error       <= last_error;
                snapshot_half_period <= half_period;
                snapshot_gain        <= gain;
                snapshot_cal_fail    <= cal_fail_logic;
                snapshot_cal_done    <= cal_done;
            end
        end
    end

endmodule
