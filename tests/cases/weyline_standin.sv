// stand-in for the weyline real-number model, for tests of the self-test benches only
`timescale 1ns/1ps

module weyline (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam real OUTPUT_HOLD_NS = 0.3;
    localparam real ACCESS_NS      = 4.0;

    logic [15:0] memory [0:15];
    logic [15:0] word_read;

    initial dout = 16'hxxxx;

    function automatic logic [15:0] written(input logic [15:0] stored, input logic [15:0] word);
        logic [15:0] result;
        for (int byte_index = 0; byte_index < 2; byte_index++)
            result[8 * byte_index +: 8] = wmask[byte_index] === 1'b0 ? stored[8 * byte_index +: 8]
                                        : wmask[byte_index] === 1'b1 ? word[8 * byte_index +: 8] : 8'hxx;
        return result;
    endfunction

    // a read that the rising edge cuts short gives X, as a cycle too short does in the model
    always @(negedge clk) begin
        if (en === 1'b1 && we === 1'b1) begin
            if ($isunknown(addr))
                for (int index = 0; index < 16; index++) memory[index] = written(memory[index], 16'hxxxx);
            else
                memory[addr] = written(memory[addr], din);
        end else if (en === 1'b1 && we === 1'b0) begin
            word_read = $isunknown(addr) ? 16'hxxxx : memory[addr];
            #(OUTPUT_HOLD_NS) dout = 16'hxxxx;
            #(ACCESS_NS - OUTPUT_HOLD_NS);
            dout = (clk === 1'b0 && vdd > 1.0) ? word_read : 16'hxxxx;
        end else if (en !== 1'b0) begin
            for (int index = 0; index < 16; index++) memory[index] = 16'hxxxx;
            #(OUTPUT_HOLD_NS) dout = 16'hxxxx;
        end
    end

endmodule
