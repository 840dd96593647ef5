// ==============================================================================
// sequencer_model.sv  behavioural reference for the sequencer
// ==============================================================================

`timescale 1us/1ns

module sequencer_model #(
    parameter int SETTLE_CYCLES    = 8,
    parameter int PRECHARGE_CYCLES = 8,
    parameter int SHUNT_CYCLES     = 16
) (
    input  logic       ph1,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] code,
    output logic       settle,
    output logic       precharge,
    output logic       test_en,
    output logic       shunt,
    output logic [3:0] b
);

    localparam int APPLY_AT   = SETTLE_CYCLES + 1;
    localparam int RELEASE_AT = APPLY_AT + PRECHARGE_CYCLES;
    localparam int LONGEST    = 1 << 30;

    int unsigned elapsed;
    logic [1:0]  sampled;

    // PH1 edges since reset or the last mode change
    always @(posedge ph1 or negedge rst_n) begin
        if (!rst_n) begin
            test_en = 1'b0;
            elapsed = 0;
            sampled = 2'b00;
            b       = 4'd0;
        end else begin
            if (sampled[1] != test_en) begin
                test_en = sampled[1];
                elapsed = 0;
            end else if (elapsed < LONGEST) begin
                elapsed = elapsed + 1;
            end
            b       = elapsed >= APPLY_AT ? (test_en ? 4'hf : code) : 4'd0;
            sampled = {sampled[0], test};
        end
    end

    // outputs from the count
    assign settle    = elapsed < SETTLE_CYCLES;
    assign precharge = elapsed < RELEASE_AT;
    assign shunt     = test_en && elapsed >= APPLY_AT
                       && ((elapsed - APPLY_AT) / SHUNT_CYCLES) % 2 == 1;

endmodule
