// =============================================================================
// sequencer_cosim.sv  Sequencer with ports narrow enough for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// The Icarus shim of d_cosim stalls on vector ports wider than 32 bits, so the
// 75-bit trim buses cross the boundary as one 5-bit port per cell.

module sequencer_cosim #(
    parameter int PARK_CYCLES = 4,
    parameter int AZ_CYCLES   = 2,
    parameter int WAIT_CYCLES = 1
) (
    input  logic        cal_clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cal_one,
    input  logic [3:0]  cal_cell,
    input  logic [4:0]  trim_pins_cell0,
    input  logic [4:0]  trim_pins_cell1,
    input  logic [4:0]  trim_pins_cell2,
    input  logic [4:0]  trim_pins_cell3,
    input  logic [4:0]  trim_pins_cell4,
    input  logic [4:0]  trim_pins_cell5,
    input  logic [4:0]  trim_pins_cell6,
    input  logic [4:0]  trim_pins_cell7,
    input  logic [4:0]  trim_pins_cell8,
    input  logic [4:0]  trim_pins_cell9,
    input  logic [4:0]  trim_pins_cell10,
    input  logic [4:0]  trim_pins_cell11,
    input  logic [4:0]  trim_pins_cell12,
    input  logic [4:0]  trim_pins_cell13,
    input  logic [4:0]  trim_pins_cell14,
    input  logic        cmp,
    output logic        cal_busy,
    output logic        scan_out,
    output logic [18:0] park,
    output logic        spare_cal,
    output logic        half,
    output logic        pre_en,
    output logic        az,
    output logic        cmp_clk,
    output logic [4:0]  trim_cell0,
    output logic [4:0]  trim_cell1,
    output logic [4:0]  trim_cell2,
    output logic [4:0]  trim_cell3,
    output logic [4:0]  trim_cell4,
    output logic [4:0]  trim_cell5,
    output logic [4:0]  trim_cell6,
    output logic [4:0]  trim_cell7,
    output logic [4:0]  trim_cell8,
    output logic [4:0]  trim_cell9,
    output logic [4:0]  trim_cell10,
    output logic [4:0]  trim_cell11,
    output logic [4:0]  trim_cell12,
    output logic [4:0]  trim_cell13,
    output logic [4:0]  trim_cell14
);

    logic [74:0] trim;

    sequencer #(
        .PARK_CYCLES (PARK_CYCLES),
        .AZ_CYCLES   (AZ_CYCLES),
        .WAIT_CYCLES (WAIT_CYCLES)
    ) sequencer (
        .cal_clk   (cal_clk),
        .rst_n     (rst_n),
        .cal_start (cal_start),
        .cal_one   (cal_one),
        .cal_cell  (cal_cell),
        .trim_pins ({trim_pins_cell14, trim_pins_cell13, trim_pins_cell12, trim_pins_cell11, trim_pins_cell10,
                       trim_pins_cell9, trim_pins_cell8, trim_pins_cell7, trim_pins_cell6, trim_pins_cell5,
                       trim_pins_cell4, trim_pins_cell3, trim_pins_cell2, trim_pins_cell1, trim_pins_cell0}),
        .cmp       (cmp),
        .cal_busy  (cal_busy),
        .scan_out  (scan_out),
        .park      (park),
        .spare_cal (spare_cal),
        .half      (half),
        .pre_en    (pre_en),
        .az        (az),
        .cmp_clk   (cmp_clk),
        .trim      (trim)
    );

    assign trim_cell0  = trim[4:0];
    assign trim_cell1  = trim[9:5];
    assign trim_cell2  = trim[14:10];
    assign trim_cell3  = trim[19:15];
    assign trim_cell4  = trim[24:20];
    assign trim_cell5  = trim[29:25];
    assign trim_cell6  = trim[34:30];
    assign trim_cell7  = trim[39:35];
    assign trim_cell8  = trim[44:40];
    assign trim_cell9  = trim[49:45];
    assign trim_cell10 = trim[54:50];
    assign trim_cell11 = trim[59:55];
    assign trim_cell12 = trim[64:60];
    assign trim_cell13 = trim[69:65];
    assign trim_cell14 = trim[74:70];

endmodule
