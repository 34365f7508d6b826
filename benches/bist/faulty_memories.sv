`timescale 1ns/1ps

// The faults are made on the way into the model, so that its read timing is left as it is.

// stuck-at bit
module weyline_stuck_bit #(
    parameter logic [3:0] WORD  = 4'd15,
    parameter int         BIT   = 9,
    parameter logic       VALUE = 1'b0
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << BIT;

    logic [15:0] stored;

    assign stored = (addr == WORD) ? (din & ~MASK) | ({16{VALUE}} & MASK) : din;

    weyline memory (.clk, .en, .we, .wmask, .addr, .din(stored), .dout, .vdd);

endmodule

// coupling between two bits of one word
// the victim bit stores whatever is written to the aggressor bit
module weyline_coupled_bits #(
    parameter logic [3:0] WORD      = 4'd6,
    parameter int         AGGRESSOR = 3,
    parameter int         VICTIM    = 11
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << VICTIM;

    logic [15:0] stored;

    assign stored = (addr == WORD) ? (din & ~MASK) | ({16{din[AGGRESSOR]}} & MASK) : din;

    weyline memory (.clk, .en, .we, .wmask, .addr, .din(stored), .dout, .vdd);

endmodule

// address decoder fault
// one address selects the word of another, and its own word is never reached
module weyline_address_alias #(
    parameter logic [3:0] ALIAS  = 4'd13,
    parameter logic [3:0] TARGET = 4'd5
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    logic [3:0] decoded;

    assign decoded = (addr == ALIAS) ? TARGET : addr;

    weyline memory (.clk, .en, .we, .wmask, .addr(decoded), .din, .dout, .vdd);

endmodule

// transition fault
// one bit of one word cannot rise: a 1 written over its stored 0 leaves it at 0
// a byte write that leaves the bit's byte alone does not move it
module weyline_transition_fault #(
    parameter logic [3:0] WORD = 4'd10,
    parameter int         BIT  = 13
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << BIT;

    logic        held = 1'bx;
    logic        written;
    logic        write_seen = 1'b0;
    logic [15:0] stored;

    assign stored = (addr == WORD && held === 1'b0) ? din & ~MASK : din;

    // the stored bit is taken at the falling edge and kept from the rising edge, so that
    // stored never moves near the edge at which the model captures it
    always @(negedge clk) begin
        write_seen <= en === 1'b1 && we === 1'b1 && wmask[BIT / 8] === 1'b1 && addr == WORD;
        written    <= stored[BIT];
    end

    always @(posedge clk) begin
        if (write_seen)
            held <= written;
    end

    weyline memory (.clk, .en, .we, .wmask, .addr, .din(stored), .dout, .vdd);

endmodule

// coupling between two words
// a write that takes bit BIT of word AGGRESSOR from 1 to 0 sets the same bit of word
// VICTIM, which then reads 1 until that bit of VICTIM is written again
module weyline_coupled_words #(
    parameter logic [3:0] AGGRESSOR = 4'd4,
    parameter logic [3:0] VICTIM    = 4'd12,
    parameter int         BIT       = 15
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << BIT;

    logic        aggressor_bit = 1'bx;
    logic        victim_set    = 1'b0;
    logic        forced        = 1'b0;
    logic [15:0] word_read;

    assign dout = forced ? word_read | MASK : word_read;

    always @(negedge clk) begin
        if (en === 1'b1 && we === 1'b1 && wmask[BIT / 8] === 1'b1) begin
            if (addr == AGGRESSOR) begin
                if (aggressor_bit === 1'b1 && din[BIT] === 1'b0)
                    victim_set <= 1'b1;
                aggressor_bit <= din[BIT];
            end
            if (addr == VICTIM)
                victim_set <= 1'b0;
        end else if (en === 1'b1 && we === 1'b0) begin
            forced <= addr == VICTIM && victim_set;
        end
    end

    weyline memory (.clk, .en, .we, .wmask, .addr, .din, .dout(word_read), .vdd);

endmodule

// byte enable stuck at VALUE
// the cells power up at 0, so that a byte that is never written reads a known word and the
// sequencer itself must flag it
module weyline_stuck_enable #(
    parameter int   BYTE  = 0,
    parameter logic VALUE = 1'b1
) (
    input  logic        clk,
    input  logic        en,
    input  logic        we,
    input  logic [1:0]  wmask,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    logic [1:0] enables;

    assign enables = BYTE == 0 ? {wmask[1], VALUE} : {VALUE, wmask[0]};

    initial
        for (int row = 0; row < 16; row++)
            memory.memory[row] = 16'h0000;

    weyline memory (.clk, .en, .we, .wmask(enables), .addr, .din, .dout, .vdd);

endmodule
