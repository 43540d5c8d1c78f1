// =============================================================================
// ce_filter.sv -- tracking integrator and acquisition gear
// =============================================================================
`timescale 1ps/1fs

module ce_filter #(
    parameter int FRAC_BITS  = 10,
    parameter int RECENTRE   = 12,
    parameter int GEAR_PAIRS = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              restart,
    input  logic              update,
    input  logic              locked,
    input  logic [6:0]        half_period,
    input  logic signed [5:0] error,
    output logic signed [1:0] step,
    output logic [6:0]        gain
);

    // One fine code is RECENTRE << FRAC_BITS counts, so a gain equal to the
    // half period in fine positions gives the same loop gain in every band.
    localparam int          CODE      = RECENTRE << FRAC_BITS;
    localparam int          SUM_BITS  = $clog2(CODE) + 2;
    localparam int          SATURATED = 16;
    localparam logic [15:0] LOCK_RUN  = 16'(2 * CODE / SATURATED);

    logic [SUM_BITS-3:0]        fraction;
    logic signed [SUM_BITS-1:0] product;
    logic signed [SUM_BITS-1:0] sum;
    logic signed [1:0]          whole;
    logic [SUM_BITS-3:0]        fraction_next;

    logic       armed;
    logic       active;
    logic       down;
    logic [7:0] run;
    logic [7:0] run_next;
    logic       run_positive;
    logic [15:0] run_product;

    logic       positive;
    logic       negative;
    logic       saturated;
    logic       onward;
    logic       lock_fire;
    logic       fire;

    // A half period of 0 would stop the integrator, so it counts as 1
    assign gain = (half_period == 7'd0) ? 7'd1 : half_period;

    // Integrator, a late feedback lowers the code
    assign product = SUM_BITS'(error) * $signed({1'b0, gain});
    assign sum     = $signed({2'b00, fraction}) - product;

    always_comb begin
        if (sum < 0) begin
            whole         = -2'sd1;
            fraction_next = (SUM_BITS-2)'(sum + CODE);
        end else if (sum >= CODE) begin
            whole         = 2'sd1;
            fraction_next = (SUM_BITS-2)'(sum - CODE);
        end else begin
            whole         = 2'sd0;
            fraction_next = (SUM_BITS-2)'(sum);
        end
    end

    // Saturated run of one sign
    assign positive  = error > 6'sd0;
    assign negative  = error < 6'sd0;
    assign saturated = (error == 6'sd16) || (error == -6'sd16);
    assign run_next  = !saturated                                ? 8'd0 :
                       (run == 8'd0 || run_positive != positive) ? 8'd1 :
                       (run == 8'hff)                            ? run  : run + 8'd1;

    // Gear
    // A noiseless detector saturates within a code of the crossing, so out of
    // lock the gear is armed only by an integrator step and every step restarts
    // the run. In lock dither saturates E for several pairs between code steps,
    // so the run must outlast two code steps, ceil(LOCK_RUN / gain) pairs, and
    // integrator steps do not end it. It fires on the pair after that run.
    assign run_product = 16'(run_next) * 16'(gain);
    assign lock_fire   = run_next >= 8'd2 && run_product - 16'(gain) >= LOCK_RUN
                         && run_product - 16'(2 * gain) < LOCK_RUN;
    assign onward      = down ? positive : negative;
    assign fire        = locked ? lock_fire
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
            fraction     <= (SUM_BITS-2)'(CODE / 2);
            armed        <= 1'b0;
            active       <= 1'b0;
            down         <= 1'b0;
            run          <= 8'd0;
            run_positive <= 1'b0;
        end else if (clear) begin
            fraction <= (SUM_BITS-2)'(CODE / 2);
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
                    fraction <= (SUM_BITS-2)'(CODE / 2);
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
