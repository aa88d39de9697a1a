// =============================================================================
// logic_reset.sv  Unknown decoder and sequencer outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam real DATA_PERIOD_NS = 1.0;
    localparam real CAL_PERIOD_NS  = 8.0;
    localparam int  IDLE_CYCLES    = 200;
    localparam int  SEARCH_CYCLES  = 5000;
    localparam int  MESSAGES       = 20;

    // -------------------------------------------------------------------------
    // Inputs, unknown until reset is asserted
    // -------------------------------------------------------------------------

    logic        clk;
    logic        cal_clk;
    logic        rst_n;
    logic [7:0]  d;
    logic        cal_start;
    logic        cal_one;
    logic [3:0]  cal_cell;
    logic [74:0] trim_pins;
    logic        cmp;

    logic [14:0] u;
    logic [14:0] ub;
    logic [3:0]  b;
    logic [3:0]  bb;
    logic        cal_busy;
    logic        scan_out;
    logic [18:0] park;
    logic        spare_cal;
    logic        half;
    logic        pre_en;
    logic        az;
    logic        cmp_clk;
    logic [74:0] trim;

    decoder decoder_dut (.clk, .rst_n, .d, .u, .ub, .b, .bb);

    sequencer sequencer_dut (
        .cal_clk, .rst_n, .cal_start, .cal_one, .cal_cell, .trim_pins, .cmp,
        .cal_busy, .scan_out, .park, .spare_cal, .half, .pre_en, .az, .cmp_clk, .trim
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------

    bit clocks_on = 1'b0;

    always #(DATA_PERIOD_NS / 2) if (clocks_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    always #(CAL_PERIOD_NS / 2)  if (clocks_on) cal_clk = (cal_clk === 1'b1) ? 1'b0 : 1'b1;

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    bit counting        = 1'b0;
    int unknown_outputs = 0;
    int samples         = 0;
    int bits_sampled    = 0;

    task automatic sample(input string group, input logic [127:0] word, input int width);
        int unknown = 0;
        for (int i = 0; i < width; i++)
            if (word[i] === 1'bx || word[i] === 1'bz) unknown++;
        if (unknown > 0 && unknown_outputs < MESSAGES)
            $display("UNKNOWN at %0t: %0d %s bits", $realtime, unknown, group);
        unknown_outputs += unknown;
        bits_sampled    += width;
        samples++;
    endtask

    task automatic sample_decoder();
        sample("decoder", {u, ub, b, bb}, 38);
    endtask

    task automatic sample_sequencer();
        sample("sequencer", {cal_busy, scan_out, park, spare_cal, half, pre_en, az, cmp_clk, trim}, 101);
    endtask

    always @(negedge clk)     if (counting) sample_decoder();
    always @(negedge cal_clk) if (counting) sample_sequencer();

    // -------------------------------------------------------------------------
    // Defined stimulus after reset
    // -------------------------------------------------------------------------

    int seed = 9173;

    always @(negedge clk) if (counting) d = 8'($random(seed));

    // Comparator with a defined answer at every comparison
    always @(posedge cmp_clk) cmp <= #1 1'($random(seed));

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    // Released between data clock edges, so flops that reset leaves unknown
    // are still unknown at the first sample
    task automatic release_reset();
        @(negedge cal_clk);
        #(DATA_PERIOD_NS / 4);
        rst_n = 1'b1;
        counting = 1'b1;
        #0.01;
        sample_decoder();
        sample_sequencer();
    endtask

    task automatic search(input logic one, input logic [3:0] index, output bit complete);
        int cycles = 0;
        @(negedge cal_clk);
        cal_one   = one;
        cal_cell  = index;
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        while (cal_busy !== 1'b0 && cycles < SEARCH_CYCLES) begin
            @(negedge cal_clk);
            cycles++;
        end
        complete = cycles > 20 && cal_busy === 1'b0;
    endtask

    initial begin
        bit first;
        bit second;
        $timeformat(-9, 2, " ns", 0);

        // Power-up with every input unknown, then reset asserted. The clocks
        // start only in reset, because edges while rst_n is unknown would give
        // the flops values that reset never set.
        #5;
        rst_n = 1'b0;
        #20;
        clocks_on = 1'b1;
        #20;
        d         = 8'h00;
        cal_start = 1'b0;
        cal_one   = 1'b0;
        cal_cell  = 4'd0;
        cmp       = 1'b0;
        for (int k = 0; k < 15; k++) trim_pins[5*k +: 5] = 5'(k + 9);
        #20;
        release_reset();

        // Idle, then every cell and its scan
        repeat (IDLE_CYCLES) @(negedge cal_clk);
        search(1'b0, 4'd0, first);
        repeat (20) @(negedge cal_clk);

        // Reset again in the middle of a one-cell scan, then that search again
        cal_one   = 1'b1;
        cal_cell  = 4'd12;
        cal_start = 1'b1;
        repeat (40) @(negedge cal_clk);
        cal_start = 1'b0;
        #(CAL_PERIOD_NS / 8);
        rst_n    = 1'b0;
        counting = 1'b0;
        repeat (3) @(negedge cal_clk);
        release_reset();
        repeat (IDLE_CYCLES) @(negedge cal_clk);
        search(1'b1, 4'd12, second);
        repeat (20) @(negedge cal_clk);
        counting = 1'b0;

        $display("samples = %0d", samples);
        $display("bits_sampled = %0d", bits_sampled);
        $display("searches_completed = %0d", int'(first) + int'(second));
        $display("unknown_outputs = %0d", unknown_outputs);
        if (!first || !second) $fatal(1, "logic_reset: a search did not run to its end");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "logic_reset did not finish in 1 ms of simulated time");
    end

endmodule
