// =============================================================================
// logic_top.sv -- divider, gate and bus clock around ce_logic
// =============================================================================
`timescale 1ps/1fs

module logic_top;

    localparam real FREE_HALF_PS = 1000.0;

    // Driven by the testbench. rst_n starts unknown so that the first drive to
    // 0 is a falling edge and the asynchronous resets take effect.
    logic        rst_n;
    logic        reference_on  = 1'b0;
    real         bus_half_ps   = 5000.0;
    real         bus_jitter_ps = 0.0;
    real         bus_phase_ps  = 0.0;
    logic [7:0]  arb           = 8'd0;
    logic        bus_valid     = 1'b0;
    logic        bus_write     = 1'b0;
    logic [7:0]  bus_addr      = 8'd0;
    logic [31:0] bus_wdata     = 32'd0;
    logic        lose_lock     = 1'b0;

    logic        clk_free = 1'b0;
    logic        clk_bus  = 1'b0;
    logic        clk_logic;
    logic        gate     = 1'b0;

    logic        swap;
    logic [1:0]  band;
    logic [3:0]  coarse;
    logic [3:0]  fine;
    logic        load;
    logic        en;
    logic [31:0] bus_rdata;
    logic        locked;
    logic        lol;
    logic        ref_lost;
    logic        cal_fail;

    // Divider
    // A stopped reference leaves clk_free low after its last high phase, and a
    // returning one starts again on the same 1 ns grid.
    always #(FREE_HALF_PS)
        if (reference_on || clk_free)
            clk_free = ~clk_free;

    // Glitch-free gate, transparent while clk_free is low
    always @(clk_free or en)
        if (!clk_free)
            gate <= en;

    assign clk_logic = clk_free & gate;

    // Bus clock
    // Every edge is moved by a seeded uniform draw of up to bus_jitter_ps from
    // its ideal time, so that samples taken near a heartbeat edge fall either
    // way, as a synchroniser's do. The clock starts 1 ps in, once the
    // testbench has set its period and phase.
    integer bus_seed = 7;
    real    bus_edge_ps;

    initial begin
        #1;
        bus_edge_ps = bus_phase_ps;
        forever begin
            bus_edge_ps = bus_edge_ps + bus_half_ps;
            #(bus_edge_ps + bus_jitter_ps * $dist_uniform(bus_seed, -1000, 1000) / 1000.0 - $realtime);
            clk_bus = ~clk_bus;
        end
    end

    // Loss of lock on request
    // Every toggle of lose_lock forces the lock detector's loss pulse into the
    // sequencer high for one clk_logic cycle, as a loss of lock would.
    always @(lose_lock) begin
        @(negedge clk_logic);
        force dut.lost = 1'b1;
        @(negedge clk_logic);
        release dut.lost;
    end

    // Waveforms on request (+vcd)
    initial
        if ($test$plusargs("vcd")) begin
            $dumpfile("logic_top.vcd");
            $dumpvars(0, logic_top);
        end

    ce_logic dut (
        .clk_logic (clk_logic),
        .rst_n     (rst_n),
        .clk_free  (clk_free),
        .arb       (arb),
        .swap      (swap),
        .band      (band),
        .coarse    (coarse),
        .fine      (fine),
        .load      (load),
        .en        (en),
        .clk_bus   (clk_bus),
        .bus_valid (bus_valid),
        .bus_write (bus_write),
        .bus_addr  (bus_addr),
        .bus_wdata (bus_wdata),
        .bus_rdata (bus_rdata),
        .locked    (locked),
        .lol       (lol),
        .ref_lost  (ref_lost),
        .cal_fail  (cal_fail)
    );

endmodule
