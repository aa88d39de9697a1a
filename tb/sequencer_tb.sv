// =============================================================================
// sequencer_tb.sv  Self-checking testbench of the trim sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Cell and reference model, currents in uA
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS = 8.0;
    localparam real STEP_UA   = 1.25;
    localparam real TARGET_UA = 160.0;
    localparam real HALF_UA   = 0.625;

    logic        cal_clk   = 1'b0;
    logic        rst_n     = 1'b0;
    logic        cal_start = 1'b0;
    logic        cal_one   = 1'b0;
    logic [3:0]  cal_cell  = 4'd0;
    logic [74:0] trim_pins = '0;
    logic        cmp       = 1'b0;

    logic        cal_busy;
    logic        scan_out;
    logic [18:0] park;
    logic        spare_cal;
    logic        half;
    logic        pre_en;
    logic        az;
    logic        cmp_clk;
    logic [74:0] trim;

    sequencer dut (.*);

    always #(PERIOD_NS / 2) cal_clk = ~cal_clk;

    int  failures = 0;
    real main_ua [15];
    int  expected [15];

    function automatic int field(input logic [74:0] word, input int k);
        return int'(word[5*k +: 5]);
    endfunction

    function automatic real cell_ua(input int k);
        return main_ua[k] + STEP_UA * field(trim, k);
    endfunction

    // Nearest trim code, found without any search
    function automatic int nearest_code(input real main);
        int  best = 0;
        real best_error = 1.0e9;
        for (int c = 0; c < 32; c++) begin
            real error = main + STEP_UA * c - TARGET_UA;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = c;
            end
        end
        return best;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    int compare_count = 0;

    always @(posedge cmp_clk) begin
        real sense_a_ua;
        real sense_b_ua;
        int  parked;
        sense_a_ua = 0.0;
        parked     = 0;
        for (int k = 0; k < 15; k++) begin
            if (park[k]) begin
                sense_a_ua += cell_ua(k);
                parked++;
            end
        end
        sense_b_ua = 10.0 * park[15] + 20.0 * park[16] + 40.0 * park[17] +
                     80.0 * park[18] + 10.0 * spare_cal + HALF_UA * half;
        if (parked != 1) fail($sformatf("%0d unary cells parked at a comparison", parked));
        if (park[18:15] != 4'b1111) fail("binary cells not parked at a comparison");
        if (!spare_cal || !half) fail("spare unit or half step off at a comparison");
        if (!pre_en || az) fail("preamp not enabled or still in auto-zero at a comparison");
        compare_count++;
        // sense_a above sense_b when the cell carries less current
        cmp <= #1 (sense_a_ua < sense_b_ua);
    end

    // -------------------------------------------------------------------------
    // Scan capture
    // -------------------------------------------------------------------------

    logic [74:0] history     = '0;
    logic [74:0] captured    = '0;
    int          scan_edges  = 0;

    // Bits are taken at the edges after the last comparison, where cal_busy
    // was still high before the edge
    always @(posedge cal_clk) begin
        if (cal_busy) begin
            history = {scan_out, history[74:1]};
            scan_edges++;
        end
    end

    always @(negedge cmp_clk) scan_edges = 0;

    // -------------------------------------------------------------------------
    // Procedures
    // -------------------------------------------------------------------------

    task automatic reset_with(input logic [74:0] pins);
        @(negedge cal_clk);
        rst_n     = 1'b0;
        trim_pins = pins;
        cal_start = 1'b0;
        repeat (2) @(negedge cal_clk);
        rst_n = 1'b1;
        @(negedge cal_clk);
        // reduction XOR is unknown when any bit is
        if ((^{cal_busy, scan_out, park, spare_cal, half, pre_en, az, cmp_clk,
               trim}) === 1'bx)
            fail("unknown output after reset");
        if (trim !== pins) fail("trim is not the pins after reset");
        if (cal_busy) fail("busy after reset");
    endtask

    task automatic start(input logic one, input logic [3:0] index);
        @(negedge cal_clk);
        cal_one    = one;
        cal_cell   = index;
        cal_start  = 1'b1;
        compare_count = 0;
        @(negedge cal_clk);
        cal_start = 1'b0;
    endtask

    task automatic wait_done(input int compares);
        int cycles = 0;
        while (!cal_busy && cycles < 4) begin
            @(negedge cal_clk);
            cycles++;
        end
        if (!cal_busy) fail("search did not start");
        // a start while busy must be ignored
        @(negedge cal_clk);
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
        while (cal_busy && cycles < 5000) begin
            @(negedge cal_clk);
            cycles++;
        end
        if (cal_busy) fail("search did not end");
        captured = history;
        if (compare_count != compares)
            fail($sformatf("%0d comparisons, expected %0d", compare_count, compares));
        if (scan_edges != 75)
            fail($sformatf("%0d scan bits, expected 75", scan_edges));
        repeat (20) @(negedge cal_clk);
        if (cal_busy) fail("a start given while busy began another search");
    endtask

    task automatic check_codes(input logic [74:0] word, input string what);
        for (int k = 0; k < 15; k++)
            if (field(word, k) != expected[k])
                fail($sformatf("%s cell %0d code %0d, expected %0d", what, k,
                               field(word, k), expected[k]));
    endtask

    function automatic logic [74:0] all_cells(input logic [4:0] code);
        logic [74:0] word;
        for (int k = 0; k < 15; k++) word[5*k +: 5] = code;
        return word;
    endfunction

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Known answers, then spread over the trim range
        for (int k = 0; k < 15; k++)
            main_ua[k] = TARGET_UA - STEP_UA * (0.3 + 30.4 * ((389 * k + 101) % 1000) / 1000.0);
        main_ua[0]  = TARGET_UA - STEP_UA * 16.96;
        main_ua[1]  = TARGET_UA - STEP_UA * 16.04;
        main_ua[7]  = TARGET_UA + STEP_UA * 0.5;
        main_ua[13] = TARGET_UA - STEP_UA * 31.4;
        main_ua[14] = TARGET_UA - STEP_UA * 0.45;
        for (int k = 0; k < 15; k++) expected[k] = nearest_code(main_ua[k]);
        if (expected[0] != 17 || expected[1] != 16 || expected[7] != 0 ||
            expected[13] != 31 || expected[14] != 0)
            fail("nearest_code reference is wrong");

        // Full search, then the scan read back as pins
        reset_with(all_cells(5'd16));
        start(1'b0, 4'd3);
        wait_done(75);
        check_codes(trim, "full search");
        check_codes(captured, "scan");

        reset_with(captured);
        check_codes(trim, "pins from scan");

        // One cell, the others keep their codes
        main_ua[9] = TARGET_UA - STEP_UA * 5.2;
        expected[9] = 5;
        start(1'b1, 4'd9);
        wait_done(5);
        check_codes(trim, "cell 9 search");
        check_codes(captured, "cell 9 scan");

        // Last cell alone
        main_ua[14] = TARGET_UA - STEP_UA * 23.7;
        expected[14] = 24;
        start(1'b1, 4'd14);
        wait_done(5);
        check_codes(trim, "cell 14 search");

        // Cell index out of range
        begin
            logic [74:0] previous;
            previous = trim;
            start(1'b1, 4'd15);
            repeat (20) begin
                @(negedge cal_clk);
                if (cal_busy) fail("cal_cell 15 started a search");
            end
            if (trim !== previous) fail("cal_cell 15 changed a code");
        end

        // Reset returns the pins
        reset_with(all_cells(5'd16));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
