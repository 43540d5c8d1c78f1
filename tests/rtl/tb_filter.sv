// =============================================================================
// tb_filter.sv -- ce_filter driven by a vector file, one line a pair
// =============================================================================
`timescale 1ps/1fs

module tb_filter;

    localparam int VECTORS = 4096;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              clear;
    logic              restart;
    logic              update;
    logic              locked;
    logic [6:0]        half_period;
    logic signed [5:0] error;
    logic signed [1:0] step;
    logic [6:0]        gain;

    // clear, restart, update, locked, half_period[6:0], error[5:0]
    logic [16:0]       vectors [VECTORS];
    string             path;
    int                count;

    ce_filter filter (.*);

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "FAIL: +vectors=FILE and +count=N are needed");
        if (count < 1 || count > VECTORS)
            $fatal(1, "FAIL: %0d vectors, at most %0d", count, VECTORS);
        $readmemh(path, vectors, 0, count - 1);

        // rst_n starts unknown so that driving it low is a falling edge
        #500 rst_n = 1'b0;
        #500 rst_n = 1'b1;
        for (int k = 0; k < count; k++) begin
            {clear, restart, update, locked, half_period, error} = vectors[k];
            if ($isunknown(vectors[k]))
                $fatal(1, "FAIL: vector %0d is unknown", k);
            #500;
            $display("pair %0d step %0d fraction %0d active %0d", k, step, filter.fraction, filter.active);
            #500 clk = 1'b1;
            #1000 clk = 1'b0;
        end
        $display("PASS");
        $finish;
    end

endmodule
