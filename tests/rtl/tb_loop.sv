// =============================================================================
// tb_loop.sv -- closed-loop acquisition and hold around the model
// =============================================================================
`timescale 1ps/1fs

module tb_loop;

    localparam int  LOCK_LIMIT  = 400;
    localparam int  HOLD_PAIRS  = 400;
    localparam int  STEP_PAIRS  = 600;
    localparam int  DRIFT_PAIRS = 4000;
    localparam real SETTLE_PS   = 3.0;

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

    task automatic fail(input string message);
        failures++;
        $display("FAIL: %s", message);
    endtask

    // =========================================================================
    // Code monitor
    // =========================================================================
    // Every change of the codes must be one coarse code at most, one Gray bit,
    // and be followed by a load toggle at the next edge. A reset starts a new
    // history because the held codes are not a step of the sequence.

    logic       watching = 1'b0;
    logic       load_last;
    logic [3:0] gray_last;
    logic [3:0] fine_last;
    logic       toggle_due;

    always @(posedge clk_logic) begin
        #2;
        if (watching) begin
            int coarse_now;
            int coarse_was;
            int flips;

            if (toggle_due && load === load_last)
                fail($sformatf("no load toggle after a code change at %0t", $time));

            coarse_now = model.gray_to_binary(coarse);
            coarse_was = model.gray_to_binary(gray_last);
            flips      = 0;
            for (int k = 0; k < 4; k++)
                flips += int'(coarse[k] ^ gray_last[k]);
            if (flips > 1)
                fail($sformatf("Gray code %b follows %b", coarse, gray_last));
            if (coarse_now > coarse_was + 1 || coarse_now < coarse_was - 1)
                fail($sformatf("coarse %0d follows %0d in one load", coarse_now, coarse_was));
            toggle_due = coarse !== gray_last || fine !== fine_last;
        end
        load_last = load;
        gray_last = coarse;
        fine_last = fine;
    end

    // Pair trace on +trace
    always @(posedge clk_logic)
        if ($test$plusargs("trace") && dut.valid)
            $display("%9.1f ns mode %0d err %3d step %2d code %2d/%2d line %2d/%2d phase %7.2f locked %b lost %b",
                     $realtime / 1000.0, dut.sequencer.mode, dut.error, dut.step,
                     dut.coarse_code, dut.fine_code, model.line_coarse, model.line_fine,
                     model.phase_ps, locked, dut.lost);

    // =========================================================================
    // One acquisition
    // =========================================================================

    task automatic start(input real path, input bit bang_bang);
        real spread [8] = '{-2.4, -1.6, -0.9, -0.3, 0.2, 0.8, 1.5, 2.6};
        model.path_ps = path;
        for (int k = 0; k < 8; k++)
            model.offset_ps[k] = bang_bang ? 0.0 : spread[k];
        watching = 1'b0;
        rst_n    = 1'b0;
        #10000;
        rst_n = 1'b1;
        @(posedge clk_logic);
        #3;
        toggle_due = 1'b0;
        watching   = 1'b1;
    endtask

    task automatic acquire(input string name, output int pairs);
        int cycles = 1;
        while (!locked && cycles < 2 * LOCK_LIMIT) begin
            @(posedge clk_logic);
            cycles++;
        end
        pairs = cycles / 2;
        if (!locked) begin
            fail($sformatf("%s: no lock in %0d pairs", name, LOCK_LIMIT));
            return;
        end
        $display("%-16s locked after %0d pairs, coarse %0d fine %0d, phase %6.2f ps",
                 name, pairs, model.line_coarse, model.line_fine, model.phase_ps);
    endtask

    task automatic hold(input string name, input int hold_pairs);
        real worst = 0.0;
        for (int cycle = 0; cycle < 2 * hold_pairs; cycle++) begin
            @(posedge clk_logic);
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
        $display("%-16s held %0d pairs, worst phase error %0.2f ps", name, hold_pairs, worst);
    endtask

    task automatic cold(input string name, input real path, input bit bang_bang,
                        output int pairs);
        preset_track = 1'b0;
        start(path, bang_bang);
        acquire(name, pairs);
        if (locked)
            hold(name, HOLD_PAIRS);
    endtask

    // =========================================================================
    // Phase steps in lock
    // =========================================================================

    task automatic phase_step(input string name, input real size, input bit bang_bang);
        int  pairs;
        int  settle = -1;
        real base;
        preset_track = 1'b0;
        start(103.0, bang_bang);
        acquire(name, pairs);
        if (!locked)
            return;
        hold(name, 50);

        base          = model.path_ps;
        model.path_ps = base + size;
        for (int pair = 0; pair < STEP_PAIRS; pair++) begin
            real error_ps;
            @(posedge clk_logic);
            @(posedge clk_logic);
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
            $display("%-16s settled within %0.1f ps %0d pairs after the step", name, SETTLE_PS, settle);
    endtask

    // Slow drift over two coarse steps, through at least one carry
    task automatic drift(input string name);
        int  pairs;
        int  coarse_start;
        preset_track = 1'b0;
        start(103.0, 1'b0);
        acquire(name, pairs);
        if (!locked)
            return;
        coarse_start = model.line_coarse;
        for (int pair = 0; pair < DRIFT_PAIRS; pair++) begin
            @(posedge clk_logic);
            @(posedge clk_logic);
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
        $display("%-16s followed 44 ps from coarse %0d to %0d", name, coarse_start,
                 model.line_coarse);
    endtask

    // A step too large to follow must raise lol and restart the search
    task automatic loss(input string name);
        int pairs;
        int lost_pair = -1;
        preset_track = 1'b0;
        start(103.0, 1'b0);
        acquire(name, pairs);
        if (!locked)
            return;
        model.path_ps = model.path_ps + 100.0;
        for (int pair = 0; pair < 2 * LOCK_LIMIT && (lost_pair < 0 || !locked); pair++) begin
            @(posedge clk_logic);
            @(posedge clk_logic);
            if (lol && lost_pair < 0) begin
                lost_pair = pair;
                if (locked)
                    fail($sformatf("%s: locked still set with lol", name));
            end
        end
        if (lost_pair < 0)
            fail($sformatf("%s: no lol after a 100 ps step", name));
        else if (!locked)
            fail($sformatf("%s: no relock after lol", name));
        else if (lol)
            fail($sformatf("%s: lol still set after relock", name));
        else
            $display("%-16s lol %0d pairs after the step, relocked at coarse %0d fine %0d",
                     name, lost_pair, model.line_coarse, model.line_fine);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    initial begin
        int pairs;
        int lock_pairs;

        preset_band   = 2'd0;
        preset_track  = 1'b0;
        preset_coarse = 4'd0;
        preset_fine   = 4'd0;

        if ($test$plusargs("step")) begin
            phase_step("step_late",     20.0, 1'b0);
            phase_step("step_early",   -20.0, 1'b0);
            phase_step("step_late_bb",  20.0, 1'b1);
            phase_step("step_early_bb",-20.0, 1'b1);
            drift("drift");
            loss("loss");
        end else begin
            // Half a period off at coarse 1, on both sides of the ambiguous point
            cold("half_period",      103.0, 1'b0, lock_pairs);
            cold("half_period_bb",   103.0, 1'b1, pairs);
            cold("half_period_late", 102.5, 1'b0, pairs);

            // Lock points just above and just below a coarse code, so that the
            // dither crosses a carry
            cold("carry_low",        117.5, 1'b0, pairs);
            cold("carry_low_bb",     117.5, 1'b1, pairs);
            cold("carry_high",       118.5, 1'b0, pairs);
            cold("carry_high_bb",    118.5, 1'b1, pairs);

            // Other bands use their own gain
            preset_band = 2'd3;
            cold("band3",            103.0, 1'b0, pairs);
            if (band !== 2'd3)
                fail($sformatf("band %0d, preset 3", band));
            preset_band = 2'd0;

            // Relock with held codes four and eight fine codes off
            preset_track  = 1'b1;
            preset_coarse = 4'd6;
            preset_fine   = 4'd4;
            start(103.0, 1'b1);
            acquire("held_near_bb", pairs);
            if (locked)
                hold("held_near_bb", HOLD_PAIRS);

            preset_coarse = 4'd5;
            preset_fine   = 4'd12;
            start(103.0, 1'b1);
            acquire("held_far_bb", pairs);
            if (locked)
                hold("held_far_bb", HOLD_PAIRS);
            preset_track = 1'b0;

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
