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

    logic [2:0]  upper, lower;
    logic [2:0]  upper_q, lower_q;
    logic [4:0]  upper_at_least;
    logic [3:0]  lower_above;
    logic [3:0]  code_binary;
    logic [14:0] thermometer;
    logic [14:0] unary;
    logic [14:0] unary_b;
    logic [3:0]  binary;
    logic [3:0]  binary_b;

    // Predecoding
    // Each pair of MSBs becomes a three-bit thermometer ahead of the input
    // register, one gate deep, so that one gate is left for the four-to-fifteen
    // thermometer between the registers. Two levels there did not fit in the
    // 1 ns period at the slow corner.
    assign upper = {d[7] & d[6], d[7], d[7] | d[6]};
    assign lower = {d[5] & d[4], d[5], d[5] | d[4]};

    // Input register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            upper_q     <= '0;
            lower_q     <= '0;
            code_binary <= '0;
        end else begin
            upper_q     <= upper;
            lower_q     <= lower;
            code_binary <= d[3:0];
        end
    end

    // Four-to-fifteen thermometer
    // Bit 4a + b is set when the upper pair exceeds a, or equals a while the
    // lower pair exceeds b. One AND-OR gate each.
    assign upper_at_least = {1'b0, upper_q, 1'b1};
    assign lower_above    = {1'b0, lower_q};

    always_comb begin
        for (int k = 0; k < 15; k++) begin
            thermometer[k] = upper_at_least[k / 4 + 1] | (upper_at_least[k / 4] & lower_above[k % 4]);
        end
    end

    // Retiming register
    // The complements are registered too, and synthesis puts each one on the
    // Q_N output of its true bit's flop (synth/decoder_flops.v). Every output
    // then leaves a flop with no gate after it, which the 1 ns path to the
    // latch drivers needs at the slow corner.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unary    <= '0;
            unary_b  <= '1;
            binary   <= '0;
            binary_b <= '1;
        end else begin
            unary    <= thermometer;
            unary_b  <= ~thermometer;
            binary   <= code_binary;
            binary_b <= ~code_binary;
        end
    end

    assign u  = unary;
    assign ub = unary_b;
    assign b  = binary;
    assign bb = binary_b;

endmodule
