`timescale 1ns / 1ps

module bittle_bist_reset_tb;

    localparam int RUN_CYCLES = 323;
    localparam int BENCH_LIMIT = 4 * RUN_CYCLES;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        done, fail;
    logic [3:0]  fail_address, fail_bit;
    logic        cen, wen;
    logic [3:0]  a;
    logic [15:0] d, q;

    always #5 if (clock_on) clk = !clk;

    bittle dut (
        .CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q),
        .VDD(1'b1), .VDDA(1'b1), .VSS(1'b0)
    );

    bittle_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
        .fail_address(fail_address), .fail_bit(fail_bit),
        .cen(cen), .wen(wen), .a(a), .d(d), .q(q)
    );

    // every output bit that is ever x or z once reset has been asserted
    logic [31:0] outputs;
    logic [31:0] unknown = '0;
    int          failures = 0;

    assign outputs = {done, fail, fail_address, fail_bit, cen, wen, a, d};

    function automatic logic [31:0] unknown_bits();
        logic [31:0] bits;
        for (int i = 0; i < 32; i++)
            bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        return bits;
    endfunction

    function automatic logic idle();
        return cen === 1'b1 && wen === 1'b1 && done === 1'b0 && fail === 1'b0;
    endfunction

    task automatic report(input string phase, input logic [31:0] seen, input logic idle_right);
        unknown |= seen;
        if (idle_right) begin
            $display("check %s: %0d unknown output bits; ok", phase, $countones(seen));
        end else begin
            $display("check %s: %0d unknown output bits; failure, not idle", phase, $countones(seen));
            failures++;
        end
    endtask

    task automatic check(input string phase);
        report(phase, unknown_bits(), idle());
    endtask

    task automatic check_cycles(input string phase, input int count, input logic expect_idle);
        logic [31:0] seen;
        logic        idle_right;

        seen = '0;
        idle_right = 1'b1;
        repeat (count) begin
            @(negedge clk);
            #1;
            seen |= unknown_bits();
            if (expect_idle && !idle())
                idle_right = 1'b0;
        end
        report(phase, seen, idle_right);
    endtask

    initial begin
        // reset with the clock stopped
        #2 rst_n = 1'b0;
        #1 check("reset asserted, clock stopped");

        clock_on = 1'b1;
        check_cycles("reset held, clock running", 4, 1'b1);

        @(posedge clk) rst_n <= 1'b1;
        check_cycles("reset released", 8, 1'b1);

        // reset in the middle of a run, asserted while clk is high
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        repeat (100) @(posedge clk);
        #2 rst_n = 1'b0;
        #1 check("reset asserted during a run");
        check_cycles("reset held after stopping a run", 3, 1'b1);
        @(posedge clk) rst_n <= 1'b1;
        check_cycles("reset released after stopping a run", 8, 1'b1);

        // a full run after reset
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
        check_cycles("run after reset", RUN_CYCLES + 2, 1'b0);
        if (done === 1'b1 && fail === 1'b0) begin
            $display("run: verdict pass; ok");
        end else begin
            $display("run: done %b, fail %b; failure", done, fail);
            failures++;
        end

        $display("end: unknown_outputs = %0d, failures = %0d", $countones(unknown), failures);
        $finish(0);
    end

    initial begin
        repeat (BENCH_LIMIT) @(posedge clk);
        $display("timeout: no end after %0d cycles", BENCH_LIMIT);
        $finish(0);
    end

endmodule
