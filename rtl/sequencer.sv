// ==============================================================================
// sequencer.sv  settle, carrier code and test-mode sequencing
// ==============================================================================

`timescale 1us/1ns

module sequencer #(
    parameter int SETTLE_CYCLES    = 8,
    parameter int PRECHARGE_CYCLES = 8,
    parameter int SHUNT_CYCLES     = 16
) (
    input  logic       ph1,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] code,
    output logic       settle_n,
    output logic       precharge_n,
    output logic       test_en,
    output logic       shunt,
    output logic [3:0] b
);

    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam int PRECHARGE_BITS = $clog2(PRECHARGE_CYCLES + 1);
    localparam int SHUNT_BITS  = $clog2(SHUNT_CYCLES);

    logic [1:0]             test_sync;
    logic [SETTLE_BITS-1:0] settle_count;
    logic [PRECHARGE_BITS-1:0] precharge_count;
    logic [SHUNT_BITS-1:0]  shunt_count;
    logic                   mode_change;

    // test pin synchroniser
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) test_sync <= '0;
        else        test_sync <= {test_sync[0], test};
    end

    assign mode_change = test_sync[1] != test_en;

    // settle window and mode, all outputs registered against glitches
    // SETTLE and PRECHARGE leave active low, so that the state a simulator
    // gives the flops before their first event asserts both.
    // The code stays at zero through SETTLE and for one cycle after it, so no
    // stage stores the carrier on its input capacitors when it is released.
    // PRECHARGE holds the baseband low-passes fast until the demodulated
    // baseline of the applied code has settled. Its count runs from the edge
    // that applies the code, so it is released PRECHARGE_CYCLES edges later.
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            test_en         <= 1'b0;
            settle_count    <= SETTLE_BITS'(SETTLE_CYCLES);
            precharge_count <= PRECHARGE_BITS'(PRECHARGE_CYCLES);
            settle_n        <= 1'b0;
            precharge_n     <= 1'b0;
            b               <= 4'd0;
        end else if (mode_change) begin
            test_en         <= test_sync[1];
            settle_count    <= SETTLE_BITS'(SETTLE_CYCLES);
            precharge_count <= PRECHARGE_BITS'(PRECHARGE_CYCLES);
            settle_n        <= 1'b0;
            precharge_n     <= 1'b0;
            b               <= 4'd0;
        end else if (settle_count != 0) begin
            settle_count    <= settle_count - 1'b1;
            settle_n        <= settle_count == 1;
            b               <= 4'd0;
        end else begin
            b               <= test_en ? 4'hf : code;
            precharge_n     <= precharge_count == 0;
            if (precharge_count != 0)
                precharge_count <= precharge_count - 1'b1;
        end
    end

    // shunt toggle in test mode
    always_ff @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            shunt_count <= '0;
            shunt       <= 1'b0;
        end else if (!test_en || mode_change || b == 4'd0) begin
            shunt_count <= '0;
            shunt       <= 1'b0;
        end else begin
            shunt_count <= shunt_count + 1'b1;
            if (shunt_count == SHUNT_BITS'(SHUNT_CYCLES - 1)) shunt <= ~shunt;
        end
    end

endmodule
