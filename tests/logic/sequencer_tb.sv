// ==============================================================================
// sequencer_tb.sv  sequencer against its reference, cycle by cycle
// ==============================================================================

`timescale 1us/1ns

module sequencer_tb;

    parameter int SHUNT_CYCLES  = 16;
    parameter int RANDOM_CYCLES = 20000;
    parameter int SEED          = 20240607;

    localparam int  SETTLE_CYCLES    = 8;
    localparam int  PRECHARGE_CYCLES = 8;
    localparam real PERIOD           = 1000.0;
    localparam int  SHOWN            = 10;

    logic       ph1 = 1'b0;
    logic       rst_n;
    logic       test;
    logic [3:0] code;

    logic       settle_n, precharge_n, test_en, shunt;
    logic [3:0] b;
    logic       settle_ref, precharge_ref, test_en_ref, shunt_ref;
    logic [3:0] b_ref;

    int failures = 0;
    int checks   = 0;
    int seed     = SEED;
    int entries  = 0;
    int toggles  = 0;
    int resets   = 0;
    logic settle_before = 1'b1;

    // ------------------------------------------------------------------------
    // Design and reference
    // ------------------------------------------------------------------------
    sequencer #(
        .SETTLE_CYCLES   (SETTLE_CYCLES),
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
        .SHUNT_CYCLES    (SHUNT_CYCLES)
    ) dut (
        .ph1        (ph1),
        .rst_n      (rst_n),
        .test       (test),
        .code       (code),
        .settle_n   (settle_n),
        .precharge_n(precharge_n),
        .test_en    (test_en),
        .shunt      (shunt),
        .b          (b)
    );

    sequencer_model #(
        .SETTLE_CYCLES   (SETTLE_CYCLES),
        .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
        .SHUNT_CYCLES    (SHUNT_CYCLES)
    ) reference (
        .ph1      (ph1),
        .rst_n    (rst_n),
        .test     (test),
        .code     (code),
        .settle   (settle_ref),
        .precharge(precharge_ref),
        .test_en  (test_en_ref),
        .shunt    (shunt_ref),
        .b        (b_ref)
    );

    always #(PERIOD / 2) ph1 = ~ph1;

    // coverage
    always @(posedge test_en) entries++;
    always @(shunt) toggles++;
    always @(negedge rst_n) resets++;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic report(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("%t: %s: settle_n %b precharge_n %b test_en %b shunt %b b %h, expected %b %b %b %b %h",
                     $time, what, settle_n, precharge_n, test_en, shunt, b,
                     ~settle_ref, ~precharge_ref, test_en_ref, shunt_ref, b_ref);
    endtask

    task automatic compare(input string where);
        checks++;
        if ({settle_n, precharge_n, test_en, shunt, b} !==
            {~settle_ref, ~precharge_ref, test_en_ref, shunt_ref, b_ref})
            report({where, ", outputs differ"});
        if (settle_n !== 1'b1 && b !== 4'd0)
            report({where, ", code applied during SETTLE"});
    endtask

    // The code must stay at zero on the edge that releases SETTLE.
    always @(posedge ph1) begin
        #(PERIOD / 4);
        compare("after PH1");
        if (settle_before && rst_n && settle_n === 1'b1 && b !== 4'd0)
            report("code applied on the edge that releases SETTLE");
        settle_before = settle_n !== 1'b1;
    end

    always @(rst_n) begin
        #1;
        compare("after RST_N");
        settle_before = settle_n !== 1'b1;
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers, every change between PH1 edges
    // ------------------------------------------------------------------------
    function automatic int draw(input int low, input int high);
        int unsigned value;
        value = $random(seed);
        return low + int'(value % (high - low + 1));
    endfunction

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ph1);
        #(PERIOD * draw(30, 80) / 100.0);
    endtask

    task automatic test_glitch;
        @(posedge ph1);
        #(PERIOD * 0.3) test = ~test;
        #(PERIOD * 0.4) test = ~test;
    endtask

    function automatic int test_hold;
        int kind;
        kind = draw(0, 9);
        if (kind < 3) return draw(0, 6);
        if (kind < 7) return draw(7, 40);
        return draw(40, 6 * SHUNT_CYCLES);
    endfunction

    // ------------------------------------------------------------------------
    // Directed cases, then random stimulus
    // ------------------------------------------------------------------------
    initial begin
        int reset_hold;
        int hold;

        $timeformat(-3, 3, " ms", 0);

        // power-on with a code present
        rst_n = 1'b0;
        test  = 1'b0;
        code  = 4'h5;
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(30);

        // code changes in normal operation
        code = 4'ha;
        wait_cycles(3);
        code = 4'h3;
        wait_cycles(5);

        // test entry, SHUNT toggles and exit
        test = 1'b1;
        wait_cycles(SETTLE_CYCLES + 5 * SHUNT_CYCLES + 10);
        test = 1'b0;
        wait_cycles(40);

        // reset while running in test mode, TEST still high
        test = 1'b1;
        wait_cycles(SETTLE_CYCLES + 2 * SHUNT_CYCLES + 7);
        rst_n = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(SETTLE_CYCLES + 3 * SHUNT_CYCLES + 10);
        test = 1'b0;
        wait_cycles(40);

        // reset during SETTLE and during PRECHARGE
        rst_n = 1'b0;
        wait_cycles(1);
        rst_n = 1'b1;
        wait_cycles(4);
        rst_n = 1'b0;
        wait_cycles(1);
        rst_n = 1'b1;
        wait_cycles(SETTLE_CYCLES + 3);
        rst_n = 1'b0;
        wait_cycles(0);
        rst_n = 1'b1;
        wait_cycles(30);

        // test exit before the code is applied, and entry before exit ends
        test = 1'b1;
        wait_cycles(6);
        test = 1'b0;
        wait_cycles(5);
        test = 1'b1;
        wait_cycles(SETTLE_CYCLES + 2 * SHUNT_CYCLES + 5);
        test = 1'b0;
        wait_cycles(40);

        // one-cycle TEST pulse, and a glitch that no edge samples
        test = 1'b1;
        wait_cycles(1);
        test = 1'b0;
        wait_cycles(40);
        test_glitch();
        wait_cycles(20);

        // random stimulus with a fixed seed
        reset_hold = 0;
        hold       = test_hold();
        repeat (RANDOM_CYCLES) begin
            wait_cycles(1);
            if (!rst_n) begin
                if (reset_hold == 0) rst_n = 1'b1;
                else reset_hold--;
            end else if (draw(0, 499) == 0) begin
                rst_n      = 1'b0;
                reset_hold = draw(0, 3);
            end
            if (hold == 0) begin
                test = ~test;
                hold = test_hold();
            end else begin
                hold--;
            end
            if (draw(0, 7) == 0) code = 4'(draw(0, 15));
            if (draw(0, 199) == 0) begin
                #(PERIOD * 0.05) test = ~test;
                #(PERIOD * 0.05) test = ~test;
            end
        end

        wait_cycles(2);
        $display("sequencer_tb: SHUNT_CYCLES %0d, seed %0d, %0d resets, %0d test entries, %0d SHUNT edges, %0d checks, %0d failed",
                 SHUNT_CYCLES, SEED, resets, entries, toggles, checks, failures);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
