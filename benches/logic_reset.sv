`timescale 1ns / 1ps

module logic_reset;

    localparam int PERIOD_NS = 1000;
    localparam int WIDTH = 18;

    // inputs are left undriven until the test drives them, so they and the state start at x
    logic       clk;
    logic       rst_n;
    logic [1:0] gain;
    logic       tune_fast;
    logic       out_high;
    wire        cal;
    wire  [3:0] gsel;
    wire  [5:0] trim;
    wire  [1:0] ftrim;
    wire        tune_rst;
    wire        tune_chg;
    wire        tune_clk;
    wire        offset_clk;
    wire        done;

    pelreadout_cal dut (.*);

    wire [WIDTH-1:0] outputs = {cal, gsel, trim, ftrim, tune_rst, tune_chg, tune_clk, offset_clk, done};

    // bit masks of the output vector
    localparam logic [WIDTH-1:0] EVERY_BIT  = '1;
    localparam logic [WIDTH-1:0] SEQUENCE   = 18'b1_0000_000000_00_11111;
    localparam logic [WIDTH-1:0] GAIN_BITS  = 18'b0_1111_000000_00_00000;

    logic [WIDTH-1:0] unknown = '0;
    int samples = 0;

    task automatic check(input logic [WIDTH-1:0] mask);
        for (int i = 0; i < WIDTH; i++)
            if (mask[i] && (outputs[i] !== 1'b0 && outputs[i] !== 1'b1))
                unknown[i] = 1'b1;
        samples++;
    endtask

    function automatic string bit_name(input int index);
        if (index == 17) return "cal";
        if (index >= 13) return $sformatf("gsel[%0d]", index - 13);
        if (index >= 7)  return $sformatf("trim[%0d]", index - 7);
        if (index >= 5)  return $sformatf("ftrim[%0d]", index - 5);
        case (index)
            4: return "tune_rst";
            3: return "tune_chg";
            2: return "tune_clk";
            1: return "offset_clk";
            default: return "done";
        endcase
    endfunction

    // After the release gain, tune_fast and out_high stay x, so only the outputs set by the
    // sequence alone are counted, with gsel while calibration holds it at gain 32.
    initial begin
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check(EVERY_BIT);

        // reset held with clk running and the other inputs x
        clk = 1'b0;
        repeat (8) begin
            #(PERIOD_NS / 2 - 1) clk = ~clk;
            #1;
            check(EVERY_BIT);
        end

        // release on a falling edge, sequence run to done and beyond
        rst_n = 1'b1;
        for (int clock = 1; clock <= 40; clock++) begin
            #(PERIOD_NS / 2) clk = 1'b1;
            #1;
            check(clock < 30 ? SEQUENCE | GAIN_BITS : SEQUENCE);
            #(PERIOD_NS / 2 - 1) clk = 1'b0;
        end

        // reset again, now with x loaded into trim, ftrim and gsel
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        #1;
        check(EVERY_BIT);
        repeat (4) begin
            #(PERIOD_NS / 2) clk = ~clk;
            #1;
            check(EVERY_BIT);
        end

        for (int i = WIDTH - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown after reset: %s", bit_name(i));
        $display("checked %0d samples", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
