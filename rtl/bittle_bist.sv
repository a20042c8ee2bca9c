module bittle_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address,
    output logic [3:0]  fail_bit,
    output logic        cen,
    output logic        wen,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q
);

    // every flop is clocked on the falling edge of clk, half a cycle before the rising edge at which
    // the macro samples its inputs, and q is captured half a cycle after that edge

    // march elements
    localparam logic [2:0] FILL       = 3'd0;
    localparam logic [2:0] UP_R0_W1   = 3'd1;
    localparam logic [2:0] UP_R1_W0   = 3'd2;
    localparam logic [2:0] DOWN_R0_W1 = 3'd3;
    localparam logic [2:0] DOWN_R1_W0 = 3'd4;
    localparam logic [2:0] READ_ALL   = 3'd5;

    // reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // sequence state
    logic       running;
    logic       checkerboard;
    logic [2:0] element;
    logic [3:0] step;
    logic       second;
    logic       start_sample;
    logic       start_last;

    // pipeline
    logic        check;
    logic        last_issued;
    logic [15:0] q_sample;
    logic [15:0] expected;
    logic [3:0]  address_sample;
    logic        check_sample;
    logic        last_sample;

    // operation decode
    logic        descending;
    logic        write;
    logic        polarity;
    logic [3:0]  address;
    logic [15:0] background;
    logic        last_op;
    logic        last_of_run;
    logic        busy;
    logic        begin_run;

    assign descending = element == DOWN_R0_W1 || element == DOWN_R1_W0;
    assign write = element == FILL || second;
    assign address = descending ? ~step : step;
    assign background = checkerboard ? (address[0] ? 16'haaaa : 16'h5555) : 16'h0000;
    assign last_op = element == FILL || element == READ_ALL || second;
    assign last_of_run = checkerboard && element == READ_ALL && step == 4'd15;
    assign busy = running || last_issued || last_sample;

    // a run begins on a rising edge of start, and a start held high runs only once
    // start is registered first, because it comes from logic clocked on the rising edge
    assign begin_run = start_sample && !start_last && !busy;

    always_comb
        case (element)
            UP_R0_W1, DOWN_R0_W1: polarity = second;
            UP_R1_W0, DOWN_R1_W0: polarity = !second;
            default:              polarity = 1'b0;
        endcase

    // march sequence
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            checkerboard <= 1'b0;
            element <= FILL;
            step <= '0;
            second <= 1'b0;
            start_sample <= 1'b0;
            start_last <= 1'b0;
        end else begin
            start_sample <= start;
            start_last <= start_sample;
            if (!running) begin
                if (begin_run) begin
                    running <= 1'b1;
                    checkerboard <= 1'b0;
                    element <= FILL;
                    step <= '0;
                    second <= 1'b0;
                end
            end else if (!last_op) begin
                second <= 1'b1;
            end else begin
                second <= 1'b0;
                step <= step + 4'd1;
                if (step == 4'd15) begin
                    if (element != READ_ALL) begin
                        element <= element + 3'd1;
                    end else if (!checkerboard) begin
                        checkerboard <= 1'b1;
                        element <= FILL;
                    end else begin
                        running <= 1'b0;
                    end
                end
            end
        end

    // macro inputs
    // a read drives its expected word on d as well, where the compare picks it up, because the macro
    // ignores d in a read
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            cen <= 1'b1;
            wen <= 1'b1;
            a <= '0;
            d <= '0;
            check <= 1'b0;
            last_issued <= 1'b0;
        end else begin
            cen <= !running;
            wen <= !(running && write);
            a <= address;
            d <= background ^ {16{polarity}};
            check <= running && !write;
            last_issued <= running && last_of_run;
        end

    // read capture
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            q_sample <= '0;
            expected <= '0;
            address_sample <= '0;
            check_sample <= 1'b0;
            last_sample <= 1'b0;
        end else begin
            q_sample <= q;
            expected <= d;
            address_sample <= a;
            check_sample <= check;
            last_sample <= last_issued;
        end

    // compare
    logic [15:0] difference;
    logic        first_fail;
    logic [3:0]  first_bit;

    assign difference = q_sample ^ expected;
    assign first_fail = check_sample && |difference && !fail;

    always_comb begin
        first_bit = '0;
        for (int i = 15; i >= 0; i--)
            if (difference[i])
                first_bit = 4'(i);
    end

    // verdict
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= '0;
            fail_bit <= '0;
        end else if (begin_run) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= '0;
            fail_bit <= '0;
        end else begin
            done <= done || last_sample;
            fail <= fail || first_fail;
            if (first_fail) begin
                fail_address <= address_sample;
                fail_bit <= first_bit;
            end
        end

endmodule
