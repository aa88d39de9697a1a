// =============================================================================
// logic_bench.sv  Decoder and sequencer against reference models
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    localparam int MESSAGES = 40;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES) $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // =========================================================================
    // Decoder
    // =========================================================================

    localparam real DATA_PERIOD_NS = 1.0;
    localparam int  RANDOM_CODES   = 4000;

    logic        clk        = 1'b0;
    logic        clock_on   = 1'b1;
    logic        data_rst_n = 1'b0;
    logic [7:0]  d          = '0;
    logic [14:0] u;
    logic [14:0] ub;
    logic [3:0]  b;
    logic [3:0]  bb;

    decoder decoder_dut (.clk, .rst_n(data_rst_n), .d, .u, .ub, .b, .bb);

    always #(DATA_PERIOD_NS / 2) if (clock_on || clk) clk = ~clk;

    int seed          = 20011;
    int latency       = 0;
    int codes_checked = 0;
    bit checking      = 1'b0;

    // -------------------------------------------------------------------------
    // Reference: input register, then retiming register
    // -------------------------------------------------------------------------

    logic [7:0] model_registered = '0;
    logic [7:0] model_output     = '0;

    always @(posedge clk or negedge data_rst_n) begin
        if (!data_rst_n) begin
            model_registered = '0;
            model_output     = '0;
        end else begin
            model_output     = model_registered;
            model_registered = d;
        end
    end

    function automatic logic [14:0] thermometer_of(input logic [3:0] count);
        logic [15:0] ones;
        ones = (16'd1 << count) - 16'd1;
        return ones[14:0];
    endfunction

    // -------------------------------------------------------------------------
    // Checks, half a period after each rising edge
    // -------------------------------------------------------------------------

    task automatic check_decoder();
        logic [14:0] unary;
        unary = thermometer_of(model_output[7:4]);
        if (u !== unary)
            fail($sformatf("u %b, expected %b for code %0d", u, unary, model_output));
        if (b !== model_output[3:0])
            fail($sformatf("b %b, expected %b for code %0d", b, model_output[3:0], model_output));
        if (ub !== ~u) fail($sformatf("ub %b is not the complement of u %b", ub, u));
        if (bb !== ~b) fail($sformatf("bb %b is not the complement of b %b", bb, b));
        codes_checked++;
    endtask

    always @(negedge clk) if (checking) check_decoder();

    task automatic drive(input logic [7:0] value);
        @(negedge clk);
        d = value;
    endtask

    // Reset asserted and released away from clock edges, random codes meanwhile
    task automatic decoder_reset();
        @(negedge clk);
        #(DATA_PERIOD_NS / 5);
        data_rst_n = 1'b0;
        #(DATA_PERIOD_NS / 10);
        check_decoder();
        repeat (3) drive(8'($random(seed)));
        #(DATA_PERIOD_NS / 5);
        data_rst_n = 1'b1;
    endtask

    task automatic decoder_tests();
        repeat (3) @(negedge clk);
        checking = 1'b1;
        #(DATA_PERIOD_NS / 5);
        data_rst_n = 1'b1;

        // Latency from d to the outputs, in rising edges of clk
        drive(8'hff);
        while (u === '0 && latency < 5) begin
            @(posedge clk);
            #(DATA_PERIOD_NS / 10);
            latency++;
        end
        if (latency != 2) fail($sformatf("outputs follow d after %0d edges, expected 2", latency));

        // Every code up and down
        for (int code = 0; code < 256; code++) drive(8'(code));
        for (int code = 255; code >= 0; code--) drive(8'(code));

        // Every bit toggling
        repeat (8) begin
            drive(8'h00);
            drive(8'hff);
        end

        // Random codes with resets among them
        for (int n = 0; n < RANDOM_CODES; n++) begin
            if (n % 1000 == 500) decoder_reset();
            drive(8'($random(seed)));
        end
        drive(8'h00);
        drive(8'h00);
        repeat (2) @(negedge clk);
        checking = 1'b0;
        clock_on = 1'b0;
    endtask

    // =========================================================================
    // Sequencer
    // =========================================================================

    localparam real CAL_PERIOD_NS = 8.0;
    localparam real STEP_UA       = 1.25;
    localparam real TARGET_UA     = 160.0;
    localparam real HALF_UA       = 0.625;
    localparam int  CELLS         = 15;
    localparam int  SCAN_BITS     = 75;
    localparam int  SEARCH_CYCLES = 5000;

    logic        cal_clk   = 1'b0;
    logic        cal_rst_n = 1'b0;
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

    sequencer sequencer_dut (
        .cal_clk, .rst_n(cal_rst_n), .cal_start, .cal_one, .cal_cell, .trim_pins, .cmp,
        .cal_busy, .scan_out, .park, .spare_cal, .half, .pre_en, .az, .cmp_clk, .trim
    );

    always #(CAL_PERIOD_NS / 2) cal_clk = ~cal_clk;

    real main_ua [CELLS];
    int  expected [CELLS];
    int  searches    = 0;
    int  scan_checks = 0;

    function automatic logic [4:0] field(input logic [74:0] word, input int k);
        return word[5*k +: 5];
    endfunction

    function automatic logic [74:0] with_field(input logic [74:0] word, input int k, input int code);
        word[5*k +: 5] = 5'(code);
        return word;
    endfunction

    function automatic logic [74:0] word_of_expected();
        logic [74:0] word = '0;
        for (int k = 0; k < CELLS; k++) word[5*k +: 5] = 5'(expected[k]);
        return word;
    endfunction

    function automatic logic [74:0] random_word();
        logic [74:0] word;
        for (int k = 0; k < CELLS; k++) word[5*k +: 5] = 5'($random(seed));
        return word;
    endfunction

    // Nearest trim code, by trying every code
    function automatic int nearest_code(input real main);
        int  best       = 0;
        real best_error = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            real error = main + STEP_UA * code - TARGET_UA;
            if (error < 0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    // -------------------------------------------------------------------------
    // Comparator stub with a reference of the successive approximation
    // -------------------------------------------------------------------------

    int         order [CELLS];
    int         order_size = 0;
    int         compares   = 0;
    logic [4:0] kept [CELLS];
    bit         az_seen    = 1'b0;

    always @(posedge az) az_seen = 1'b1;

    always @(posedge cmp_clk) begin
        real sense_ua;
        real reference_ua;
        int  parked;
        int  index;
        int  cell_index;
        int  bit_index;
        int  trial;
        logic decision;

        sense_ua = 0.0;
        parked   = 0;
        index    = -1;
        for (int k = 0; k < CELLS; k++) begin
            if (park[k] === 1'b1) begin
                sense_ua += main_ua[k] + STEP_UA * field(trim, k);
                parked++;
                index = k;
            end
        end
        reference_ua = 10.0 * park[15] + 20.0 * park[16] + 40.0 * park[17] +
                       80.0 * park[18] + 10.0 * spare_cal + HALF_UA * half;

        if (parked != 1) fail($sformatf("%0d unary cells parked at a comparison", parked));
        if (park[18:15] !== 4'b1111) fail("binary cells not parked at a comparison");
        if (spare_cal !== 1'b1 || half !== 1'b1) fail("spare unit or half step off at a comparison");
        if (pre_en !== 1'b1 || az !== 1'b0) fail("preamp off or still in auto-zero at a comparison");
        if (!az_seen) fail("comparison without an auto-zero phase before it");
        az_seen = 1'b0;

        if (compares / 5 < order_size) begin
            cell_index = order[compares / 5];
            if (index != cell_index) fail($sformatf("cell %0d parked, expected cell %0d", index, cell_index));
            bit_index = 4 - compares % 5;
            trial = kept[cell_index] | (5'd1 << bit_index);
            if (field(trim, cell_index) !== 5'(trial))
                fail($sformatf("cell %0d tried code %0d, expected %0d", cell_index, field(trim, cell_index), trial));
        end else begin
            fail($sformatf("comparison %0d beyond the expected search", compares));
            cell_index = 0;
            bit_index = 0;
        end

        // sense_a above sense_b (cmp high) when the cell carries less current
        decision = sense_ua < reference_ua;
        if (decision) kept[cell_index] |= 5'd1 << bit_index;
        compares++;
        cmp <= #1 decision;
    end

    // Unknown between comparisons, so a decision taken at the wrong edge shows
    always @(negedge cmp_clk) cmp <= #1 1'bx;

    // -------------------------------------------------------------------------
    // Scan receiver
    // -------------------------------------------------------------------------
    // Each decision end restarts the count, so the last one leaves E(0).

    logic [74:0] scan_word  = '0;
    int          scan_count = -1;

    always @(posedge cal_clk) begin
        if (cmp_clk === 1'b1) begin
            scan_count = 0;
        end else if (scan_count >= 0 && scan_count < SCAN_BITS) begin
            scan_word[scan_count] = scan_out;
            scan_count++;
            #(CAL_PERIOD_NS / 4);
            if (scan_count < SCAN_BITS && cal_busy !== 1'b1)
                fail($sformatf("cal_busy fell after scan bit %0d", scan_count - 1));
            if (scan_count == SCAN_BITS && cal_busy !== 1'b0)
                fail("cal_busy still high after the 75th scan bit");
        end
    end

    // -------------------------------------------------------------------------
    // Procedures
    // -------------------------------------------------------------------------

    task automatic cal_reset(input logic [74:0] pins);
        @(negedge cal_clk);
        #(CAL_PERIOD_NS / 8);
        cal_rst_n = 1'b0;
        trim_pins = pins;
        cal_start = 1'b0;
        scan_count = -1;
        #1;
        if (cal_busy !== 1'b0 || park !== '0 || cmp_clk !== 1'b0 || scan_out !== 1'b0)
            fail("outputs not cleared at once by reset");
        if (trim !== pins) fail("trim is not the pins in reset");
        repeat (2) @(negedge cal_clk);
        cal_rst_n = 1'b1;
        @(negedge cal_clk);
        if ((^{cal_busy, scan_out, park, spare_cal, half, pre_en, az, cmp_clk, trim}) === 1'bx)
            fail("unknown output after reset");
        if (trim !== pins) fail("trim is not the pins after reset");
        if (cal_busy !== 1'b0) fail("busy after reset");
    endtask

    // Reset with cal_start already high, as when a tester raises it before
    // pulsing rst_n
    task automatic reset_with_start_high(input logic [74:0] pins);
        @(negedge cal_clk);
        cal_start = 1'b1;
        #(CAL_PERIOD_NS / 8);
        cal_rst_n  = 1'b0;
        trim_pins  = pins;
        scan_count = -1;
        repeat (2) @(negedge cal_clk);
        cal_rst_n = 1'b1;
    endtask

    task automatic start_search(input logic one, input logic [3:0] index);
        order_size = 0;
        if (one) begin
            order[0] = index;
            order_size = 1;
        end else begin
            for (int k = 0; k < CELLS; k++) order[k] = k;
            order_size = CELLS;
        end
        for (int k = 0; k < CELLS; k++) kept[k] = '0;
        compares   = 0;
        scan_count = -1;
        @(negedge cal_clk);
        cal_one   = one;
        cal_cell  = index;
        cal_start = 1'b1;
        @(negedge cal_clk);
        cal_start = 1'b0;
    endtask

    // A start with another selection while busy, and one during the scan,
    // must both be ignored
    task automatic finish_search(input string what);
        int  cycles = 0;
        bit  scan_start = 1'b0;
        logic one;
        logic [3:0] index;
        one   = cal_one;
        index = cal_cell;
        while (cal_busy !== 1'b1 && cycles < 4) begin
            @(negedge cal_clk);
            cycles++;
        end
        if (cal_busy !== 1'b1) begin
            fail($sformatf("%s did not start", what));
            return;
        end
        searches++;

        @(negedge cal_clk);
        cal_start = 1'b1;
        cal_one   = ~one;
        cal_cell  = index ^ 4'd5;
        @(negedge cal_clk);
        cal_start = 1'b0;

        while (cal_busy === 1'b1 && cycles < SEARCH_CYCLES) begin
            @(negedge cal_clk);
            cycles++;
            if (scan_count == 20 && !scan_start) begin
                cal_start  = 1'b1;
                scan_start = 1'b1;
            end else begin
                cal_start = 1'b0;
            end
        end
        cal_start = 1'b0;
        if (cal_busy !== 1'b0) fail($sformatf("%s did not end", what));
        if (compares != 5 * order_size)
            fail($sformatf("%s took %0d comparisons, expected %0d", what, compares, 5 * order_size));
        if (scan_count != SCAN_BITS)
            fail($sformatf("%s gave %0d scan bits, expected 75", what, scan_count));
        if (!scan_start) fail($sformatf("%s gave no scan to start into", what));
        repeat (20) begin
            @(negedge cal_clk);
            if (cal_busy !== 1'b0) fail($sformatf("a start during %s began another search", what));
        end
        cal_one  = one;
        cal_cell = index;
    endtask

    task automatic check_word(input logic [74:0] word, input logic [74:0] reference, input string what);
        for (int k = 0; k < CELLS; k++)
            if (field(word, k) !== field(reference, k))
                fail($sformatf("%s cell %0d code %0d, expected %0d", what, k, field(word, k),
                               field(reference, k)));
    endtask

    task automatic check_search(input logic [74:0] reference, input string what);
        check_word(trim, reference, what);
        check_word(scan_word, reference, {what, " scan"});
        scan_checks += SCAN_BITS;
    endtask

    task automatic search_one(input int cell_index, input real offset_steps, input int answer);
        main_ua[cell_index]  = TARGET_UA - STEP_UA * offset_steps;
        expected[cell_index] = nearest_code(main_ua[cell_index]);
        if (expected[cell_index] != answer) fail($sformatf("reference gives cell %0d code %0d", cell_index, expected[cell_index]));
        start_search(1'b1, 4'(cell_index));
        finish_search($sformatf("cell %0d search", cell_index));
        check_search(word_of_expected(), $sformatf("cell %0d search", cell_index));
    endtask

    task automatic sequencer_tests();
        logic [74:0] pins;
        logic [74:0] previous;

        // Known answers: heavy and light cells, both ends, the half step either side
        for (int k = 0; k < CELLS; k++)
            main_ua[k] = TARGET_UA - STEP_UA * (0.3 + 30.4 * ((389 * k + 101) % 1000) / 1000.0);
        main_ua[0] = TARGET_UA + STEP_UA * 3.0;
        main_ua[1] = TARGET_UA - STEP_UA * 0.45;
        main_ua[2] = TARGET_UA - STEP_UA * 0.55;
        main_ua[3] = TARGET_UA - STEP_UA * 16.45;
        main_ua[4] = TARGET_UA - STEP_UA * 16.55;
        main_ua[5] = TARGET_UA - STEP_UA * 30.45;
        main_ua[6] = TARGET_UA - STEP_UA * 30.55;
        main_ua[7] = TARGET_UA - STEP_UA * 40.0;
        main_ua[8] = TARGET_UA - STEP_UA * 7.52;
        for (int k = 0; k < CELLS; k++) expected[k] = nearest_code(main_ua[k]);
        if (expected[0] != 0 || expected[1] != 0 || expected[2] != 1 || expected[3] != 16 ||
            expected[4] != 17 || expected[5] != 30 || expected[6] != 31 || expected[7] != 31 ||
            expected[8] != 8)
            fail("nearest_code reference is wrong");

        // Trim follows the pins before any search
        cal_reset({15{5'd16}});
        repeat (3) begin
            @(negedge cal_clk);
            trim_pins = random_word();
            #1;
            if (trim !== trim_pins) fail("trim does not follow the pins before a search");
        end

        // Every cell
        start_search(1'b0, 4'd3);
        finish_search("full search");
        check_search(word_of_expected(), "full search");

        // Scan loaded back as pins
        pins = scan_word;
        cal_reset(pins);
        check_word(trim, word_of_expected(), "pins from scan");

        // One cell at a time, both ends included
        search_one(9, 5.2, 5);
        search_one(0, 23.7, 24);
        search_one(14, -0.8, 0);
        search_one(14, 31.4, 31);
        search_one(2, 12.49, 12);

        // Refused cell index, after a search
        previous = trim;
        start_search(1'b1, 4'd15);
        repeat (20) begin
            @(negedge cal_clk);
            if (cal_busy !== 1'b0) fail("cal_cell 15 started a search");
        end
        if (compares != 0) fail("cal_cell 15 made a comparison");
        if (trim !== previous) fail("cal_cell 15 changed a code");

        // Refused cell index straight after reset, then one cell over other pins
        pins = random_word();
        cal_reset(pins);
        start_search(1'b1, 4'd15);
        repeat (20) @(negedge cal_clk);
        pins = random_word();
        trim_pins = pins;
        #1;
        if (trim !== pins) fail("cal_cell 15 made trim leave the pins");
        start_search(1'b1, 4'd6);
        finish_search("cell 6 search over pins");
        check_search(with_field(pins, 6, expected[6]), "cell 6 search over pins");

        // cal_start held high through a search starts it once
        start_search(1'b1, 4'd3);
        cal_start = 1'b1;
        searches++;
        for (int cycles = 0; cal_busy === 1'b1 && cycles < SEARCH_CYCLES; cycles++) @(negedge cal_clk);
        repeat (20) begin
            @(negedge cal_clk);
            if (cal_busy !== 1'b0) fail("cal_start held high began another search");
        end
        cal_start = 1'b0;
        if (compares != 5) fail($sformatf("held start took %0d comparisons", compares));
        check_search(with_field(with_field(pins, 6, expected[6]), 3, expected[3]), "held start search");

        // cal_start held high through a reset starts nothing until it is
        // lowered and raised again
        pins = random_word();
        order_size = 0;
        compares   = 0;
        reset_with_start_high(pins);
        repeat (20) begin
            @(negedge cal_clk);
            if (cal_busy !== 1'b0) fail("cal_start held high through reset began a search");
        end
        if (compares != 0) fail("cal_start held high through reset made a comparison");
        if (trim !== pins) fail("cal_start held high through reset took trim off the pins");
        cal_start = 1'b0;
        start_search(1'b1, 4'd9);
        finish_search("cell 9 search after a held start");
        check_search(with_field(pins, 9, expected[9]), "cell 9 search after a held start");

        // Reset in the middle of a search
        start_search(1'b0, 4'd0);
        repeat (100) @(negedge cal_clk);
        pins = random_word();
        cal_reset(pins);

        // Every cell again from other pins
        start_search(1'b0, 4'd11);
        finish_search("full search after reset");
        check_search(word_of_expected(), "full search after reset");
        pins = scan_word;
        cal_reset(pins);
        check_word(trim, word_of_expected(), "pins from the second scan");
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        $timeformat(-9, 1, " ns", 0);
        decoder_tests();
        sequencer_tests();

        $display("latency_edges = %0d", latency);
        $display("codes_checked = %0d", codes_checked);
        $display("searches = %0d", searches);
        $display("scan_bits_checked = %0d", scan_checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Simulated-time limit, so a hung search ends the run as an error
    initial begin
        #1ms;
        $fatal(1, "logic_bench did not finish in 1 ms of simulated time");
    end

endmodule
