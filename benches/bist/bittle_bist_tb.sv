`timescale 1ns / 1ps

module bittle_bist_tb;

    localparam int RUN_CYCLES = 323;
    localparam int RUN_ACCESSES = 320;
    localparam int CASE_LIMIT = 2 * RUN_CYCLES;
    localparam int BENCH_LIMIT = 40 * CASE_LIMIT;

    typedef enum {NONE, STUCK, TRANSITION, COUPLING, ADDRESS} kind_t;
    typedef enum {CLEAN, GUARANTEED, OPEN} claim_t;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        done, fail;
    logic [3:0]  fail_address, fail_bit;
    logic        cen, wen;
    logic [3:0]  a;
    logic [15:0] d, q;

    always #5 clk = !clk;

    bittle dut (
        .CLK(clk), .CEN(cen), .WEN(wen), .A(a), .D(d), .Q(q),
        .VDD(1'b1), .VDDA(1'b1), .VSS(1'b0)
    );

    bittle_bist bist (
        .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
        .fail_address(fail_address), .fail_bit(fail_bit),
        .cen(cen), .wen(wen), .a(a), .d(d), .q(q)
    );

    // injected fault
    // word and bit_index name the faulty cell, or the victim word of an address fault
    kind_t kind = NONE;
    logic  armed = 1'b0;
    int    word, bit_index;
    int    aggressor_word, aggressor_bit;
    logic  rise;
    logic  value;

    logic [15:0] aggressor_value;
    event couple, redirect;

    always @(dut.mem, aggressor_word)
        aggressor_value = dut.mem[aggressor_word];

    // every cell has its own injector because Icarus forces and releases constant selects only
    for (genvar w = 0; w < 16; w++) begin : cell_word
        for (genvar b = 0; b < 16; b++) begin : cell_bit
            logic level;

            task automatic hold(input logic target);
                if (target)
                    force dut.mem[w][b] = 1'b1;
                else
                    force dut.mem[w][b] = 1'b0;
            endtask

            task automatic set(input logic target);
                hold(target);
                release dut.mem[w][b];
            endtask

            always @(posedge armed)
                if (kind == STUCK && w == word && b == bit_index)
                    hold(value);
                else if (kind == TRANSITION && w == word && b == bit_index && dut.mem[w][b] === !rise)
                    hold(!rise);
                else if (kind == ADDRESS && w == word)
                    hold(aggressor_value[b]);

            always @(negedge armed)
                release dut.mem[w][b];

            always @(dut.mem[w][b]) begin
                if (armed && kind == TRANSITION && w == word && b == bit_index && dut.mem[w][b] === !rise)
                    hold(!rise);
                if (armed && kind == COUPLING && w == aggressor_word && b == aggressor_bit
                        && level === !rise && dut.mem[w][b] === rise)
                    -> couple;
                level = dut.mem[w][b];
            end

            always @(couple)
                if (w == word && b == bit_index)
                    set(value);

            always @(aggressor_value[b])
                if (armed && kind == ADDRESS && w == word)
                    hold(aggressor_value[b]);

            always @(redirect)
                if (w == aggressor_word)
                    set(d[b]);
        end
    end

    // a write to the victim address of an address fault lands in the aggressor word
    always @(posedge clk)
        if (armed && kind == ADDRESS && cen === 1'b0 && wen === 1'b0 && a == word)
            -> redirect;

    // one run of the controller
    int cycles, accesses;

    always @(posedge clk)
        if (cen !== 1'b1)
            accesses++;

    task automatic run_march(output logic finished);
        accesses = 0;
        @(posedge clk) start <= 1'b1;
        @(negedge clk);
        cycles = 0;
        @(posedge clk) start <= 1'b0;
        do begin
            @(negedge clk);
            #1;
            cycles++;
        end while (done !== 1'b1 && cycles < CASE_LIMIT);
        finished = done === 1'b1;
    endtask

    // cases
    int cases = 0;
    int failures = 0;
    int misses = 0;

    function automatic string injected();
        case (kind)
            NONE:
                return "nothing injected";
            STUCK:
                return $sformatf("word %0d bit %0d stuck at %0d", word, bit_index, value);
            TRANSITION:
                if (rise)
                    return $sformatf("word %0d bit %0d cannot rise", word, bit_index);
                else
                    return $sformatf("word %0d bit %0d cannot fall", word, bit_index);
            COUPLING:
                if (rise)
                    return $sformatf("word %0d bit %0d rising sets word %0d bit %0d to %0d",
                                     aggressor_word, aggressor_bit, word, bit_index, value);
                else
                    return $sformatf("word %0d bit %0d falling sets word %0d bit %0d to %0d",
                                     aggressor_word, aggressor_bit, word, bit_index, value);
            ADDRESS:
                return $sformatf("addresses %0d and %0d both reach word %0d", word, aggressor_word, aggressor_word);
        endcase
        return "";
    endfunction

    task automatic run_case(input string name, input claim_t claim);
        logic  finished;
        logic  address_right, bit_right;
        string verdict, outcome;

        armed = 1'b1;
        run_march(finished);

        address_right = fail_address == word || (kind == ADDRESS && fail_address == aggressor_word);
        bit_right = kind == ADDRESS || fail_bit == bit_index;

        if (!finished)
            verdict = "no done";
        else if (fail === 1'b0)
            verdict = "pass";
        else if (fail === 1'b1)
            verdict = $sformatf("fail at address %0d bit %0d", fail_address, fail_bit);
        else
            verdict = "unknown";

        if (claim == CLEAN)
            outcome = verdict == "pass" ? "ok" : "failure";
        else if (fail === 1'b1 && finished && address_right && (claim == OPEN || bit_right))
            outcome = "ok";
        else if (claim == OPEN && verdict == "pass")
            outcome = "listed miss";
        else
            outcome = "failure";

        cases++;
        if (outcome == "failure")
            failures++;
        if (outcome == "listed miss")
            misses++;
        $display("case %s: %s; verdict %s; %s", name, injected(), verdict, outcome);

        armed = 1'b0;
        kind = NONE;
    endtask

    task automatic stuck_at(input string name, input int cell_word, cell_bit, input logic level);
        kind = STUCK;
        word = cell_word;
        bit_index = cell_bit;
        value = level;
        run_case(name, GUARANTEED);
    endtask

    task automatic transition(input string name, input int cell_word, cell_bit, input logic cannot_rise);
        kind = TRANSITION;
        word = cell_word;
        bit_index = cell_bit;
        rise = cannot_rise;
        run_case(name, GUARANTEED);
    endtask

    task automatic coupling(input string name, input int from_word, from_bit, input logic rising,
                            input int to_word, to_bit, input logic level, input claim_t claim);
        kind = COUPLING;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
        rise = rising;
        word = to_word;
        bit_index = to_bit;
        value = level;
        run_case(name, claim);
    endtask

    task automatic address_fault(input string name, input int victim, aggressor);
        kind = ADDRESS;
        word = victim;
        aggressor_word = aggressor;
        run_case(name, GUARANTEED);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (3) @(posedge clk);

        run_case("fault_free", CLEAN);
        if (cycles == RUN_CYCLES && accesses == RUN_ACCESSES) begin
            $display("run: %0d cycles, %0d accesses; ok", cycles, accesses);
        end else begin
            $display("run: %0d cycles, %0d accesses, expected %0d and %0d; failure",
                     cycles, accesses, RUN_CYCLES, RUN_ACCESSES);
            failures++;
        end

        stuck_at("stuck_at_0", 3, 7, 1'b0);
        stuck_at("stuck_at_1", 12, 0, 1'b1);

        transition("transition_rise", 0, 15, 1'b1);
        transition("transition_fall", 15, 9, 1'b0);

        // each pair holds the same level in both backgrounds, so the checkerboard run can't cover
        // for an element run in the wrong address order
        coupling("coupling_rise_0_below", 2, 5, 1'b1, 8, 5, 1'b0, GUARANTEED);
        coupling("coupling_rise_0_above", 13, 10, 1'b1, 3, 10, 1'b0, GUARANTEED);
        coupling("coupling_rise_1_below", 1, 0, 1'b1, 15, 0, 1'b1, GUARANTEED);
        coupling("coupling_rise_1_above", 14, 7, 1'b1, 6, 7, 1'b1, GUARANTEED);
        coupling("coupling_fall_0_below", 0, 3, 1'b0, 6, 3, 1'b0, GUARANTEED);
        coupling("coupling_fall_0_above", 15, 14, 1'b0, 11, 14, 1'b0, GUARANTEED);
        coupling("coupling_fall_1_below", 4, 9, 1'b0, 12, 9, 1'b1, GUARANTEED);
        coupling("coupling_fall_1_above", 12, 15, 1'b0, 0, 15, 1'b1, GUARANTEED);

        address_fault("address_below", 5, 10);
        address_fault("address_above", 13, 4);

        coupling("intra_rise_0_adjacent", 6, 3, 1'b1, 6, 4, 1'b0, OPEN);
        coupling("intra_rise_1_adjacent", 6, 3, 1'b1, 6, 4, 1'b1, OPEN);
        coupling("intra_fall_0_adjacent", 6, 3, 1'b0, 6, 4, 1'b0, OPEN);
        coupling("intra_fall_1_adjacent", 6, 3, 1'b0, 6, 4, 1'b1, OPEN);
        coupling("intra_rise_0_apart", 9, 12, 1'b1, 9, 10, 1'b0, OPEN);
        coupling("intra_rise_1_apart", 9, 12, 1'b1, 9, 10, 1'b1, OPEN);
        coupling("intra_fall_0_apart", 9, 12, 1'b0, 9, 10, 1'b0, OPEN);
        coupling("intra_fall_1_apart", 9, 12, 1'b0, 9, 10, 1'b1, OPEN);

        $display("end: %0d cases, %0d failures, %0d listed misses", cases, failures, misses);
        $finish(0);
    end

    initial begin
        repeat (BENCH_LIMIT) @(posedge clk);
        $display("timeout: no end after %0d cycles", BENCH_LIMIT);
        $finish(0);
    end

endmodule
