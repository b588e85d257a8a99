`timescale 1ns / 1ps

module pelreadout_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       chop,
    input  logic [1:0] gain,
    input  logic       tune_fast,
    input  logic       out_high,
    input  logic       cclk,
    output logic       cal,
    output logic [3:0] gsel,
    output logic [5:0] trim,
    output logic [1:0] ftrim,
    output logic       tune_rst,
    output logic       tune_chg,
    output logic       tune_clk,
    output logic       offset_clk,
    output logic       done,
    output logic       osc_en,
    output logic       chop_run,
    output logic [3:0] ctrim,
    output logic [4:0] trim_b,
    output logic       trim_b_search,
    output logic       latch_lpf
);

    // plain sequence
    localparam int unsigned TUNE_START   = 2;
    localparam int unsigned SEARCH_START = 12;
    localparam int unsigned RELEASE      = 30;
    localparam int unsigned DONE_STEP    = 32;

    // chopped sequence
    localparam int unsigned COUNT_START          = 2;
    localparam int unsigned COUNT_WINDOW         = 2;
    localparam int unsigned COUNT_CLOCKS         = COUNT_WINDOW + 2;
    localparam int unsigned RUN_START            = 18;
    localparam int unsigned SECOND_SEARCH_START  = 22;
    localparam int unsigned STRAIGHT             = 37;
    localparam int unsigned CHOPPED_SEARCH_START = 41;
    localparam int unsigned CHOPPED_RELEASE      = 59;
    localparam int unsigned CHOPPED_DONE_STEP    = 61;

    // cclk runs at twice the chopping frequency, so 12 MHz gives 24 edges a microsecond
    localparam int unsigned COUNT_TARGET = 2 * 12 * COUNT_WINDOW;

    logic       chopped;
    logic       chopped_next;
    logic [5:0] step;
    logic [5:0] step_next;
    logic [1:0] ftrim_next;
    logic [5:0] trim_next;
    logic [4:0] trim_b_next;
    logic [3:0] ctrim_next;
    logic       gate;
    logic [7:0] edges_read;

    // cclk domain
    logic [2:0] gate_sync;
    logic [7:0] edges;

    function automatic logic [5:0] release_step(input logic mode);
        return mode ? 6'(CHOPPED_RELEASE) : 6'(RELEASE);
    endfunction

    function automatic logic [5:0] done_step(input logic mode);
        return mode ? 6'(CHOPPED_DONE_STEP) : 6'(DONE_STEP);
    endfunction

    function automatic int search_start(input logic mode);
        return mode ? int'(CHOPPED_SEARCH_START) : int'(SEARCH_START);
    endfunction

    // chop is read at the first clock after the release and held until the next reset
    assign chopped_next = (step == 6'd0) ? chop : chopped;

    assign step_next = (step == done_step(chopped_next)) ? step : step + 6'd1;

    function automatic logic [3:0] one_hot_gain(input logic [1:0] code);
        return 4'b0001 << code;
    endfunction

    // clock within a bit of a search, three clocks a bit, or 3 outside it
    // tuning clocks are reset, charge and decide; search clocks are set, settle and decide
    function automatic logic [1:0] phase(input logic [5:0] s, input int start, input int bits);
        int offset = int'(s) - start;
        if (offset >= 0 && offset < 3 * bits)
            return 2'(offset % 3);
        return 2'd3;
    endfunction

    function automatic logic [1:0] tuning_phase(input logic [5:0] s);
        return phase(s, TUNE_START, 2);
    endfunction

    function automatic logic [1:0] search_phase(input logic [5:0] s, input logic mode);
        return phase(s, search_start(mode), 6);
    endfunction

    function automatic logic [1:0] second_phase(input logic [5:0] s, input logic mode);
        return mode ? phase(s, SECOND_SEARCH_START, 5) : 2'd3;
    endfunction

    function automatic int tuning_bit(input logic [5:0] s);
        return (int'(s) < int'(TUNE_START) + 3) ? 1 : 0;
    endfunction

    function automatic int search_bit(input logic [5:0] s, input logic mode);
        return 5 - (int'(s) - search_start(mode)) / 3;
    endfunction

    function automatic int second_bit(input logic [5:0] s);
        return 4 - (int'(s) - int'(SECOND_SEARCH_START)) / 3;
    endfunction

    // clock within a bit of the oscillator's tuning (gate, still, read), or COUNT_CLOCKS outside it
    function automatic int count_phase(input logic [5:0] s, input logic mode);
        int offset = int'(s) - int'(COUNT_START);
        if (mode && offset >= 0 && offset < 4 * int'(COUNT_CLOCKS))
            return offset % int'(COUNT_CLOCKS);
        return int'(COUNT_CLOCKS);
    endfunction

    function automatic int count_bit(input logic [5:0] s);
        return 3 - (int'(s) - int'(COUNT_START)) / int'(COUNT_CLOCKS);
    endfunction

    function automatic logic running(input logic [5:0] s, input logic mode);
        return mode && ((s >= 6'(RUN_START) && s < 6'(STRAIGHT)) || s >= 6'(CHOPPED_RELEASE));
    endfunction

    function automatic logic second_search(input logic [5:0] s, input logic mode);
        return mode && s >= 6'(RUN_START) && s < 6'(STRAIGHT);
    endfunction

    // a trial bit is kept when the channel is still on its own side of the target,
    // and when the oscillator's count is still below the target
    always_comb begin
        ftrim_next  = ftrim;
        trim_next   = trim;
        trim_b_next = trim_b;
        ctrim_next  = ctrim;

        if (tuning_phase(step) == 2'd2) begin
            ftrim_next[tuning_bit(step)] = tune_fast;
            if (tuning_bit(step) == 1)
                ftrim_next[0] = 1'b1;
        end

        if (search_phase(step, chopped) == 2'd2) begin
            trim_next[search_bit(step, chopped)] = out_high;
            if (search_bit(step, chopped) > 0)
                trim_next[search_bit(step, chopped) - 1] = 1'b1;
        end

        if (second_phase(step, chopped) == 2'd2) begin
            trim_b_next[second_bit(step)] = out_high;
            if (second_bit(step) > 0)
                trim_b_next[second_bit(step) - 1] = 1'b1;
        end

        if (count_phase(step, chopped) == int'(COUNT_CLOCKS) - 1) begin
            ctrim_next[count_bit(step)] = edges_read < 8'(COUNT_TARGET);
            if (count_bit(step) > 0)
                ctrim_next[count_bit(step) - 1] = 1'b1;
        end
    end

    // outputs are registered so that no decode glitch reaches a latch clock or a switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= '0;
            chopped       <= 1'b0;
            cal           <= 1'b1;
            gsel          <= 4'b1000;
            trim          <= 6'b100000;
            ftrim         <= 2'b10;
            tune_rst      <= 1'b1;
            tune_chg      <= 1'b0;
            tune_clk      <= 1'b0;
            offset_clk    <= 1'b0;
            done          <= 1'b0;
            osc_en        <= 1'b0;
            chop_run      <= 1'b0;
            ctrim         <= 4'b1000;
            trim_b        <= 5'b10000;
            trim_b_search <= 1'b0;
            latch_lpf     <= 1'b0;
            gate          <= 1'b0;
            edges_read    <= '0;
        end else begin
            step          <= step_next;
            chopped       <= chopped_next;
            ftrim         <= ftrim_next;
            trim          <= trim_next;
            trim_b        <= trim_b_next;
            ctrim         <= ctrim_next;
            cal           <= step_next < release_step(chopped_next);
            gsel          <= (step_next < release_step(chopped_next)) ? 4'b1000 : one_hot_gain(gain);
            tune_rst      <= tuning_phase(step_next) == 2'd0 || tuning_phase(step_next) == 2'd3;
            tune_chg      <= tuning_phase(step_next) == 2'd1;
            tune_clk      <= tuning_phase(step_next) == 2'd2;
            offset_clk    <= search_phase(step_next, chopped_next) == 2'd2
                             || second_phase(step_next, chopped_next) == 2'd2;
            done          <= step_next == done_step(chopped_next);
            osc_en        <= chopped_next;
            chop_run      <= running(step_next, chopped_next);
            trim_b_search <= second_search(step_next, chopped_next);
            latch_lpf     <= second_search(step_next, chopped_next);
            gate          <= count_phase(step_next, chopped_next) < int'(COUNT_WINDOW);

            // the gate fell a whole clock ago and the counter stops two cclk edges after it
            if (count_phase(step, chopped) == int'(COUNT_WINDOW))
                edges_read <= edges;
        end
    end

    // cclk edges counted while the gate, brought through two flops, is high
    always_ff @(posedge cclk or negedge rst_n) begin
        if (!rst_n) begin
            gate_sync <= '0;
            edges     <= '0;
        end else begin
            gate_sync <= {gate_sync[1:0], gate};
            if (gate_sync[1] && !gate_sync[2])
                edges <= 8'd1;
            else if (gate_sync[1] && edges != 8'hff)
                edges <= edges + 8'd1;
        end
    end

endmodule
