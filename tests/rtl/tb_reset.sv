// =============================================================================
// tb_reset.sv -- reset values, gate enable and unknown outputs
// =============================================================================
`timescale 1ps/1fs

module tb_reset;

    localparam int CHECK_CYCLES = 200;

    logic       rst_n;
    logic [1:0] preset_band;
    logic       preset_track;
    logic [3:0] preset_coarse;
    logic [3:0] preset_fine;
    logic       clk_free;
    logic       clk_logic;
    logic [7:0] arb;
    logic       swap;
    logic [1:0] band;
    logic [3:0] coarse;
    logic [3:0] fine;
    logic       load;
    logic       en;
    logic       locked;
    logic       lol;

    ce_logic dut (.*);

    ce_loop_model model (.*);

    int failures = 0;
    int unknowns = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    function automatic logic [16:0] outputs();
        return {swap, band, coarse, fine, load, en, locked, lol};
    endfunction

    // Every output after every clk_logic edge
    task automatic check_known(input string name, input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk_logic);
            #1;
            if ($isunknown(outputs())) begin
                unknowns++;
                fail($sformatf("%s: unknown output %b at clk_logic edge %0d", name, outputs(), cycle));
            end
        end
    endtask

    // Reset, then count clk_free edges to en
    task automatic reset(input string name);
        int edges = 0;
        rst_n = 1'b0;
        #1;
        if (en !== 1'b0 || locked !== 1'b0 || lol !== 1'b0)
            fail($sformatf("%s: en %b locked %b lol %b in reset", name, en, locked, lol));
        #20000;
        @(negedge clk_free);
        rst_n = 1'b1;
        while (en !== 1'b1 && edges < 20) begin
            @(posedge clk_free);
            #1;
            edges++;
        end
        if (edges < 8 || edges > 12)
            fail($sformatf("%s: en after %0d clk_free edges", name, edges));
    endtask

    task automatic expect_codes(input string name, input logic [1:0] band_expected,
                                input logic [3:0] coarse_expected, input logic [3:0] fine_expected);
        if (band !== band_expected || coarse !== coarse_expected || fine !== fine_expected)
            fail($sformatf("%s: codes %b %b %b, expected %b %b %b", name, band, coarse, fine,
                           band_expected, coarse_expected, fine_expected));
    endtask

    initial begin
        logic load_before;

        for (int k = 0; k < 8; k++)
            model.offset_ps[k] = 0.4 * k - 1.4;
        model.path_ps = 103.0;

        // Cold start codes, and a load at the first edge
        preset_band   = 2'd2;
        preset_track  = 1'b0;
        preset_coarse = 4'd9;
        preset_fine   = 4'd6;
        reset("cold");
        #1;
        expect_codes("cold", 2'd2, 4'b0001, 4'd0);
        load_before = load;
        @(posedge clk_logic);
        #1;
        if (load === load_before)
            fail("cold: no load toggle at the first clk_logic edge");
        expect_codes("cold", 2'd2, 4'b0001, 4'd0);
        check_known("cold", CHECK_CYCLES);

        // Reset in the middle of a run clears en at once
        rst_n = 1'b0;
        #1;
        if (en !== 1'b0 || locked !== 1'b0 || lol !== 1'b0)
            fail("run: en, locked or lol set 1 ps into reset");

        // Held codes
        preset_band   = 2'd1;
        preset_track  = 1'b1;
        preset_coarse = 4'd9;
        preset_fine   = 4'd6;
        reset("held");
        #1;
        expect_codes("held", 2'd1, 4'b1101, 4'd6);
        check_known("held", CHECK_CYCLES);

        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "FAIL: %0d failed checks", failures);
        $finish;
    end

endmodule
