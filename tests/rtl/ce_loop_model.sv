// =============================================================================
// ce_loop_model.sv -- behavioural divider, line, arbiters and bus master
// =============================================================================
`timescale 1ps/1fs

module ce_loop_model #(
    parameter real PERIOD_PS = 250.0,
    parameter real BUS_PS    = 10000.0,
    parameter real BUS_SKEW  = 1234.0
) (
    input  logic        en,
    input  logic        swap,
    input  logic [1:0]  band,
    input  logic [3:0]  coarse,
    input  logic [3:0]  fine,
    input  logic        load,
    input  logic [31:0] bus_rdata,
    output logic        clk_free,
    output logic        clk_logic,
    output logic [7:0]  arb,
    output logic        clk_bus,
    output logic        bus_valid,
    output logic        bus_write,
    output logic [7:0]  bus_addr,
    output logic [31:0] bus_wdata
);

    // =========================================================================
    // Set by the testbench
    // =========================================================================

    real path_ps;
    real offset_ps [8];
    real coarse_ps [4];
    real fine_ratio;
    bit  running;
    bit  stuck;

    // Line codes, phase error of the last detection, load history
    int  line_band;
    int  line_coarse;
    int  line_fine;
    real phase_ps;
    bit  line_known;
    int  loads;
    int  load_faults;

    logic gate;
    logic load_seen;
    logic toggle_due;
    logic known_before;
    logic pending;
    int   pending_band;
    int   pending_coarse;
    int   pending_fine;
    logic [9:0] codes_last;

    initial begin
        path_ps    = 0.0;
        fine_ratio = 1.27;
        for (int k = 0; k < 8; k++)
            offset_ps[k] = 0.0;
        for (int k = 0; k < 4; k++)
            coarse_ps[k] = 22.0;
        running     = 1'b1;
        stuck       = 1'b0;
        line_band   = 0;
        line_coarse = 0;
        line_fine   = 0;
        phase_ps    = 0.0;
        line_known  = 1'b0;
        loads       = 0;
        load_faults = 0;
        clk_free    = 1'b0;
        clk_bus     = 1'b0;
        gate        = 1'b0;
        arb         = 8'd0;
        load_seen   = 1'b0;
        toggle_due  = 1'b0;
        pending     = 1'b0;
        codes_last  = 10'd0;
        bus_valid   = 1'b0;
        bus_write   = 1'b0;
        bus_addr    = 8'd0;
        bus_wdata   = 32'd0;
    end

    // =========================================================================
    // Clocks
    // =========================================================================
    // A stopped reference leaves clk_free low.

    always begin
        #(4 * PERIOD_PS);
        if (running || clk_free)
            clk_free = ~clk_free;
    end

    // Clock gate latch, open while clk_free is low
    always @(clk_free or en)
        if (!clk_free)
            gate = en;

    assign clk_logic = clk_free & gate;

    initial begin
        #(BUS_SKEW);
        forever #(BUS_PS / 2.0) clk_bus = ~clk_bus;
    end

    // =========================================================================
    // Line
    // =========================================================================

    function automatic int gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int k = 2; k >= 0; k--)
            binary[k] = binary[k + 1] ^ gray[k];
        return int'(binary);
    endfunction

    function automatic real wrap(input real t);
        return t - PERIOD_PS * $floor((t + PERIOD_PS / 2.0) / PERIOD_PS);
    endfunction

    function automatic real delay_ps(input int b, input int c, input int f);
        return c * coarse_ps[b] + f * coarse_ps[b] * fine_ratio / 15.0;
    endfunction

    // Rule for one load: at most one coarse step of line movement, one Gray
    // bit, and a band change only from and to coarse 0, fine 0
    function automatic string step_fault(input int band_was, input logic [3:0] gray_was,
                                         input int fine_was, input int band_now,
                                         input logic [3:0] gray_now, input int fine_now);
        int coarse_was;
        int coarse_now;
        int move;
        int flips;
        coarse_was = gray_to_binary(gray_was);
        coarse_now = gray_to_binary(gray_now);
        move       = 12 * (coarse_now - coarse_was) + fine_now - fine_was;
        flips      = 0;
        for (int k = 0; k < 4; k++)
            flips += int'(gray_now[k] ^ gray_was[k]);
        if (band_now != band_was && (coarse_was != 0 || fine_was != 0 || coarse_now != 0 || fine_now != 0))
            return $sformatf("band %0d to %0d away from code 0/0", band_was, band_now);
        if (flips > 1)
            return $sformatf("Gray code %b follows %b", gray_now, gray_was);
        if (move > 12 || move < -12)
            return $sformatf("line moves %0d fine codes", move);
        return "";
    endfunction

    // Code path and load monitor
    // A code loaded by a toggle at one edge is in the line for the detections
    // of the cycle after that, the late end of the retime synchroniser.
    always @(posedge clk_logic) begin
        #1;
        if (pending) begin
            line_band   = pending_band;
            line_coarse = pending_coarse;
            line_fine   = pending_fine;
            pending     = 1'b0;
        end

        known_before = line_known;
        if (load !== load_seen) begin
            string fault;
            if (line_known && {band, coarse, fine} !== codes_last) begin
                load_faults++;
                $display("LOAD FAULT at %0t: codes changed with the load toggle", $time);
            end
            fault = step_fault(line_band, line_coarse ^ (line_coarse >> 1), line_fine,
                               int'(band), coarse, int'(fine));
            if (line_known && fault != "") begin
                load_faults++;
                $display("LOAD FAULT at %0t: %s", $time, fault);
            end
            pending        = 1'b1;
            pending_band   = int'(band);
            pending_coarse = gray_to_binary(coarse);
            pending_fine   = int'(fine);
            load_seen      = load;
            line_known     = 1'b1;
            toggle_due     = 1'b0;
            loads++;
        end else if (toggle_due) begin
            load_faults++;
            $display("LOAD FAULT at %0t: no load toggle after a code change", $time);
            toggle_due = 1'b0;
        end
        if ({band, coarse, fine} !== codes_last && known_before)
            toggle_due = 1'b1;
        codes_last = {band, coarse, fine};

        // Detection on reference edge 5
        #(5 * PERIOD_PS - 1);
        phase_ps = stuck ? path_ps
                         : wrap(path_ps + delay_ps(line_band, line_coarse, line_fine));
        for (int k = 0; k < 8; k++)
            arb[k] = swap ? (-phase_ps > offset_ps[k]) : (phase_ps > offset_ps[k]);
    end

    // rst_n clears the code flops, so every load from power-up on is judged
    // against the reset codes band 0, coarse 0, fine 0
    function automatic void reset_line();
        line_band   = 0;
        line_coarse = 0;
        line_fine   = 0;
        line_known  = 1'b1;
        load_seen   = 1'b0;
        toggle_due  = 1'b0;
        pending     = 1'b0;
        codes_last  = 10'd0;
    endfunction

    // =========================================================================
    // Bus master
    // =========================================================================

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk_bus);
        #1;
        bus_valid = 1'b1;
        bus_write = 1'b1;
        bus_addr  = address;
        bus_wdata = data;
        @(posedge clk_bus);
        #1;
        bus_valid = 1'b0;
        bus_write = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] data);
        @(posedge clk_bus);
        #1;
        bus_valid = 1'b1;
        bus_write = 1'b0;
        bus_addr  = address;
        @(posedge clk_bus);
        #1;
        bus_valid = 1'b0;
        data      = bus_rdata;
    endtask

endmodule
