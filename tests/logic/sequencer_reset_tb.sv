// ==============================================================================
// sequencer_reset_tb.sv  unknown or floating sequencer outputs after reset
// ==============================================================================

`timescale 1us/1ns

module sequencer_reset_tb;

    localparam real PERIOD = 1000.0;

    logic       ph1 = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       test;
    logic [3:0] code;

    logic       settle_n, precharge_n, test_en, shunt;
    logic [3:0] b;

    int unknown = 0;
    int samples = 0;

    sequencer dut (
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

    always #(PERIOD / 2) if (clock_on) ph1 = ~ph1;

    // every output bit, x or z
    task automatic sample(input string where);
        logic [7:0] outputs;
        outputs = {settle_n, precharge_n, test_en, shunt, b};
        samples++;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown++;
        if ($isunknown(outputs))
            $display("%t: %s: settle_n %b precharge_n %b test_en %b shunt %b b %b",
                     $time, where, settle_n, precharge_n, test_en, shunt, b);
    endtask

    task automatic run_cycles(input int count);
        repeat (count) begin
            @(posedge ph1);
            #(PERIOD / 4) sample("after PH1");
        end
        #(PERIOD / 4);
    endtask

    initial begin
        $timeformat(-3, 3, " ms", 0);

        // reset from time zero, sampled before the first PH1 edge
        rst_n = 1'b0;
        test  = 1'b0;
        code  = 4'h9;
        #1    sample("reset, no PH1 edge yet");
        #100  sample("reset, no PH1 edge yet");
        #1000 sample("reset, no PH1 edge yet");
        clock_on = 1'b1;
        run_cycles(3);

        // released, normal and test modes
        rst_n = 1'b1;
        #1 sample("after release");
        run_cycles(30);
        test = 1'b1;
        run_cycles(60);

        // reset while running, before the next edge
        rst_n = 1'b0;
        #1 sample("reset while running");
        run_cycles(2);
        rst_n = 1'b1;
        run_cycles(40);

        $display("sequencer_reset_tb: %0d samples of 8 output bits, %0d unknown", samples, unknown);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
