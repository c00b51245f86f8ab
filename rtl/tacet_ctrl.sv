`timescale 1ps/1ps

// Conversion control of the TACET SAR. One conversion is P cycles of CLK, with P read
// from PERIOD at cycle 0 and raised to 64 when below it: P - 28 cycles of sampling, ten
// bit trials MSB first, then 18 repeat firings of the comparator on the frozen residue
// with the terminating unit moved up by half an LSB. At cycle 0 of the next conversion
// the code, the count of ones and Y = max(0, 16*code + 8 + E(count)) are registered and
// VALID pulses for one cycle.
module tacet_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic [9:0]  period,
    output logic        sample,
    output logic        sample_top,
    output logic        cmp_clk,
    output logic [9:0]  d,
    output logic        d_half,
    output logic [14:0] y,
    output logic [9:0]  code,
    output logic [4:0]  count,
    output logic        valid
);

    `include "estimate_table.svh"

    localparam logic [9:0] SHORTEST = 10'd64;

    // Cycles left in the conversion after the current one, at each step of the sequence
    localparam logic [9:0] AT_CYCLE_0     = 10'd1023;
    localparam logic [9:0] AT_CYCLE_1     = 10'd1022;
    localparam logic [9:0] AT_LAST_SAMPLE = 10'(10 + ESTIMATE_REPEATS);
    localparam logic [9:0] AT_MSB_TRIAL   = AT_LAST_SAMPLE - 10'd1;
    localparam logic [9:0] AT_LSB_TRIAL   = 10'(ESTIMATE_REPEATS);
    localparam logic [9:0] AT_LAST_CYCLE  = 10'd0;

    // Reset synchroniser
    // RST_N clears everything at once but is released through two flops, so no
    // flop leaves reset near a clock edge.
    logic [1:0] reset_pipe;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= '0;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign run_n = reset_pipe[1];

    // Conversion length
    // The counter holds the cycles left, so every phase is a compare with a constant. It
    // reads 1023 in cycle 0, when PERIOD is taken, and 1022 in cycle 1, when the clamped
    // length is loaded. From cycle 2 on it reads P - 1 - cycle, at most 1020. Cycles 0 and 1
    // decide nothing that depends on P, so a change at any other time waits for the next
    // conversion.
    // The clamp acts on the taken value, not on the pins, because the user's register need
    // not run on CLK. A change right at the end of cycle 0 can take a mix of old and new bits,
    // which still runs at 64 or more, and cycle 1 gives a metastable bit a whole cycle to settle.
    logic [9:0] period_taken;
    logic [9:0] cycles;
    logic [9:0] left;

    assign cycles = period_taken < SHORTEST ? SHORTEST : period_taken;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            period_taken <= SHORTEST;
            left         <= AT_CYCLE_0;
        end else begin
            if (left == AT_CYCLE_0)
                period_taken <= period;
            left <= left == AT_CYCLE_1 ? cycles - 10'd3 : left - 10'd1;
        end
    end

    // Phases
    logic fire_enable;
    logic top_open;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sample      <= 1'b1;
            fire_enable <= 1'b0;
        end else begin
            sample      <= left > AT_LAST_SAMPLE || left == AT_LAST_CYCLE;
            fire_enable <= left <= AT_LAST_SAMPLE && left != AT_LAST_CYCLE;
        end
    end

    // The top plate opens half a cycle before the bottom plates, so its flop runs
    // on the falling edge. top_open clears again at the falling edge of the first trial,
    // when SAMPLE is already low, so the gate below cannot pulse.
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n)
            top_open <= 1'b0;
        else
            top_open <= left == AT_LAST_SAMPLE;
    end

    assign sample_top = sample & ~top_open;

    // The enable changes just after the rising edge, while CLK is high, so the
    // comparator clock is the whole low half or nothing.
    assign cmp_clk = fire_enable & ~clk;

    // Successive approximation and repeat count
    logic [9:0] trial;
    logic [4:0] ones;
    logic [4:0] ones_final;
    logic [14:0] y_if_zero, y_if_one;

    always_comb begin
        trial = '0;
        if (left <= AT_MSB_TRIAL && left >= AT_LSB_TRIAL)
            trial = 10'd1 << (left - AT_LSB_TRIAL);
    end

    // Y = max(0, 16*code + 8 + E); E(0) is below -8 when the table's range is above
    // 1/2 LSB, so code 0 can sum below zero
    function automatic logic [14:0] result(input logic [9:0] code_in, input logic [4:0] count_in);
        logic signed [ESTIMATE_BITS-1:0] entry;
        logic signed [15:0] sum;
        entry = estimate(count_in);
        sum = {2'b00, code_in, 4'b1000} + {{(16 - ESTIMATE_BITS){entry[ESTIMATE_BITS-1]}}, entry};
        return sum[15] ? '0 : sum[14:0];
    endfunction

    // The last decision arrives late in the cycle, so both results are ready before it
    // and the decision only picks one
    assign ones_final = ones + {4'd0, cmp};
    assign y_if_zero = result(d, ones);
    assign y_if_one = result(d, ones + 5'd1);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            d      <= '0;
            d_half <= 1'b0;
            ones   <= '0;
            y      <= '0;
            code   <= '0;
            count  <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (left == AT_LAST_SAMPLE) begin
                d <= 10'b10_0000_0000;
            end else if (trial != '0) begin
                // the decision clears the bit on trial when VIN is below the DAC
                d <= (cmp ? d : d & ~trial) | (trial >> 1);
                if (left == AT_LSB_TRIAL)
                    d_half <= 1'b1;
            end else if (left == AT_LAST_CYCLE) begin
                y      <= cmp ? y_if_one : y_if_zero;
                code   <= d;
                count  <= ones_final;
                valid  <= 1'b1;
                d      <= '0;
                d_half <= 1'b0;
                ones   <= '0;
            end else if (d_half) begin
                ones <= ones_final;
            end
        end
    end

endmodule
