// =============================================================================
// decoder.sv  Thermometer decoder and retiming for the cell array
// =============================================================================

`timescale 1ns / 1ps

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  d,
    output logic [14:0] u,
    output logic [14:0] ub,
    output logic [3:0]  b,
    output logic [3:0]  bb
);

    logic [7:0]  code;
    logic [14:0] thermometer;
    logic [14:0] unary;
    logic [3:0]  binary;

    // Input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= d;
    end

    // Four-to-fifteen thermometer
    always_comb begin
        for (int k = 0; k < 15; k++) begin
            thermometer[k] = code[7:4] > 4'(k);
        end
    end

    // Retiming register
    // The binary bits go straight to the retiming register. Every output
    // leaves a flop of the same type on the same clock, so no delay cells are
    // added to match the depth of the thermometer logic.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unary  <= '0;
            binary <= '0;
        end else begin
            unary  <= thermometer;
            binary <= code[3:0];
        end
    end

    // Complements
    // One inverter after the flop. The latch drivers capture a full period
    // later, so the true-to-complement skew only takes from their setup margin.
    assign u  = unary;
    assign ub = ~unary;
    assign b  = binary;
    assign bb = ~binary;

endmodule
