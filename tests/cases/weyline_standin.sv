// stand-in for the weyline real-number model, for tests of the self-test benches only
`timescale 1ns/1ps

module weyline (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam real OUTPUT_HOLD_NS = 0.3;
    localparam real ACCESS_NS      = 4.0;

    logic [15:0] words [0:15];
    logic [15:0] word_read;

    initial dout = 16'hxxxx;

    // a read that the rising edge cuts short gives X, as a cycle too short does in the model
    always @(negedge clk) begin
        if (en === 1'b1 && we === 1'b1) begin
            if ($isunknown(addr))
                for (int index = 0; index < 16; index++) words[index] = 16'hxxxx;
            else
                words[addr] = din;
        end else if (en === 1'b1 && we === 1'b0) begin
            word_read = $isunknown(addr) ? 16'hxxxx : words[addr];
            #(OUTPUT_HOLD_NS) dout = 16'hxxxx;
            #(ACCESS_NS - OUTPUT_HOLD_NS);
            dout = (clk === 1'b0 && vdd > 1.0) ? word_read : 16'hxxxx;
        end else if (en !== 1'b0) begin
            for (int index = 0; index < 16; index++) words[index] = 16'hxxxx;
            #(OUTPUT_HOLD_NS) dout = 16'hxxxx;
        end
    end

endmodule
