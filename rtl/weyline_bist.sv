module weyline_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic        en,
    output logic        we,
    output logic [1:0]  wmask,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout
);

    // operations {valid, write, byte enables, inverted bytes}, with 0 for the background and 1
    // for its inverse, the high byte first
    localparam logic [5:0] NONE    = 6'b00_00_00;
    localparam logic [5:0] R0      = 6'b10_11_00;
    localparam logic [5:0] R1      = 6'b10_11_11;
    localparam logic [5:0] W0      = 6'b11_11_00;
    localparam logic [5:0] W1      = 6'b11_11_11;

    // each byte is written alone while din carries the inverse of the other byte, so an enable
    // stuck at 0 leaves its own byte as it was and one stuck at 1 flips the byte it should spare
    localparam logic [5:0] W1_HIGH = 6'b11_10_11;
    localparam logic [5:0] R1_HIGH = 6'b10_11_10;
    localparam logic [5:0] W1_LOW  = 6'b11_01_01;

    localparam logic UP   = 1'b0;
    localparam logic DOWN = 1'b1;

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [2:0] LAST_BACKGROUND = 3'd4;
    localparam logic [3:0] LAST_WORD       = 4'd15;
    localparam logic [2:0] BYTE_ELEMENT    = 3'd6;

    logic        running;
    logic        start_seen;
    logic        check;
    logic        compare;
    logic        closing;
    logic [15:0] captured;
    logic [15:0] expected;
    logic [2:0]  background;
    logic [2:0]  element;
    logic [3:0]  word;
    logic [1:0]  step;

    logic        down;
    logic [0:3][5:0] operations;
    logic [5:0]  operation;
    logic        write;
    logic [1:0]  enables;
    logic [1:0]  inverted;
    logic [15:0] pattern;
    logic        begin_test;
    logic        last_operation;

    // march c-, then the byte writes
    always_comb begin
        case (element)
            3'd0:    {down, operations} = {UP,   W0,      NONE,    NONE,   NONE};
            3'd1:    {down, operations} = {UP,   R0,      W1,      NONE,   NONE};
            3'd2:    {down, operations} = {UP,   R1,      W0,      NONE,   NONE};
            3'd3:    {down, operations} = {DOWN, R0,      W1,      NONE,   NONE};
            3'd4:    {down, operations} = {DOWN, R1,      W0,      NONE,   NONE};
            3'd5:    {down, operations} = {UP,   R0,      NONE,    NONE,   NONE};
            default: {down, operations} = {UP,   W1_HIGH, R1_HIGH, W1_LOW, R1};
        endcase
    end

    // data backgrounds
    // every two bits of a word are opposite in at least one of them
    always_comb begin
        case (background)
            3'd0:    pattern = 16'h0000;
            3'd1:    pattern = 16'h5555;
            3'd2:    pattern = 16'h3333;
            3'd3:    pattern = 16'h0f0f;
            default: pattern = 16'h00ff;
        endcase
    end

    assign operation                  = operations[step];
    assign {write, enables, inverted} = operation[4:0];
    assign last_operation             = step == 2'd3 || operations[step + 2'd1] == NONE;

    // a start edge is taken only once the last read has been compared
    assign begin_test = start && !start_seen && !running && !en && !closing;

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            running    <= 1'b0;
            background <= 3'd0;
            element    <= 3'd0;
            word       <= 4'd0;
            step       <= 2'd0;
        end else begin
            start_seen <= start;
            if (begin_test) begin
                running    <= 1'b1;
                background <= 3'd0;
                element    <= 3'd0;
                word       <= 4'd0;
                step       <= 2'd0;
            end else if (running) begin
                if (!last_operation) begin
                    step <= step + 2'd1;
                end else begin
                    step <= 2'd0;
                    if (word != LAST_WORD) begin
                        word <= word + 4'd1;
                    end else begin
                        word <= 4'd0;
                        // the byte writes end every background
                        if (element == LAST_ELEMENT) begin
                            element <= BYTE_ELEMENT;
                        end else if (element != BYTE_ELEMENT) begin
                            element <= element + 3'd1;
                        end else begin
                            element <= 3'd0;
                            if (background != LAST_BACKGROUND)
                                background <= background + 3'd1;
                            else
                                running <= 1'b0;
                        end
                    end
                end
            end
        end
    end

    // macro inputs, dout captured one cycle later and compared in the cycle after
    // dout settles late in the low phase, so it goes straight into flops and the compare
    // gets a whole cycle of its own; din carries the expected word during a read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            we       <= 1'b0;
            wmask    <= 2'b11;
            addr     <= 4'd0;
            din      <= 16'h0000;
            check    <= 1'b0;
            compare  <= 1'b0;
            closing  <= 1'b0;
            captured <= 16'h0000;
            expected <= 16'h0000;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else begin
            en       <= running;
            we       <= running && write;
            wmask    <= enables;
            addr     <= down ? ~word : word;
            din      <= pattern ^ {{8{inverted[1]}}, {8{inverted[0]}}};
            check    <= running && !write;
            compare  <= check;
            closing  <= en && !running;
            captured <= dout;
            expected <= din;

            if (begin_test) begin
                done <= 1'b0;
                fail <= 1'b0;
            end else begin
                if (compare && captured != expected)
                    fail <= 1'b1;
                if (closing)
                    done <= 1'b1;
            end
        end
    end

endmodule
