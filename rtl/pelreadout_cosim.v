`timescale 1ns / 1ps

// ngspice vlnggen reorders ports, so the wrapper has exactly one input and one output vector
module pelreadout_cosim (
    input  wire [7:0]  din,
    output wire [30:0] dout
);

    wire       cal;
    wire [3:0] gsel;
    wire [5:0] trim;
    wire [1:0] ftrim;
    wire       tune_rst;
    wire       tune_chg;
    wire       tune_clk;
    wire       offset_clk;
    wire       done;
    wire       osc_en;
    wire       chop_run;
    wire [3:0] ctrim;
    wire [4:0] trim_b;
    wire       trim_b_search;
    wire       latch_lpf;

    pelreadout_cal controller (
        .clk          (din[7]),
        .rst_n        (din[6]),
        .chop         (din[5]),
        .gain         (din[4:3]),
        .tune_fast    (din[2]),
        .out_high     (din[1]),
        .cclk         (din[0]),
        .cal          (cal),
        .gsel         (gsel),
        .trim         (trim),
        .ftrim        (ftrim),
        .tune_rst     (tune_rst),
        .tune_chg     (tune_chg),
        .tune_clk     (tune_clk),
        .offset_clk   (offset_clk),
        .done         (done),
        .osc_en       (osc_en),
        .chop_run     (chop_run),
        .ctrim        (ctrim),
        .trim_b       (trim_b),
        .trim_b_search(trim_b_search),
        .latch_lpf    (latch_lpf)
    );

    assign dout = {cal, gsel, trim, ftrim, tune_rst, tune_chg, tune_clk, offset_clk, done,
                   osc_en, chop_run, ctrim, trim_b, trim_b_search, latch_lpf};

endmodule
