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

    // characterised at one corner and supply: ns, fF, uA and V
    real vdd_characterised;
    real t_clk_wl, t_row, t_rwl_rise, c_rbl, v_trip, i_read, i_keeper, t_sense;
    real t_clk_rd, t_latch, t_out_hold, t_write, t_precharge, t_setup, t_hold;

    real t_charge, t_ramp, t_rbl, t_access1, t_access0;

    logic [15:0] memory [0:15];
    logic [15:0] discharged;
    logic [15:0] read_word, read_unsettled;
    logic [15:0] write_word;
    logic [1:0]  write_enable;
    logic [3:0]  write_address;
    logic        write_pending, write_anywhere;
    real         rise_time, fall_time;
    integer      reads;
    event        read_started;

    // inputs as the latches hold them, and when each input last moved
    logic        en_held, we_held;
    logic [1:0]  wmask_held;
    logic [3:0]  addr_held;
    logic [15:0] din_held;
    logic [1:0]  wmask_seen;
    logic [3:0]  addr_seen;
    logic [15:0] din_seen;
    real         en_moved, we_moved;
    real         wmask_moved [0:1];
    real         addr_moved [0:3];
    real         din_moved [0:15];

    task automatic require(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "weyline: parameter %s is missing or not positive (%g)", name, value);
    endtask

    task automatic check_supply;
        if (!(vdd >= 0.99 * vdd_characterised && vdd <= 1.01 * vdd_characterised))
            $fatal(1, "weyline: vdd %g V is more than 1%% from the characterised %g V", vdd, vdd_characterised);
    endtask

    initial begin
        `include "weyline_params.svh"
        require("vdd_characterised", vdd_characterised);
        require("t_clk_wl", t_clk_wl);
        require("t_row", t_row);
        require("c_rbl", c_rbl);
        require("v_trip", v_trip);
        require("i_read", i_read);
        require("i_keeper", i_keeper);
        require("t_sense", t_sense);
        require("t_clk_rd", t_clk_rd);
        require("t_latch", t_latch);
        require("t_out_hold", t_out_hold);
        require("t_write", t_write);
        require("t_precharge", t_precharge);
        require("t_rwl_rise", t_rwl_rise);
        require("t_setup + t_hold", t_setup + t_hold);
        if (v_trip >= vdd_characterised)
            $fatal(1, "weyline: trip point %g V is not below the supply", v_trip);
    end

    initial begin
        dout = 'x;
        discharged = '0;
        write_pending = 1'b0;
        rise_time = 0.0;
        fall_time = 0.0;
        reads = 0;
        en_moved = -1.0e9;
        we_moved = -1.0e9;
        for (int index = 0; index < 2; index++)
            wmask_moved[index] = -1.0e9;
        for (int index = 0; index < 4; index++)
            addr_moved[index] = -1.0e9;
        for (int index = 0; index < 16; index++)
            din_moved[index] = -1.0e9;
        wmask_seen = wmask;
        addr_seen = addr;
        din_seen = din;
    end

    always @(en) en_moved = $realtime;
    always @(we) we_moved = $realtime;
    always @(wmask) begin
        for (int index = 0; index < 2; index++)
            if (wmask[index] !== wmask_seen[index])
                wmask_moved[index] = $realtime;
        wmask_seen = wmask;
    end
    always @(addr) begin
        for (int index = 0; index < 4; index++)
            if (addr[index] !== addr_seen[index])
                addr_moved[index] = $realtime;
        addr_seen = addr;
    end
    always @(din) begin
        for (int index = 0; index < 16; index++)
            if (din[index] !== din_seen[index])
                din_moved[index] = $realtime;
        din_seen = din;
    end

    // an input that moved between the setup time before the edge and the hold time after it,
    // or the edge itself when the window closes earlier, is held unknown
    function automatic logic held(input logic value, input real moved);
        return moved > fall_time - t_setup && moved <= fall_time + (t_hold > 0.0 ? t_hold : 0.0) ? 1'bx : value;
    endfunction

    // a byte keeps its stored bits while its enable is low, and is lost while the enable is unknown
    function automatic logic [15:0] written(input logic [15:0] stored, input logic [15:0] word,
                                            input logic [1:0] enable);
        logic [15:0] result;
        for (int byte_index = 0; byte_index < 2; byte_index++)
            result[8 * byte_index +: 8] = enable[byte_index] === 1'b0 ? stored[8 * byte_index +: 8]
                                        : enable[byte_index] === 1'b1 ? word[8 * byte_index +: 8] : 8'hxx;
        return result;
    endfunction

    always @(vdd)
        if ($realtime > 0.0)
            check_supply();

    // capture and access at the falling edge
    always @(negedge clk) begin
        check_supply();
        fall_time = $realtime;
        if (fall_time - rise_time >= t_precharge)
            discharged = '0;

        // RBL falls under the read current less the keeper's. The read current grows linearly
        // while RWL climbs from half supply to the supply, 1.25 times its rise to 0.9 vdd, so a
        // slow wordline lets the bitline trip on the ramp. A keeper as strong as the read buffer
        // holds RBL above the trip point for good.
        t_charge  = i_read > i_keeper ? c_rbl * (vdd - v_trip) / (i_read - i_keeper) : 1.0e9;
        t_ramp    = 1.25 * t_rwl_rise;
        t_rbl     = t_charge >= t_ramp / 2.0 ? t_ramp / 2.0 + t_charge : $sqrt(2.0 * t_ramp * t_charge);
        t_access1 = t_clk_wl + t_row + t_rbl + t_sense;
        t_access0 = t_clk_rd + t_latch;

        // inputs are taken once the window has closed
        if (t_hold > 0.0)
            #(t_hold);
        en_held = held(en, en_moved);
        we_held = held(we, we_moved);
        for (int index = 0; index < 2; index++)
            wmask_held[index] = held(wmask[index], wmask_moved[index]);
        for (int index = 0; index < 4; index++)
            addr_held[index] = held(addr[index], addr_moved[index]);
        for (int index = 0; index < 16; index++)
            din_held[index] = held(din[index], din_moved[index]);

        if (en_held === 1'b1 && we_held === 1'b1 && !$isunknown(addr_held)) begin
            write_pending = 1'b1;
            write_anywhere = 1'b0;
            write_address = addr_held;
            write_word = din_held;
            write_enable = wmask_held;
        end else if (en_held === 1'b1 && we_held === 1'b0 && !$isunknown(addr_held)) begin
            read_word = memory[addr_held];
            read_unsettled = discharged;
            discharged = discharged | read_word;
            reads = reads + 1;
            -> read_started;
        end else if (en_held !== 1'b0) begin
            // an unknown enable, direction or row may write or read any word it could reach
            if (we_held !== 1'b0) begin
                write_pending = 1'b1;
                write_anywhere = $isunknown(addr_held);
                write_address = addr_held;
                write_word = 'x;
                write_enable = wmask_held;
            end
            if (we_held !== 1'b1) begin
                read_word = 'x;
                read_unsettled = 'x;
                discharged = 'x;
                reads = reads + 1;
                -> read_started;
            end
        end
    end

    // a write lands at the rising edge if the low phase let the cell flip, in the bytes it enables
    always @(posedge clk) begin
        rise_time = $realtime;
        if (write_pending) begin
            if (rise_time - fall_time < t_write)
                write_word = 'x;
            if (write_anywhere)
                for (int row = 0; row < 16; row++)
                    memory[row] = written(memory[row], 'x, write_enable);
            else
                memory[write_address] = written(memory[write_address], write_word, write_enable);
            write_pending = 1'b0;
        end
    end

    task automatic wait_until(input real instant);
        if (instant > $realtime)
            #(instant - $realtime);
    endtask

    // each bit holds until the output hold time, is unknown until its own access time,
    // and is unknown for good if the clock rose first or its bitline was not precharged
    task automatic respond(input integer ticket, input integer bit_index, input real fall,
                           input logic value, input logic unsettled);
        real ready;
        ready = value === 1'b0 ? t_access0 : t_access1;
        if (t_out_hold < ready) begin
            wait_until(fall + t_out_hold);
            if (ticket == reads)
                dout[bit_index] = 1'bx;
        end
        wait_until(fall + ready);
        if (ticket == reads)
            dout[bit_index] = unsettled !== 1'b0 || rise_time > fall ? 1'bx : value;
    endtask

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : output_bit
        always @(read_started)
            fork
                respond(reads, bit_index, fall_time, read_word[bit_index], read_unsettled[bit_index]);
            join_none
    end

endmodule
