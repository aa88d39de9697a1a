// =============================================================================
// sequencer.sv  Trim search and scan-out sequencer
// =============================================================================

`timescale 1ns / 1ps

// Scan format. After the last decision cal_busy stays high while exactly 75
// bits leave on scan_out, trim bit 0 first (cell 0 LSB first, cell k in bits
// 5k+4..5k), one bit per rising edge of cal_clk. Bit i is valid from rising
// edge E(i) to E(i+1), where E(0) is the edge that ends the last decision, so
// a receiver clocked on the rising edge takes bit i at E(i+1). cal_busy falls
// at E(75), after the 75th bit.

module sequencer #(
    parameter int PARK_CYCLES = 4,
    parameter int AZ_CYCLES   = 2,
    parameter int WAIT_CYCLES = 1
) (
    input  logic        cal_clk,
    input  logic        rst_n,
    input  logic        cal_start,
    input  logic        cal_one,
    input  logic [3:0]  cal_cell,
    input  logic [74:0] trim_pins,
    input  logic        cmp,
    output logic        cal_busy,
    output logic        scan_out,
    output logic [18:0] park,
    output logic        spare_cal,
    output logic        half,
    output logic        pre_en,
    output logic        az,
    output logic        cmp_clk,
    output logic [74:0] trim
);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        ZERO    = 3'd1,
        SETTLE  = 3'd2,
        COMPARE = 3'd3,
        SCAN    = 3'd4
    } state_t;

    localparam int COUNT_BITS = 7;
    localparam int LAST_CELL  = 14;
    localparam int TRIM_BITS  = 75;

    state_t                  state, state_next;
    logic [COUNT_BITS-1:0]   count, count_next;
    logic [3:0]              active_cell, active_cell_next;
    logic [2:0]              bit_index, bit_index_next;
    logic                    one_cell, one_cell_next;
    logic [TRIM_BITS-1:0]    code, code_next;
    logic                    use_code, use_code_next;
    logic                    start_prev;
    logic                    start_edge;
    logic                    start_valid;

    // A search starts on a rising edge of cal_start seen while idle. A cal_cell
    // above 14 is refused there: cal_busy stays low and no code changes.
    // start_prev leaves reset high, so a cal_start held high through a reset
    // starts nothing until the sequencer has seen it low.
    assign start_edge  = cal_start && !start_prev;
    assign start_valid = !cal_one || (cal_cell <= LAST_CELL);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    always_comb begin
        state_next       = state;
        count_next       = count;
        active_cell_next = active_cell;
        bit_index_next   = bit_index;
        one_cell_next    = one_cell;
        code_next        = code;
        use_code_next    = use_code;

        case (state)

            IDLE: begin
                if (start_edge && start_valid) begin
                    one_cell_next    = cal_one;
                    active_cell_next = cal_one ? cal_cell : 4'd0;
                    bit_index_next   = 3'd4;
                    use_code_next    = 1'b1;
                    code_next        = use_code ? code : trim_pins;
                    code_next[5*active_cell_next +: 5] = 5'b10000;
                    state_next       = ZERO;
                    count_next       = COUNT_BITS'(PARK_CYCLES + AZ_CYCLES - 1);
                end
            end

            ZERO: begin
                if (count == 0) begin
                    state_next = SETTLE;
                    count_next = COUNT_BITS'(WAIT_CYCLES - 1);
                end else begin
                    count_next = count - 1'b1;
                end
            end

            SETTLE: begin
                if (count == 0) begin
                    state_next = COMPARE;
                end else begin
                    count_next = count - 1'b1;
                end
            end

            // sense_a above sense_b means the cell is still below the
            // reference, so the trial bit is kept
            COMPARE: begin
                code_next[5*active_cell + bit_index] = cmp;
                if (bit_index != 0) begin
                    bit_index_next = bit_index - 1'b1;
                    code_next[5*active_cell + bit_index - 1] = 1'b1;
                    state_next = ZERO;
                    count_next = COUNT_BITS'(AZ_CYCLES - 1);
                end else if (one_cell || active_cell == LAST_CELL) begin
                    state_next = SCAN;
                    count_next = 1;
                end else begin
                    active_cell_next = active_cell + 1'b1;
                    bit_index_next   = 3'd4;
                    code_next[5*active_cell_next +: 5] = 5'b10000;
                    state_next       = ZERO;
                    count_next       = COUNT_BITS'(PARK_CYCLES + AZ_CYCLES - 1);
                end
            end

            SCAN: begin
                if (count == TRIM_BITS) begin
                    state_next = IDLE;
                    count_next = 0;
                end else begin
                    count_next = count + 1'b1;
                end
            end

            default: begin
                state_next = IDLE;
            end

        endcase
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            active_cell <= '0;
            bit_index   <= '0;
            one_cell    <= 1'b0;
            code        <= '0;
            use_code    <= 1'b0;
            start_prev  <= 1'b1;
        end else begin
            state       <= state_next;
            count       <= count_next;
            active_cell <= active_cell_next;
            bit_index   <= bit_index_next;
            one_cell    <= one_cell_next;
            code        <= code_next;
            use_code    <= use_code_next;
            start_prev  <= cal_start;
        end
    end

    // -------------------------------------------------------------------------
    // Registered outputs
    // -------------------------------------------------------------------------

    logic search_next;
    assign search_next = (state_next == ZERO) || (state_next == SETTLE) ||
                         (state_next == COMPARE);

    always_ff @(posedge cal_clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_busy  <= 1'b0;
            scan_out  <= 1'b0;
            park      <= '0;
            spare_cal <= 1'b0;
            half      <= 1'b0;
            pre_en    <= 1'b0;
            az        <= 1'b0;
            cmp_clk   <= 1'b0;
        end else begin
            cal_busy  <= state_next != IDLE;
            spare_cal <= search_next;
            half      <= search_next;
            pre_en    <= search_next;
            az        <= state_next == ZERO;
            cmp_clk   <= state_next == COMPARE;

            park <= '0;
            if (search_next) begin
                park[18:15]     <= 4'b1111;
                park[active_cell_next] <= 1'b1;
            end

            if (state_next == SCAN)
                scan_out <= code_next[count_next - 1];
            else
                scan_out <= 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Trim code to the cells
    // -------------------------------------------------------------------------

    assign trim = use_code ? code : trim_pins;

endmodule
