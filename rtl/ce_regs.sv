// =============================================================================
// ce_regs.sv -- register block on the 100 MHz bus
// =============================================================================
`timescale 1ps/1fs

module ce_regs #(
    parameter logic [31:0] CTRL_RESET   = 32'd0,
    parameter logic [3:0]  LIMIT_RESET  = 4'd4,
    parameter logic [2:0]  MODE_RESET   = 3'd0,
    parameter logic [6:0]  HALF_RESET   = 7'd0,
    parameter logic [6:0]  GAIN_RESET   = 7'd0,
    parameter bit          DONE_RESET   = 1'b0
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              bus_valid,
    input  logic              bus_write,
    input  logic [7:0]        bus_addr,
    input  logic [31:0]       bus_wdata,
    output logic [31:0]       bus_rdata,
    output logic [31:0]       ctrl,
    output logic [3:0]        limit,

    // Status bits, already on the bus clock
    input  logic              locked,
    input  logic              lol,
    input  logic              ref_lost,
    input  logic              never_arrived,

    // Snapshot from clk_logic, stable while its toggle crosses
    input  logic              snapshot_toggle,
    input  logic [1:0]        snapshot_band,
    input  logic [3:0]        snapshot_coarse,
    input  logic [3:0]        snapshot_fine,
    input  logic [2:0]        snapshot_mode,
    input  logic [1:0]        snapshot_cause,
    input  logic signed [5:0] snapshot_error,
    input  logic [6:0]        snapshot_half_period,
    input  logic [6:0]        snapshot_gain,
    input  logic              snapshot_cal_fail,
    input  logic              snapshot_cal_done,

    // Calibration status, as the snapshot last brought it
    output logic              cal_fail
);

    // =========================================================================
    // Map
    // =========================================================================

    localparam logic [7:0]  CTRL     = 8'h00;
    localparam logic [7:0]  STATUS   = 8'h04;
    localparam logic [7:0]  CODES    = 8'h08;
    localparam logic [7:0]  ERROR    = 8'h0C;
    localparam logic [7:0]  CONFIG   = 8'h10;
    localparam logic [7:0]  WATCHDOG = 8'h14;

    localparam logic [31:0] CTRL_MASK   = 32'h007F_FF37;
    localparam logic [3:0]  LIMIT_FLOOR = 4'd3;

    // =========================================================================
    // Snapshot capture
    // =========================================================================

    logic             toggle_seen;
    logic             toggle_last;
    logic [1:0]       band;
    logic [3:0]       coarse;
    logic [3:0]       fine;
    logic [2:0]       mode;
    logic [1:0]       cause;
    logic signed [5:0] error;
    logic [6:0]       half_period;
    logic [6:0]       gain;
    logic             cal_done;

    ce_sync toggle_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (snapshot_toggle),
        .q     (toggle_seen)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            band        <= 2'd0;
            coarse      <= 4'd0;
            fine        <= 4'd0;
            mode        <= MODE_RESET;
            cause       <= 2'd0;
            error       <= 6'sd0;
            half_period <= HALF_RESET;
            gain        <= GAIN_RESET;
            cal_fail    <= 1'b0;
            cal_done    <= DONE_RESET;
        end else begin
            toggle_last <= toggle_seen;
            if (toggle_seen != toggle_last) begin
                band        <= snapshot_band;
                coarse      <= snapshot_coarse;
                fine        <= snapshot_fine;
                mode        <= snapshot_mode;
                cause       <= snapshot_cause;
                error       <= snapshot_error;
                half_period <= snapshot_half_period;
                gain        <= snapshot_gain;
                cal_fail    <= snapshot_cal_fail;
                cal_done    <= snapshot_cal_done;
            end
        end
    end

    // =========================================================================
    // Events and writes
    // =========================================================================

    logic lol_last;
    logic ref_lost_last;
    logic lol_event;
    logic ref_lost_event;
    logic write_status;

    assign write_status = bus_valid && bus_write && bus_addr == STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl           <= CTRL_RESET & CTRL_MASK;
            limit          <= LIMIT_RESET;
            lol_last       <= 1'b0;
            ref_lost_last  <= 1'b0;
            lol_event      <= 1'b0;
            ref_lost_event <= 1'b0;
        end else begin
            lol_last      <= lol;
            ref_lost_last <= ref_lost;

            if (lol && !lol_last)
                lol_event <= 1'b1;
            else if (write_status && bus_wdata[8])
                lol_event <= 1'b0;

            if (ref_lost && !ref_lost_last)
                ref_lost_event <= 1'b1;
            else if (write_status && bus_wdata[9])
                ref_lost_event <= 1'b0;

            if (bus_valid && bus_write && bus_addr == CTRL)
                ctrl <= bus_wdata & CTRL_MASK;

            if (bus_valid && bus_write && bus_addr == WATCHDOG)
                limit <= (bus_wdata[3:0] < LIMIT_FLOOR) ? LIMIT_FLOOR : bus_wdata[3:0];
        end
    end

    // =========================================================================
    // Reads
    // =========================================================================

    logic [31:0] read_value;
    logic [3:0]  error_cause;

    assign error_cause = (ref_lost && never_arrived) ? 4'd3 : {2'b00, cause};

    always_comb begin
        case (bus_addr)
            CTRL:     read_value = ctrl;
            STATUS:   read_value = {22'd0, ref_lost_event, lol_event, 3'd0, cal_done,
                                    cal_fail, ref_lost, lol, locked && !ref_lost};
            CODES:    read_value = {17'd0, mode, fine, coarse, 2'd0, band};
            ERROR:    read_value = {18'd0, error, 4'd0, error_cause};
            CONFIG:   read_value = {17'd0, gain, 1'b0, half_period};
            WATCHDOG: read_value = {28'd0, limit};
            default:  read_value = 32'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bus_rdata <= 32'd0;
        else if (bus_valid && !bus_write)
            bus_rdata <= read_value;
        else
            bus_rdata <= 32'd0;
    end

endmodule
