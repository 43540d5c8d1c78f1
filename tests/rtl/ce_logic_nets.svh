// =============================================================================
// ce_logic_nets.svh -- nets of every ce_logic port, for testbenches
// =============================================================================

logic        rst_n;
logic        clk_free;
logic        clk_logic;
logic [7:0]  arb;
logic        swap;
logic [1:0]  band;
logic [3:0]  coarse;
logic [3:0]  fine;
logic        load;
logic        en;
logic        clk_bus;
logic        bus_valid;
logic        bus_write;
logic [7:0]  bus_addr;
logic [31:0] bus_wdata;
logic [31:0] bus_rdata;
logic        locked;
logic        lol;
logic        ref_lost;
logic        cal_fail;
