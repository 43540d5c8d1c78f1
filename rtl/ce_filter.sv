// =============================================================================
// ce_filter.sv -- tracking integrator and acquisition gear
// =============================================================================
`timescale 1ps/1fs

module ce_filter #(
    // Gains are in units of 2^-FRAC_BITS fine codes per unit of error. The
    // defaults give a loop gain per update of 0.067 to 0.075 for a fine step of
    // 1.5 ps in band 0 (bands 1.34x apart) and sigma_T of 2 ps. 16 x gain must
    // stay below 2^FRAC_BITS so that one pair moves the code by one at most.
    parameter int FRAC_BITS  = 10,
    parameter int GAIN_BAND0 = 8,
    parameter int GAIN_BAND1 = 6,
    parameter int GAIN_BAND2 = 4,
    parameter int GAIN_BAND3 = 3,
    parameter int GEAR_PAIRS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              update,
    input  logic              locked,
    input  logic [1:0]        band,
    input  logic signed [5:0] error,
    output logic signed [1:0] step
);

    localparam int                   SUM_BITS = FRAC_BITS + 2;
    localparam logic [FRAC_BITS-1:0] HALF     = FRAC_BITS'(1) << (FRAC_BITS - 1);

    logic [FRAC_BITS-1:0]       fraction;
    logic [FRAC_BITS-1:0]       fraction_next;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [SUM_BITS-1:0] product;
    logic signed [1:0]          whole;
    logic [5:0]                 gain;

    logic       armed;
    logic       active;
    logic       down;
    logic [2:0] run;
    logic       run_positive;

    logic       positive;
    logic       negative;
    logic       saturated;
    logic       onward;
    logic       fire;
    logic [2:0] run_next;

    // Gain of the band in use
    always_comb begin
        case (band)
            2'd0:    gain = 6'(GAIN_BAND0);
            2'd1:    gain = 6'(GAIN_BAND1);
            2'd2:    gain = 6'(GAIN_BAND2);
            default: gain = 6'(GAIN_BAND3);
        endcase
    end

    // Integrator, a late feedback lowers the code
    assign product       = SUM_BITS'(error) * $signed({1'b0, gain});
    assign sum           = $signed({2'b00, fraction}) - product;
    assign fraction_next = sum[FRAC_BITS-1:0];
    assign whole         = sum[SUM_BITS-1:FRAC_BITS];

    // Gear
    // A noiseless detector saturates within a code of the crossing, so runs of
    // four saturated pairs are normal before the integrator first moves. The
    // gear is armed only by an integrator step, and every such step restarts
    // the count, which keeps it out of the dither.
    assign positive  = error > 6'sd0;
    assign negative  = error < 6'sd0;
    assign saturated = (error == 6'sd16) || (error == -6'sd16);
    assign onward    = !locked && (down ? positive : negative);
    assign run_next  = (run != 3'd0 && run_positive == positive) ? run + 3'd1 : 3'd1;
    assign fire      = armed && !locked && saturated && whole == 2'sd0 && run_next == 3'(GEAR_PAIRS);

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
            run          <= 3'd0;
            run_positive <= 1'b0;
        end else if (clear) begin
            fraction <= HALF;
            armed    <= 1'b0;
            active   <= 1'b0;
            run      <= 3'd0;
        end else if (update) begin
            if (active) begin
                if (!onward) begin
                    active   <= 1'b0;
                    armed    <= 1'b0;
                    fraction <= HALF;
                end
            end else if (fire) begin
                active <= 1'b1;
                down   <= positive;
                run    <= 3'd0;
            end else begin
                fraction     <= fraction_next;
                armed        <= armed || whole != 2'sd0;
                run          <= (saturated && whole == 2'sd0 && !locked) ? run_next : 3'd0;
                run_positive <= positive;
            end
        end
    end

endmodule
