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
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << BIT;

    logic [15:0] stored;

    assign stored = (addr == WORD) ? (din & ~MASK) | ({16{VALUE}} & MASK) : din;

    weyline memory (.clk, .en, .we, .addr, .din(stored), .dout, .vdd);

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
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    localparam logic [15:0] MASK = 16'd1 << VICTIM;

    logic [15:0] stored;

    assign stored = (addr == WORD) ? (din & ~MASK) | ({16{din[AGGRESSOR]}} & MASK) : din;

    weyline memory (.clk, .en, .we, .addr, .din(stored), .dout, .vdd);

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
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  real         vdd
);

    logic [3:0] decoded;

    assign decoded = (addr == ALIAS) ? TARGET : addr;

    weyline memory (.clk, .en, .we, .addr(decoded), .din, .dout, .vdd);

endmodule
