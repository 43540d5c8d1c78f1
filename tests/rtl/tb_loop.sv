// =============================================================================
// tb_loop.sv -- closed-loop sequences around the behavioural model
// =============================================================================
`timescale 1ps/1fs

module tb_loop #(
    parameter logic [31:0] CTRL_RESET = 32'd0
);

    localparam int  LOCK_LIMIT  = 400;
    localparam int  WALK_LIMIT  = 40;
    localparam int  HOLD_PAIRS  = 300;
    localparam int  STEP_PAIRS  = 400;
    localparam int  DRIFT_PAIRS = 3000;
    localparam real SETTLE_PS   = 3.0;

    // Register map
    localparam logic [7:0]  CTRL        = 8'h00;
    localparam logic [7:0]  STATUS      = 8'h04;
    localparam logic [7:0]  CODES       = 8'h08;
    localparam logic [7:0]  ERROR       = 8'h0C;
    localparam logic [7:0]  CONFIG      = 8'h10;
    localparam logic [31:0] ENABLE      = 32'h1;
    localparam logic [31:0] HOLD        = 32'h2;
    localparam logic [31:0] SEARCH      = 32'h4;
    localparam int          MODE_TRACK  = 3;
    localparam int          MODE_PARK   = 5;
    localparam int          MODE_FAIL   = 6;

    `include "ce_logic_nets.svh"

    ce_logic #(
        .CTRL_RESET (CTRL_RESET)
    ) dut (.*);

    ce_loop_model model (.*);

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    function automatic logic [31:0] field(input logic [31:0] value, input int high, input int low);
        return (value >> low) & ((32'd1 << (high - low + 1)) - 32'd1);
    endfunction

    // Pair trace on +trace
    always @(posedge clk_logic)
        if ($test$plusargs("trace") && dut.valid)
            $display("%9.1f ns mode %0d err %3d step %2d code %0d/%2d/%2d line %0d/%2d/%2d phase %7.2f locked %b",
                     $realtime / 1000.0, dut.sequencer.mode, dut.error, dut.step, dut.band_code,
                     dut.coarse_code, dut.fine_code, model.line_band, model.line_coarse,
                     model.line_fine, model.phase_ps, dut.lock_detect.locked);

    // =========================================================================
    // Steps shared by the cases
    // =========================================================================

    task automatic set_detector(input real path, input bit bang_bang);
        real spread [8] = '{-2.4, -1.6, -0.9, -0.3, 0.2, 0.8, 1.5, 2.6};
        model.path_ps = path;
        for (int k = 0; k < 8; k++)
            model.offset_ps[k] = bang_bang ? 0.0 : spread[k];
    endtask

    task automatic power_up(input string name);
        int edges = 0;
        rst_n = 1'b0;
        model.reset_line();
        #10000;
        rst_n = 1'b1;
        while (!en && edges < 40) begin
            @(posedge clk_free);
            edges++;
        end
        if (!en)
            fail($sformatf("%s: no en %0d clk_free edges after reset", name, edges));
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] value);
        model.read_register(address, value);
    endtask

    // Pairs of clk_free until the bus-side LOCKED, or a time-out
    task automatic acquire(input string name, input int limit, output int pairs);
        int cycles = 0;
        while (!locked && cycles < 2 * limit) begin
            @(posedge clk_free);
            cycles++;
        end
        pairs = cycles / 2;
        if (!locked)
            fail($sformatf("%s: no lock in %0d pairs", name, limit));
        else
            $display("%-18s locked after %3d pairs at %0d/%2d/%2d, phase %6.2f ps", name, pairs,
                     model.line_band, model.line_coarse, model.line_fine, model.phase_ps);
    endtask

    task automatic hold(input string name, input int pairs);
        real worst = 0.0;
        for (int cycle = 0; cycle < 2 * pairs; cycle++) begin
            @(posedge clk_free);
            #1500;
            if (!locked || lol)
                fail($sformatf("%s: lock dropped %0d cycles into the hold", name, cycle));
            if (model.phase_ps > worst)
                worst = model.phase_ps;
            if (-model.phase_ps > worst)
                worst = -model.phase_ps;
        end
        if (worst > SETTLE_PS)
            fail($sformatf("%s: phase error reached %0.2f ps in lock", name, worst));
        $display("%-18s held %0d pairs, worst phase error %0.2f ps", name, pairs, worst);
    endtask

    task automatic check_loads(input string name);
        if (model.load_faults != 0)
            fail($sformatf("%s: %0d loads broke the one-step rule", name, model.load_faults));
        model.load_faults = 0;
    endtask

    task automatic cold(input string name, input real path, input bit bang_bang,
                        input logic [31:0] control, output int pairs);
        set_detector(path, bang_bang);
        power_up(name);
        model.write_register(CTRL, control);
        acquire(name, LOCK_LIMIT, pairs);
        if (locked)
            hold(name, HOLD_PAIRS);
        check_loads(name);
    endtask

    // Poll a register field until it reads a value, counting reads
    task automatic poll(input string name, input logic [7:0] address, input int high,
                        input int low, input int expected, input int reads);
        logic [31:0] value;
        int          count = 0;
        do begin
            read(address, value);
            count++;
        end while (field(value, high, low) != expected && count < reads);
        if (field(value, high, low) != expected)
            fail($sformatf("%s: register %h bits %0d:%0d read %0d after %0d reads, expected %0d",
                           name, address, high, low, field(value, high, low), count, expected));
    endtask

    // =========================================================================
    // Band search
    // =========================================================================

    task automatic band_search();
        int          pairs;
        logic [31:0] value;

        // Bands 0 and 1 show one sign change each and band 2 has 6.3 steps
        model.coarse_ps = '{11.0, 14.7, 19.7, 26.4};
        cold("third_band", -105.0, 1'b0, ENABLE | SEARCH, pairs);
        read(CONFIG, value);
        // 125 / 19.7 x 12 = 76.1 fine positions, each change placed within a code
        if (field(value, 6, 0) < 75 || field(value, 6, 0) > 77 || field(value, 14, 8) != field(value, 6, 0))
            fail($sformatf("third_band: half period %0d, gain %0d, expected 75 to 77 and the same",
                           field(value, 6, 0), field(value, 14, 8)));
        read(CODES, value);
        if (field(value, 1, 0) != 2)
            fail($sformatf("third_band: locked in band %0d, expected 2", field(value, 1, 0)));
        read(STATUS, value);
        if (field(value, 4, 3) != 2'b10)
            fail($sformatf("third_band: CAL_DONE, CAL_FAIL read %b", field(value, 4, 3)));

        // Every band sees a half period of 12 codes
        model.coarse_ps = '{10.0, 10.0, 10.0, 10.0};
        set_detector(-5.0, 1'b0);
        power_up("no_band");
        model.write_register(CTRL, ENABLE | SEARCH);
        poll("no_band", CODES, 14, 12, MODE_FAIL, 200);
        read(CODES, value);
        if (field(value, 11, 0) != 12'h013)
            fail($sformatf("no_band: codes %h at the failure, expected band 3, coarse 1, fine 0",
                           field(value, 11, 0)));
        read(ERROR, value);
        if (field(value, 3, 0) != 1 || !cal_fail)
            fail($sformatf("no_band: cause %0d, cal_fail %b", field(value, 3, 0), cal_fail));
        check_loads("no_band");
        $display("%-18s cause %0d", "no_band", field(value, 3, 0));

        // A stuck detector never changes sign
        model.stuck = 1'b1;
        set_detector(-30.0, 1'b0);
        power_up("stuck");
        model.write_register(CTRL, ENABLE | SEARCH);
        poll("stuck", CODES, 14, 12, MODE_FAIL, 200);
        read(ERROR, value);
        if (field(value, 3, 0) != 2 || !cal_fail)
            fail($sformatf("stuck: cause %0d, cal_fail %b", field(value, 3, 0), cal_fail));
        check_loads("stuck");
        $display("%-18s cause %0d", "stuck", field(value, 3, 0));

        // Clearing ENABLE parks and clears the failure on the next start
        model.write_register(CTRL, 32'd0);
        poll("stuck", CODES, 14, 12, MODE_PARK, 50);

        // With a preset band the walk reaches code 15 and fails, and ERROR
        // already holds the cause on the first read after cal_fail
        model.write_register(CTRL, ENABLE | (32'd1 << 4) | (32'd72 << 16));
        for (int cycle = 0; cycle < 400 && !cal_fail; cycle++)
            @(posedge clk_bus);
        read(ERROR, value);
        if (!cal_fail || field(value, 3, 0) != 2)
            fail($sformatf("stuck_walk: cause %0d, cal_fail %b", field(value, 3, 0), cal_fail));
        poll("stuck_walk", CODES, 14, 12, MODE_FAIL, 50);
        check_loads("stuck_walk");
        $display("%-18s cause %0d", "stuck_walk", field(value, 3, 0));
        model.write_register(CTRL, 32'd0);
        poll("stuck_walk", CODES, 14, 12, MODE_PARK, 50);
        model.stuck     = 1'b0;
        model.coarse_ps = '{22.0, 22.0, 22.0, 22.0};
        set_detector(103.0, 1'b0);
        model.write_register(CTRL, ENABLE | SEARCH);
        acquire("after_fail", LOCK_LIMIT, pairs);
        if (cal_fail)
            fail("after_fail: cal_fail still set");
        check_loads("after_fail");
    endtask

    // =========================================================================
    // Enable, reference loss and the load rule
    // =========================================================================

    task automatic control();
        int          pairs;
        int          loads;
        logic [31:0] value;
        logic [31:0] held_codes;
        real         returned;

        // The monitor itself
        if (model.step_fault(0, 4'b0001, 15, 0, 4'b0011, 4) != "" ||
            model.step_fault(0, 4'b0001, 0, 0, 4'b0000, 11) != "" ||
            model.step_fault(0, 4'b0000, 0, 1, 4'b0000, 0) != "")
            fail("monitor: a legal load was flagged");
        if (model.step_fault(0, 4'b0001, 5, 0, 4'b0000, 0) == "" ||
            model.step_fault(0, 4'b0001, 0, 0, 4'b0011, 1) == "" ||
            model.step_fault(0, 4'b0010, 0, 0, 4'b0111, 0) == "" ||
            model.step_fault(0, 4'b0001, 0, 1, 4'b0001, 0) == "" ||
            model.step_fault(0, 4'b0000, 3, 1, 4'b0000, 3) == "")
            fail("monitor: an illegal load was passed");

        // Disable while locked walks back and parks
        cold("disable", 103.0, 1'b0, ENABLE | SEARCH, pairs);
        model.write_register(CTRL, 32'd0);
        poll("disable", CODES, 14, 12, MODE_PARK, 100);
        read(CODES, value);
        if (field(value, 11, 4) != 8'h01 || model.line_coarse != 1 || model.line_fine != 0)
            fail($sformatf("disable: parked at %0d/%0d", model.line_coarse, model.line_fine));
        if (locked || dut.lock_detect.locked)
            fail("disable: locked still set in park");
        loads = model.loads;
        repeat (200) @(posedge clk_free);
        if (model.loads != loads)
            fail($sformatf("disable: %0d loads in park", model.loads - loads));
        check_loads("disable");
        model.write_register(CTRL, ENABLE | SEARCH);
        acquire("enable_again", LOCK_LIMIT, pairs);
        check_loads("enable_again");
        $display("%-18s parked at coarse 1, fine 0 with no loads", "disable");

        // Reference lost for 1 us while locked
        cold("reference_loss", 103.0, 1'b0, ENABLE | SEARCH, pairs);
        read(CODES, held_codes);
        loads = model.loads;
        model.running = 1'b0;
        for (int cycle = 0; cycle < 20 && !ref_lost; cycle++)
            @(posedge clk_bus);
        #1;
        if (!ref_lost || en || locked || dut.lock_detect.locked)
            fail($sformatf("reference_loss: ref_lost %b en %b locked %b %b", ref_lost, en,
                           locked, dut.lock_detect.locked));
        #1000000;
        if (model.loads != loads)
            fail("reference_loss: loads while the reference was away");
        read(STATUS, value);
        if (field(value, 9, 9) != 1 || field(value, 0, 0) != 0)
            fail($sformatf("reference_loss: STATUS %h during the loss", value));
        model.write_register(STATUS, 32'h200);
        read(STATUS, value);
        if (field(value, 9, 9) != 0)
            fail("reference_loss: REF_LOST_EVENT not cleared by writing 1");

        model.running = 1'b1;
        returned      = $realtime;
        for (int cycle = 0; cycle < 100 && !locked; cycle++)
            @(posedge clk_bus);
        if (!locked) begin
            fail("reference_loss: no relock in 1 us");
        end else begin
            $display("%-18s relocked %0.0f ns after the reference returned", "reference_loss",
                     ($realtime - returned) / 1000.0);
            if ($realtime - returned > 200000.0)
                fail("reference_loss: relock took longer than 0.2 us");
        end
        read(CODES, value);
        if (field(value, 7, 4) != field(held_codes, 7, 4) ||
            field(value, 11, 8) + 2 < field(held_codes, 11, 8) ||
            field(value, 11, 8) > field(held_codes, 11, 8) + 2)
            fail($sformatf("reference_loss: codes %h after relock, %h before", field(value, 11, 0),
                           field(held_codes, 11, 0)));
        if (lol)
            fail("reference_loss: lol after a reference loss");
        check_loads("reference_loss");
    endtask

    // =========================================================================
    // Phase steps, drift and loss of lock
    // =========================================================================

    task automatic phase_step(input string name, input real size, input bit bang_bang);
        int  pairs;
        int  settle = -1;
        cold(name, 103.0, bang_bang, ENABLE | SEARCH, pairs);
        model.path_ps = model.path_ps + size;
        for (int pair = 0; pair < STEP_PAIRS; pair++) begin
            real error_ps;
            repeat (2) @(posedge clk_free);
            #1500;
            error_ps = model.phase_ps < 0.0 ? -model.phase_ps : model.phase_ps;
            if (lol || !locked)
                fail($sformatf("%s: lock lost %0d pairs after the step", name, pair));
            if (error_ps > SETTLE_PS)
                settle = -1;
            else if (settle < 0)
                settle = pair;
        end
        if (settle < 0)
            fail($sformatf("%s: not within %0.1f ps after %0d pairs", name, SETTLE_PS, STEP_PAIRS));
        else
            $display("%-18s settled within %0.1f ps %0d pairs after the step", name, SETTLE_PS, settle);
        check_loads(name);
    endtask

    task automatic drift(input string name);
        int pairs;
        int coarse_start;
        cold(name, 103.0, 1'b0, ENABLE | SEARCH, pairs);
        coarse_start = model.line_coarse;
        for (int pair = 0; pair < DRIFT_PAIRS; pair++) begin
            repeat (2) @(posedge clk_free);
            model.path_ps = model.path_ps - 44.0 / DRIFT_PAIRS;
            #1500;
            if (lol || !locked)
                fail($sformatf("%s: lock lost %0d pairs into the drift", name, pair));
            if (model.phase_ps > SETTLE_PS || -model.phase_ps > SETTLE_PS)
                fail($sformatf("%s: phase error %0.2f ps %0d pairs into the drift",
                               name, model.phase_ps, pair));
        end
        if (model.line_coarse < coarse_start + 2)
            fail($sformatf("%s: coarse moved from %0d to %0d only", name, coarse_start,
                           model.line_coarse));
        $display("%-18s followed 44 ps from coarse %0d to %0d", name, coarse_start, model.line_coarse);
        check_loads(name);
    endtask

    // A detector stuck late drives the codes to the end of the range
    task automatic loss(input string name);
        int pairs;
        int lost_pair = -1;
        cold(name, 103.0, 1'b0, ENABLE | SEARCH, pairs);
        model.stuck   = 1'b1;
        model.path_ps = 30.0;
        for (int pair = 0; pair < 2 * LOCK_LIMIT && lost_pair < 0; pair++) begin
            repeat (2) @(posedge clk_free);
            if (lol) begin
                lost_pair = pair;
                if (locked)
                    fail($sformatf("%s: locked still set with lol", name));
            end
        end
        if (lost_pair < 0)
            fail($sformatf("%s: no lol with a stuck detector", name));
        else
            $display("%-18s lol %0d pairs after the detector stuck, line at %0d/%0d", name,
                     lost_pair, model.line_coarse, model.line_fine);

        model.stuck = 1'b0;
        set_detector(103.0, 1'b0);
        acquire(name, LOCK_LIMIT, pairs);
        if (lol)
            fail($sformatf("%s: lol still set after relock", name));
        check_loads(name);
    endtask

    // =========================================================================
    // Lock window on its own
    // =========================================================================

    logic              window_clk = 1'b0;
    logic              window_update;
    logic [3:0]        window_coarse;
    logic [3:0]        window_fine;
    logic signed [5:0] window_error;
    logic              window_held;
    logic              window_locked;
    logic              window_lol;
    logic              window_lost;

    logic              window_rst_n;

    ce_lock_detect window (
        .clk         (window_clk),
        .rst_n       (window_rst_n),
        .ref_lost    (1'b0),
        .restart     (1'b0),
        .tracking    (1'b1),
        .update      (window_update),
        .held        (window_held),
        .error       (window_error),
        .coarse_code (window_coarse),
        .fine_code   (window_fine),
        .range_end   (1'b0),
        .locked      (window_locked),
        .lol         (window_lol),
        .lost        (window_lost)
    );

    // Positions 12 x coarse + fine in a repeating pattern, one update each
    int window_positions [8];

    task automatic dither(input string name, input int length, input bit held,
                          input int expected);
        int pairs = -1;
        window_rst_n  = 1'b0;
        window_update = 1'b0;
        window_held   = held;
        #10;
        window_rst_n = 1'b1;
        for (int pair = 0; pair < 100 && pairs < 0; pair++) begin
            int position = window_positions[pair % length];
            window_coarse = 4'(position / 12);
            window_fine   = 4'(position % 12);
            window_error  = (pair % 2 == 0) ? 6'sd16 : -6'sd16;
            window_update = 1'b1;
            #1000 window_clk = 1'b1;
            #1000 window_clk = 1'b0;
            if (window_locked)
                pairs = pair + 1;
        end
        if (pairs != expected)
            fail($sformatf("%s: locked after %0d updates, expected %0d", name, pairs, expected));
        else if (pairs < 0)
            $display("%-18s never locked", name);
        else
            $display("%-18s locked after %0d updates", name, pairs);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin
        int pairs;
        int lock_pairs;

        rst_n = 1'b0;

        if ($test$plusargs("window")) begin
            window_positions = '{80, 81, 82, 81, 0, 0, 0, 0};
            dither("window_3_codes", 4, 1'b0, 32);
            dither("window_relock",  4, 1'b1, 16);
            window_positions = '{80, 81, 0, 0, 0, 0, 0, 0};
            dither("window_2_codes", 2, 1'b0, 32);
            window_positions = '{80, 81, 82, 83, 82, 81, 0, 0};
            dither("window_4_codes", 6, 1'b0, -1);
            window_positions = '{80, 81, 82, 81, 80, 79, 78, 79};
            dither("window_wander",  8, 1'b0, -1);
        end else if ($test$plusargs("search")) begin
            band_search();
        end else if ($test$plusargs("control")) begin
            control();
        end else if ($test$plusargs("preset")) begin
            // Coarse search in the preset band after power-up
            set_detector(103.0, 1'b0);
            power_up("preset");
            @(posedge clk_logic);
            #1;
            if (band !== 2'd0 || coarse !== 4'd0 || fine !== 4'd0)
                fail("preset: codes at the first edge are not the reset codes");
            acquire("preset", LOCK_LIMIT, pairs);
            if (band !== CTRL_RESET[5:4] && !CTRL_RESET[2])
                fail($sformatf("preset: locked in band %0d, preset %0d", band, CTRL_RESET[5:4]));
            check_loads("preset");
        end else if ($test$plusargs("held")) begin
            // Walk from the reset codes to the held codes, then track
            set_detector(103.0, 1'b1);
            power_up("held");
            for (pairs = 0; pairs < WALK_LIMIT && dut.sequencer.mode != MODE_TRACK; pairs++)
                repeat (2) @(posedge clk_logic);
            #1;
            if (dut.sequencer.mode != MODE_TRACK || dut.sequencer.band_code !== CTRL_RESET[5:4]
                || dut.sequencer.coarse_code !== CTRL_RESET[11:8]
                || dut.sequencer.fine_code !== CTRL_RESET[15:12])
                fail($sformatf("held: mode %0d at %0d/%0d/%0d after %0d pairs, not tracking at the held codes",
                               dut.sequencer.mode, dut.sequencer.band_code, dut.sequencer.coarse_code,
                               dut.sequencer.fine_code, pairs));
            else
                $display("%-18s tracking at the held codes after %0d pairs", "held", pairs);
            acquire("held", 100, pairs);
            if (locked)
                hold("held", HOLD_PAIRS);
            check_loads("held");
        end else if ($test$plusargs("step")) begin
            phase_step("step_late",      20.0, 1'b0);
            phase_step("step_early",    -20.0, 1'b0);
            phase_step("step_late_bb",   20.0, 1'b1);
            phase_step("step_early_bb", -20.0, 1'b1);
            drift("drift");
            loss("loss");
        end else begin
            // Half a period off at coarse 1, on both sides of the ambiguous point
            cold("half_period",      103.0, 1'b0, ENABLE | SEARCH, lock_pairs);
            cold("half_period_bb",   103.0, 1'b1, ENABLE | SEARCH, pairs);
            cold("half_period_late", 102.5, 1'b0, ENABLE | SEARCH, pairs);

            // Lock points either side of a coarse code, so that dither crosses a carry
            cold("carry_low",        117.5, 1'b0, ENABLE | SEARCH, pairs);
            cold("carry_low_bb",     117.5, 1'b1, ENABLE | SEARCH, pairs);
            cold("carry_high",       118.5, 1'b0, ENABLE | SEARCH, pairs);
            cold("carry_high_bb",    118.5, 1'b1, ENABLE | SEARCH, pairs);

            // Preset band and half period
            cold("band3", 103.0, 1'b0, ENABLE | (32'd3 << 4) | (32'd60 << 16), pairs);
            if (band !== 2'd3)
                fail($sformatf("band3: band %0d, preset 3", band));

            // Held codes four and eight fine codes off, from park
            cold("held_near_bb", 103.0, 1'b1,
                 ENABLE | HOLD | (32'd6 << 8) | (32'd4 << 12) | (32'd72 << 16), pairs);
            cold("held_far_bb", 103.0, 1'b1,
                 ENABLE | HOLD | (32'd5 << 8) | (32'd12 << 12) | (32'd72 << 16), pairs);

            $display("lock_pairs = %0d", lock_pairs);
        end

        $display("failures = %0d", failures);
        if (failures == 0)
            $display("PASS");
        else
            $fatal(1, "FAIL: %0d failed checks", failures);
        $finish;
    end

endmodule
