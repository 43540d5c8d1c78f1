// =============================================================================
// ce_filter.sv -- tracking integrator and acquisition gear
// =============================================================================
`timescale 1ps/1fs

module ce_filter #(
    parameter int FRAC_BITS  = 10,
    parameter int GEAR_PAIRS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              restart,
    input  logic              update,
    input  logic              locked,
    input  logic [3:0]        half_period,
    input  logic signed [5:0] error,
    output logic signed [1:0] step,
    output logic [5:0]        gain
);

    localparam int                   SUM_BITS = FRAC_BITS + 2;
    localparam logic [FRAC_BITS-1:0] HALF     = FRAC_BITS'(1) << (FRAC_BITS - 1);

    logic [FRAC_BITS-1:0]       fraction;
    logic [FRAC_BITS-1:0]       fraction_next;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] product;
    logic signed [1:0]          whole;
    logic [7:0]                 lock_run;

    logic       armed;
    logic       active;
    logic       down;
    logic [7:0] run;
    logic [7:0] run_next;
    logic       run_positive;

    logic       positive;
    logic       negative;
    logic       saturated;
    logic       onward;
    logic       fire;

    // Gain and gear threshold in lock
    // The gain is n in units of 2^-10 fine codes per unit of E, which keeps the
    // loop gain per update near 0.066 in every band. A count of 0 would stop the
    // integrator, so it is taken as 1. lock_run is 2 x 1024 / (16 x gain)
    // rounded up, the saturated pairs of two integrator code steps.
    assign gain = (half_period == 4'd0) ? 6'd1 : {2'b00, half_period};

    always_comb begin
        case (gain)
            6'd1:    lock_run = 8'd128;
            6'd2:    lock_run = 8'd64;
            6'd3:    lock_run = 8'd43;
            6'd4:    lock_run = 8'd32;
            6'd5:    lock_run = 8'd26;
            6'd6:    lock_run = 8'd22;
            6'd7:    lock_run = 8'd19;
            6'd8:    lock_run = 8'd16;
            6'd9:    lock_run = 8'd15;
            6'd10:   lock_run = 8'd13;
            6'd11:   lock_run = 8'd12;
            6'd12:   lock_run = 8'd11;
            6'd13:   lock_run = 8'd10;
            6'd14:   lock_run = 8'd10;
            default: lock_run = 8'd9;
        endcase
    end

    // Integrator, a late feedback lowers the code
    assign product       = SUM_BITS'(error) * $signed({1'b0, gain});
    assign sum           = $signed({2'b00, fraction}) - product;
    assign fraction_next = sum[FRAC_BITS-1:0];
    assign whole         = sum[SUM_BITS-1:FRAC_BITS];

    // Saturated run of one sign
    assign positive  = error > 6'sd0;
    assign negative  = error < 6'sd0;
    assign saturated = (error == 6'sd16) || (error == -6'sd16);
    assign run_next  = !saturated                           ? 8'd0 :
                       (run == 8'd0 || run_positive != positive) ? 8'd1 :
                       (run == 8'hff)                       ? run  : run + 8'd1;

    // Gear
    // A noiseless detector saturates within a code of the crossing, so out of
    // lock the gear is armed only by an integrator step and every step restarts
    // the run. In lock dither saturates E for several pairs between code steps,
    // so the run must outlast two code steps and integrator steps do not end it.
    assign onward = down ? positive : negative;
    assign fire   = locked ? run_next == lock_run + 8'd1
                           : armed && whole == 2'sd0 && run_next == 8'(GEAR_PAIRS);

    // The code reaches the detector two pairs after it is set, so the gear has
    // run one code past the crossing when the sign changes and steps back once.
    always_comb begin
        if (active)
            step = (onward ^ down) ? 2'sd1 : -2'sd1;
        else if (fire)
            step = positive ? -2'sd1 : 2'sd1;
        else
            step = whole;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction     <= HALF;
            armed        <= 1'b0;
            active       <= 1'b0;
            down         <= 1'b0;
            run          <= 8'd0;
            run_positive <= 1'b0;
        end else if (clear) begin
            fraction <= HALF;
            armed    <= 1'b0;
            active   <= 1'b0;
            run      <= 8'd0;
        end else if (restart) begin
            armed  <= 1'b0;
            active <= 1'b0;
            run    <= 8'd0;
        end else if (update) begin
            if (active) begin
                if (!onward) begin
                    active   <= 1'b0;
                    armed    <= 1'b0;
                    fraction <= HALF;
                    run      <= 8'd0;
                end
            end else if (fire) begin
                active <= 1'b1;
                down   <= positive;
                run    <= 8'd0;
            end else begin
                fraction     <= fraction_next;
                armed        <= armed || whole != 2'sd0;
                run          <= (locked || whole == 2'sd0) ? run_next : 8'd0;
                run_positive <= positive;
            end
        end
    end

endmodule
