// =============================================================================
// scan_receiver.sv  Tester capture of one cell's scanned trim code
// =============================================================================

`timescale 1ns / 1ps

// Takes scan bit i at rising edge E(i+1) while cal_busy is high, as a fuse
// programmer would, and drives the code of one cell back to its trim pins
// once cal_busy falls. Before the first scan the pins hold code 16.
module scan_receiver #(
    parameter int CELL = 7
) (
    input  logic       cal_clk,
    input  logic       cal_busy,
    input  logic       scan_out,
    output logic [4:0] cell_pins
);

    logic [74:0] shifted = '0;
    logic        busy_seen = 1'b0;

    initial cell_pins = 5'd16;

    always @(posedge cal_clk)
        if (cal_busy === 1'b1) shifted <= {scan_out, shifted[74:1]};

    always @(posedge cal_busy) busy_seen <= 1'b1;

    always @(negedge cal_busy)
        if (busy_seen) cell_pins <= shifted[5 * CELL +: 5];

endmodule
