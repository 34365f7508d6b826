module weyline_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic        en,
    output logic        we,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout
);

    // operations {valid, write, inverted}, with 0 for the background and 1 for its inverse
    localparam logic [2:0] NONE = 3'b000;
    localparam logic [2:0] R0   = 3'b100;
    localparam logic [2:0] R1   = 3'b101;
    localparam logic [2:0] W0   = 3'b110;
    localparam logic [2:0] W1   = 3'b111;

    localparam logic UP   = 1'b0;
    localparam logic DOWN = 1'b1;

    localparam logic [2:0] LAST_ELEMENT    = 3'd5;
    localparam logic [2:0] LAST_BACKGROUND = 3'd4;
    localparam logic [3:0] LAST_WORD       = 4'd15;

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
    logic        second;

    logic        down;
    logic [2:0]  first_operation;
    logic [2:0]  second_operation;
    logic        write;
    logic        inverted;
    logic [15:0] pattern;
    logic        begin_test;
    logic        last_operation;

    // march c-
    always_comb begin
        case (element)
            3'd0:    {down, first_operation, second_operation} = {UP,   W0, NONE};
            3'd1:    {down, first_operation, second_operation} = {UP,   R0, W1};
            3'd2:    {down, first_operation, second_operation} = {UP,   R1, W0};
            3'd3:    {down, first_operation, second_operation} = {DOWN, R0, W1};
            3'd4:    {down, first_operation, second_operation} = {DOWN, R1, W0};
            default: {down, first_operation, second_operation} = {UP,   R0, NONE};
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

    assign {write, inverted} = second ? second_operation[1:0] : first_operation[1:0];
    assign last_operation    = second || second_operation == NONE;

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
            second     <= 1'b0;
        end else begin
            start_seen <= start;
            if (begin_test) begin
                running    <= 1'b1;
                background <= 3'd0;
                element    <= 3'd0;
                word       <= 4'd0;
                second     <= 1'b0;
            end else if (running) begin
                if (!last_operation) begin
                    second <= 1'b1;
                end else begin
                    second <= 1'b0;
                    if (word != LAST_WORD) begin
                        word <= word + 4'd1;
                    end else begin
                        word <= 4'd0;
                        if (element != LAST_ELEMENT) begin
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
            addr     <= down ? ~word : word;
            din      <= inverted ? ~pattern : pattern;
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
