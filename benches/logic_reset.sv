`timescale 1ns / 1ps

module logic_reset;

    localparam int PERIOD_NS = 1000;
    localparam int CCLK_HALF_NS = 21;
    localparam int WIDTH = 31;

    // inputs are left undriven until the test drives them, so they and the state start at x
    logic       clk;
    logic       rst_n;
    logic       chop;
    logic [1:0] gain;
    logic       tune_fast;
    logic       out_high;
    logic       cclk;
    wire        cal;
    wire  [3:0] gsel;
    wire  [5:0] trim;
    wire  [1:0] ftrim;
    wire        tune_rst;
    wire        tune_chg;
    wire        tune_clk;
    wire        offset_clk;
    wire        done;
    wire        osc_en;
    wire        chop_run;
    wire  [3:0] ctrim;
    wire  [4:0] trim_b;
    wire        trim_b_search;
    wire        latch_lpf;

    pelreadout_cal dut (.*);

    wire [WIDTH-1:0] outputs = {cal, gsel, trim, ftrim, tune_rst, tune_chg, tune_clk, offset_clk, done,
                                osc_en, chop_run, ctrim, trim_b, trim_b_search, latch_lpf};

    // bit masks of the output vector
    localparam logic [WIDTH-1:0] EVERY_BIT = '1;
    localparam logic [WIDTH-1:0] SEQUENCE  = 31'b1_0000_000000_00_11111_11_0000_00000_11;
    localparam logic [WIDTH-1:0] GAIN_BITS = 31'b0_1111_000000_00_00000_00_0000_00000_00;
    localparam logic [WIDTH-1:0] CTRIM     = 31'b0_0000_000000_00_00000_00_1111_00000_00;

    logic [WIDTH-1:0] unknown = '0;
    int samples = 0;

    task automatic check(input logic [WIDTH-1:0] mask);
        for (int i = 0; i < WIDTH; i++)
            if (mask[i] && (outputs[i] !== 1'b0 && outputs[i] !== 1'b1))
                unknown[i] = 1'b1;
        samples++;
    endtask

    function automatic string bit_name(input int index);
        if (index == 30) return "cal";
        if (index >= 26) return $sformatf("gsel[%0d]", index - 26);
        if (index >= 20) return $sformatf("trim[%0d]", index - 20);
        if (index >= 18) return $sformatf("ftrim[%0d]", index - 18);
        if (index >= 13) begin
            case (index)
                17: return "tune_rst";
                16: return "tune_chg";
                15: return "tune_clk";
                14: return "offset_clk";
                default: return "done";
            endcase
        end
        if (index == 12) return "osc_en";
        if (index == 11) return "chop_run";
        if (index >= 7) return $sformatf("ctrim[%0d]", index - 7);
        if (index >= 2) return $sformatf("trim_b[%0d]", index - 2);
        if (index == 1) return "trim_b_search";
        return "latch_lpf";
    endfunction

    // the oscillator, free-running once the chopped run drives it
    logic cclk_running = 1'b0;

    always @(posedge cclk_running)
        while (cclk_running)
            #CCLK_HALF_NS cclk = (cclk === 1'b1) ? 1'b0 : 1'b1;

    // reset asserted with the other inputs x, then a sequence released in one mode and run past done
    task automatic run_sequence(input logic mode, input int clocks, input int release_clock);
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check(EVERY_BIT);

        // reset held with clk running, chop x at first and set a clock before the release
        clk = 1'b0;
        chop = 1'bx;
        repeat (8) begin
            #(PERIOD_NS / 2 - 1) clk = ~clk;
            #1;
            check(EVERY_BIT);
        end
        chop = mode;
        repeat (2) begin
            #(PERIOD_NS / 2 - 1) clk = ~clk;
            #1;
            check(EVERY_BIT);
        end

        // release on a falling edge; the count needs cclk, which runs only in the chopped run
        rst_n = 1'b1;
        for (int clock = 1; clock <= clocks; clock++) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #1;
            check((clock < release_clock ? SEQUENCE | GAIN_BITS : SEQUENCE) | (mode ? CTRIM : '0));
            #(PERIOD_NS / 2 - 1) clk = 1'b0;
        end
    endtask

    // After the release gain, tune_fast and out_high stay x, so only the outputs set by the
    // sequence alone are counted, with gsel while calibration holds it at gain 32, and ctrim
    // in the chopped run, where cclk is driven.
    initial begin
        run_sequence(1'b0, 40, 30);

        cclk_running = 1'b1;
        run_sequence(1'b1, 70, 59);

        // reset again, now with x loaded into trim, trim_b, ftrim and gsel, and cclk still running
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check(EVERY_BIT);
        repeat (4) begin
            #(PERIOD_NS / 2) clk = ~clk;
            #1;
            check(EVERY_BIT);
        end
        cclk_running = 1'b0;

        for (int i = WIDTH - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown after reset: %s", bit_name(i));
        $display("checked %0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
