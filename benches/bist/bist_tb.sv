`timescale 1ns/1ps

module bist_tb;

    localparam real PERIOD_NS   = 20.0;
    localparam int  CASES       = 10;
    localparam int  CYCLE_BOUND = 1400;
    localparam int  IDLE_CYCLES = 8;

    real  vdd;
    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    int   turn  = -1;
    logic [CASES-1:0] wrong;

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        #(PERIOD_NS * (CASES * (CYCLE_BOUND + IDLE_CYCLES + 4) + 16));
        $fatal(1, "the cases did not finish within their cycle bound");
    end

    // cases, run one after another on their own sequencer
    for (genvar index = 0; index < CASES; index++) begin : cases

        localparam logic  FAULTY = index != 0;

        logic        start = 1'b0;
        wire         done, fail, en, we;
        wire  [1:0]  wmask;
        wire  [3:0]  addr;
        wire  [15:0] din, dout;

        int          unknown_outputs = 0;
        int          unknown_reads   = 0;
        int          mismatches      = 0;
        int          idle_accesses   = 0;
        string       first_mismatch  = "none";

        weyline_bist bist (.clk, .rst_n, .start, .done, .fail, .en, .we, .wmask, .addr, .din, .dout);

        if (index == 0) begin : memory
            string name = "good_memory";
            weyline memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else if (index == 1) begin : memory
            string name = "stuck_at_0_word_15_bit_9";
            weyline_stuck_bit #(.WORD(4'd15), .BIT(9), .VALUE(1'b0))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else if (index == 2) begin : memory
            string name = "bit_11_follows_bit_3_word_6";
            weyline_coupled_bits #(.WORD(4'd6), .AGGRESSOR(3), .VICTIM(11))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else if (index == 3) begin : memory
            string name = "address_13_selects_word_5";
            weyline_address_alias #(.ALIAS(4'd13), .TARGET(4'd5))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else if (index == 4) begin : memory
            string name = "word_10_bit_13_cannot_rise";
            weyline_transition_fault #(.WORD(4'd10), .BIT(13))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else if (index == 5) begin : memory
            // bit 15 is 0 in every background, so only the final read after the down
            // elements sees this fault, since the byte writes rewrite the high byte of word 12
            // before they read it
            string name = "word_4_bit_15_falling_sets_word_12";
            weyline_coupled_words #(.AGGRESSOR(4'd4), .VICTIM(4'd12), .BIT(15))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end else begin : memory
            // stuck at 1, an enable is seen only by the byte writes
            localparam int   BYTE  = (index - 6) / 2;
            localparam logic VALUE = (index - 6) % 2;
            string name = BYTE ? $sformatf("high_byte_enable_stuck_at_%0d", VALUE)
                               : $sformatf("low_byte_enable_stuck_at_%0d", VALUE);
            weyline_stuck_enable #(.BYTE(BYTE), .VALUE(VALUE))
                memory (.clk, .en, .we, .wmask, .addr, .din, .dout, .vdd);
        end

        // unknown sequencer outputs, at both edges after reset
        // each output is tested on its own, because Icarus 13 was seen to read a concatenation
        // of them as zeros while one bit was X
        always @(clk) begin
            if (rst_n === 1'b1 && ($isunknown(done) || $isunknown(fail) || $isunknown(en)
                                   || $isunknown(we) || $isunknown(wmask) || $isunknown(addr)
                                   || $isunknown(din)))
                unknown_outputs++;
        end

        // own compare of every read, with X or Z as a difference
        // en, we, addr and din still hold the values of the cycle that this edge ends, and din
        // is the expected word
        always @(posedge clk) begin
            if (rst_n === 1'b1 && en === 1'b1 && we === 1'b0) begin
                if ($isunknown(dout))
                    unknown_reads++;
                if (dout !== din) begin
                    if (mismatches == 0)
                        first_mismatch = $sformatf("at word %0d, expected %h, read %h", addr, din, dout);
                    mismatches++;
                end
            end
        end

        initial begin : run
            int  cycles;
            bit  flagged;

            wait (turn == index);

            @(negedge clk) start = 1'b1;
            @(posedge clk);
            @(negedge clk) start = 1'b0;

            // done is looked at in the middle of each cycle, after the rising edge has set it
            cycles = 0;
            while (done !== 1'b1 && cycles < CYCLE_BOUND) begin
                @(negedge clk);
                cycles++;
            end

            // en must stay low once the test has ended
            repeat (IDLE_CYCLES) begin
                @(posedge clk);
                if (en !== 1'b0)
                    idle_accesses++;
            end

            flagged = fail === 1'b1 || unknown_reads > 0;
            wrong[index] = done !== 1'b1 || flagged !== FAULTY
                           || unknown_outputs > 0 || idle_accesses > 0;

            $display("case %s: done %b, fail %b, cycles %0d, mismatches %0d, unknown reads %0d, unknown outputs %0d, accesses after done %0d, first mismatch %s, verdict %s",
                     memory.name, done, fail, cycles, mismatches, unknown_reads, unknown_outputs,
                     idle_accesses, first_mismatch, wrong[index] ? "wrong" : "right");

            turn = index + 1;
        end

    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "no supply given (+vdd=VOLTS)");

        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        turn = 0;

        wait (turn == CASES);
        $display("failures = %0d", $countones(wrong));
        $finish;
    end

endmodule
