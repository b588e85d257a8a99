`timescale 1ns / 1ps

// ngspice vlnggen reorders ports, so the wrapper has exactly one input and one output vector
module pelreadout_cosim (
    input  wire [5:0]  din,
    output wire [17:0] dout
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

    pelreadout_cal controller (
        .clk       (din[5]),
        .rst_n     (din[4]),
        .gain      (din[3:2]),
        .tune_fast (din[1]),
        .out_high  (din[0]),
        .cal       (cal),
        .gsel      (gsel),
        .trim      (trim),
        .ftrim     (ftrim),
        .tune_rst  (tune_rst),
        .tune_chg  (tune_chg),
        .tune_clk  (tune_clk),
        .offset_clk(offset_clk),
        .done      (done)
    );

    assign dout = {cal, gsel, trim, ftrim, tune_rst, tune_chg, tune_clk, offset_clk, done};

endmodule
