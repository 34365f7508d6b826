`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS    = 20.0;
    localparam int  RESET_CYCLES = 4;
    localparam int  IDLE_CYCLES  = 32;
    localparam int  RUN_CYCLES   = 1200;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] dout  = 16'hxxxx;
    wire         done, fail, en, we;
    wire  [1:0]  wmask;
    wire  [3:0]  addr;
    wire  [15:0] din;

    logic [15:0] words [0:15];
    bit          counting = 1'b0;
    int          unknown_outputs = 0;
    int          edges = 0;

    weyline_bist bist (.clk, .rst_n, .start, .done, .fail, .en, .we, .wmask, .addr, .din, .dout);

    always #(PERIOD_NS / 2) clk = ~clk;

    // memory behind dout
    // dout stays X until the first read, so that an idle sequencer is seen to ignore it
    always @(negedge clk) begin
        if (en === 1'b1 && we === 1'b1)
            words[addr] <= {wmask[1] ? din[15:8] : words[addr][15:8], wmask[0] ? din[7:0] : words[addr][7:0]};
        else if (en === 1'b1)
            dout <= words[addr];
    end

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // unknown output bits at every edge after reset
    // each output is counted on its own, because Icarus 13 was seen to read a concatenation
    // of them as zeros while one bit was X
    always @(clk) begin
        if (counting) begin
            unknown_outputs += unknown_bits(done, 1) + unknown_bits(fail, 1) + unknown_bits(en, 1)
                               + unknown_bits(we, 1) + unknown_bits(wmask, 2) + unknown_bits(addr, 4)
                               + unknown_bits(din, 16);
            edges++;
        end
    end

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        counting = 1'b1;

        repeat (IDLE_CYCLES) @(posedge clk);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        repeat (RUN_CYCLES) @(posedge clk);
        @(negedge clk);
        counting = 1'b0;

        $display("reset test: %0d edges after reset, done %b, fail %b", edges, done, fail);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
