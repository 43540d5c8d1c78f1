// =============================================================================
// tb_reset.sv -- reset values, gate enable and unknown outputs
// =============================================================================
`timescale 1ps/1fs

module tb_reset #(
    parameter logic [31:0] CTRL_RESET  = 32'd0,
    parameter logic [3:0]  LIMIT_RESET = 4'd4,
    parameter real         BUS_SKEW    = 1234.0
);

    localparam int          WAIT_FREE   = 40;
    localparam int          WAIT_BUS    = 30;
    localparam int          RUN_CYCLES  = 400;
    localparam logic [7:0]  CTRL        = 8'h00;
    localparam logic [7:0]  STATUS      = 8'h04;
    localparam logic [7:0]  ERROR       = 8'h0C;
    localparam logic [7:0]  WATCHDOG    = 8'h14;
    localparam logic [31:0] ENABLE      = 32'h1;
    localparam logic [31:0] SEARCH      = 32'h4;
    localparam bit          HELD        = CTRL_RESET[0] && CTRL_RESET[1] && !CTRL_RESET[2];
    localparam logic [2:0]  MODE_RETURN = 3'd4;
    localparam logic [2:0]  MODE_TRACK  = 3'd3;

    `include "ce_logic_nets.svh"

    ce_logic #(
        .CTRL_RESET  (CTRL_RESET),
        .LIMIT_RESET (LIMIT_RESET)
    ) dut (.*);

    ce_loop_model #(
        .BUS_SKEW (BUS_SKEW)
    ) model (.*);

    int failures = 0;
    int unknowns = 0;
    bit checking = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    task automatic finish();
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end
        $fatal(1, "FAIL: %0d failed checks", failures);
    endtask

    // =========================================================================
    // Unknown outputs
    // =========================================================================
    // Every output at every clk_free edge and at every change, from the first
    // reset on.

    wire [55:0] outputs = {swap, band, coarse, fine, load, en, bus_rdata, locked, lol, ref_lost,
                           cal_fail};

    always @(outputs or clk_free)
        if (checking && $isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 10)
                fail($sformatf("unknown output %b at %0t", outputs, $time));
        end

    // Codes of the first tracking cycle, band, binary coarse and fine
    logic [9:0] first_track;

    always @(posedge clk_logic)
        if (dut.sequencer.mode === MODE_TRACK && first_track === 10'bx)
            first_track = {dut.sequencer.band_code, dut.sequencer.coarse_code, dut.sequencer.fine_code};

    // =========================================================================
    // Waits, each with a count
    // =========================================================================

    task automatic wait_free(input string name, input logic expected, input int limit,
                             output int edges);
        edges = 0;
        while (en !== expected && edges < limit) begin
            @(posedge clk_free);
            #1;
            edges++;
        end
        if (en !== expected) begin
            fail($sformatf("%s: en not %b after %0d clk_free edges", name, expected, limit));
            finish();
        end
    endtask

    task automatic wait_lost(input string name, input logic expected, input int limit,
                             output int cycles);
        cycles = 0;
        while (ref_lost !== expected && cycles < limit) begin
            @(posedge clk_bus);
            #1;
            cycles++;
        end
        if (ref_lost !== expected) begin
            fail($sformatf("%s: ref_lost not %b after %0d bus cycles", name, expected, limit));
            finish();
        end
    endtask

    task automatic expect_register(input string name, input logic [7:0] address,
                                   input logic [31:0] mask, input logic [31:0] expected);
        logic [31:0] value;
        model.read_register(address, value);
        if ((value & mask) !== (expected & mask))
            fail($sformatf("%s: register %h reads %h, expected %h under mask %h", name, address,
                           value, expected, mask));
    endtask

    task automatic power_up(input string name);
        int edges;
        rst_n = 1'b0;
        model.reset_line();
        first_track = 10'bx;
        #1;
        checking = 1'b1;
        if (en !== 1'b0 || locked !== 1'b0 || lol !== 1'b0 || ref_lost !== 1'b0 || cal_fail !== 1'b0)
            fail($sformatf("%s: en %b locked %b lol %b ref_lost %b cal_fail %b in reset", name,
                           en, locked, lol, ref_lost, cal_fail));
        #20000;
        if (model.running)
            @(negedge clk_free);
        rst_n = 1'b1;
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin
        int   count;
        logic load_before;

        rst_n = 1'b1;
        for (int k = 0; k < 8; k++)
            model.offset_ps[k] = 0.4 * k - 1.4;
        model.path_ps = 103.0;

        // Reference present from power-up
        power_up("cold");
        wait_free("cold", 1'b1, WAIT_FREE, count);
        if (count < 8 || count > 12)
            fail($sformatf("cold: en after %0d clk_free edges", count));
        if (ref_lost !== 1'b0)
            fail("cold: ref_lost set with the reference present");
        #1;
        if (band !== 2'd0 || coarse !== 4'd0 || fine !== 4'd0)
            fail($sformatf("cold: codes %b %b %b before the first edge, not the reset codes", band,
                           coarse, fine));
        load_before = load;
        count       = 0;
        while (load === load_before && count < 4) begin
            @(posedge clk_free);
            #1;
            count++;
        end
        if (load === load_before || count > 1)
            fail($sformatf("cold: no load toggle at the first clk_logic edge (%0d clk_free edges)",
                           count));
        if (dut.sequencer.mode !== MODE_RETURN)
            fail($sformatf("cold: mode %0d after the first edge, not walking from the reset codes",
                           dut.sequencer.mode));

        expect_register("cold", CTRL,     32'hffff_ffff, CTRL_RESET & 32'h007F_FF37);
        expect_register("cold", WATCHDOG, 32'hffff_ffff, 32'(LIMIT_RESET));
        expect_register("cold", ERROR,    32'h0000_000f, 32'd0);
        model.write_register(WATCHDOG, 32'd1);
        expect_register("cold", WATCHDOG, 32'hffff_ffff, 32'd3);
        model.write_register(WATCHDOG, 32'(LIMIT_RESET));
        if (!HELD) begin
            model.write_register(CTRL, ENABLE | SEARCH);
            repeat (RUN_CYCLES) @(posedge clk_free);
            model.write_register(CTRL, 32'd0);
        end
        repeat (RUN_CYCLES) @(posedge clk_free);
        if (ref_lost !== 1'b0)
            fail("cold: ref_lost set during the run");
        if (HELD && first_track !== {CTRL_RESET[5:4], CTRL_RESET[11:8], CTRL_RESET[15:12]})
            fail($sformatf("cold: tracking started at %h, not at the preset codes", first_track));
        if (model.load_faults != 0)
            fail($sformatf("cold: %0d loads broke the one-step rule from the reset codes",
                           model.load_faults));
        model.load_faults = 0;

        // Reset in the middle of a run
        rst_n = 1'b0;
        #1;
        if (en !== 1'b0 || locked !== 1'b0 || lol !== 1'b0 || ref_lost !== 1'b0)
            fail("run: en, locked, lol or ref_lost set 1 ps into reset");

        // Power-up with no reference, which arrives later
        model.running = 1'b0;
        power_up("absent");
        wait_lost("absent", 1'b1, WAIT_BUS, count);
        $display("absent: ref_lost %0d bus cycles after reset release", count);
        if (en !== 1'b0)
            fail("absent: en set with no reference");
        expect_register("absent", ERROR,  32'h0000_000f, 32'd3);
        expect_register("absent", STATUS, 32'h0000_0205, 32'h0000_0204);
        model.running = 1'b1;
        wait_lost("absent", 1'b0, WAIT_BUS, count);
        wait_free("absent", 1'b1, WAIT_FREE, count);
        expect_register("absent", ERROR, 32'h0000_000f, 32'd0);
        repeat (RUN_CYCLES) @(posedge clk_free);

        finish();
    end

endmodule
