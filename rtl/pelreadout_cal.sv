`timescale 1ns / 1ps

module pelreadout_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain,
    input  logic       tune_fast,
    input  logic       out_high,
    output logic       cal,
    output logic [3:0] gsel,
    output logic [5:0] trim,
    output logic [1:0] ftrim,
    output logic       tune_rst,
    output logic       tune_chg,
    output logic       tune_clk,
    output logic       offset_clk,
    output logic       done
);

    localparam int unsigned TUNE_START   = 2;
    localparam int unsigned SEARCH_START = 12;
    localparam int unsigned RELEASE      = 30;
    localparam int unsigned DONE_STEP    = 32;

    logic [5:0] step;
    logic [5:0] step_next;
    logic [1:0] ftrim_next;
    logic [5:0] trim_next;

    assign step_next = (step == 6'(DONE_STEP)) ? step : step + 6'd1;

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

    function automatic logic [1:0] search_phase(input logic [5:0] s);
        return phase(s, SEARCH_START, 6);
    endfunction

    function automatic int tuning_bit(input logic [5:0] s);
        return (int'(s) < int'(TUNE_START) + 3) ? 1 : 0;
    endfunction

    function automatic int search_bit(input logic [5:0] s);
        return 5 - (int'(s) - int'(SEARCH_START)) / 3;
    endfunction

    // a trial bit is kept when the channel is still on its own side of the target
    always_comb begin
        ftrim_next = ftrim;
        trim_next  = trim;

        if (tuning_phase(step) == 2'd2) begin
            ftrim_next[tuning_bit(step)] = tune_fast;
            if (tuning_bit(step) == 1)
                ftrim_next[0] = 1'b1;
        end

        if (search_phase(step) == 2'd2) begin
            trim_next[search_bit(step)] = out_high;
            if (search_bit(step) > 0)
                trim_next[search_bit(step) - 1] = 1'b1;
        end
    end

    // outputs are registered so that no decode glitch reaches a latch clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= '0;
            cal        <= 1'b1;
            gsel       <= 4'b1000;
            trim       <= 6'b100000;
            ftrim      <= 2'b10;
            tune_rst   <= 1'b1;
            tune_chg   <= 1'b0;
            tune_clk   <= 1'b0;
            offset_clk <= 1'b0;
            done       <= 1'b0;
        end else begin
            step       <= step_next;
            ftrim      <= ftrim_next;
            trim       <= trim_next;
            cal        <= step_next < 6'(RELEASE);
            gsel       <= (step_next < 6'(RELEASE)) ? 4'b1000 : one_hot_gain(gain);
            tune_rst   <= tuning_phase(step_next) == 2'd0 || tuning_phase(step_next) == 2'd3;
            tune_chg   <= tuning_phase(step_next) == 2'd1;
            tune_clk   <= tuning_phase(step_next) == 2'd2;
            offset_clk <= search_phase(step_next) == 2'd2;
            done       <= step_next == 6'(DONE_STEP);
        end
    end

endmodule
