`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 1000.0;
    localparam real TUNE_THRESHOLD = 1.11;
    localparam real LN2 = 0.6931471805599453;
    localparam int  RELEASE_CLOCK = 30;
    localparam int  DONE_CLOCK = 32;

    // the replica reaches vref/2 after one clock of charge when its rc is TUNE_THRESHOLD times nominal
    localparam real TAU_NOMINAL_NS = PERIOD_NS / (TUNE_THRESHOLD * LN2);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] gain = 2'd1;
    logic       tune_fast = 1'b0;
    logic       out_high = 1'b0;
    logic       cal;
    logic [3:0] gsel;
    logic [5:0] trim;
    logic [1:0] ftrim;
    logic       tune_rst;
    logic       tune_chg;
    logic       tune_clk;
    logic       offset_clk;
    logic       done;

    pelreadout_cal dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // channel model
    real offset_lsb = 0.0;
    real rc_ratio = 1.0;

    function automatic real capacitor_scale(input logic [1:0] code);
        case (code)
            2'd0: return 0.80;
            2'd1: return 0.97;
            2'd2: return 1.13;
            default: return 1.30;
        endcase
    endfunction

    // latch input in trim LSB, with the half-unit cell lifting it while cal is high
    function automatic real latch_input(input real offset, input logic [5:0] code, input logic shorted);
        return offset - (real'(code) - 32.0) + (shorted ? 0.5 : 0.0);
    endfunction

    // an input of exactly zero reads low, so a tie settles on the lower code
    always @(posedge offset_clk)
        out_high <= latch_input(offset_lsb, trim, cal) > 0.0;

    // tuner replica, charged from vref only while tune_chg is high and tune_rst low
    real     replica_level = 0.0;
    realtime replica_time = 0.0;
    logic    replica_reset = 1'b1;
    logic    replica_charge = 1'b0;
    logic [1:0] replica_code = 2'b10;

    task automatic advance_replica();
        realtime elapsed = $realtime - replica_time;
        if (elapsed > 0.0) begin
            if (replica_reset)
                replica_level = 0.0;
            else if (replica_charge)
                replica_level = 1.0 - (1.0 - replica_level)
                                * $exp(-elapsed / (TAU_NOMINAL_NS * rc_ratio * capacitor_scale(replica_code)));
        end
        replica_time   = $realtime;
        replica_reset  = tune_rst;
        replica_charge = tune_chg;
        replica_code   = ftrim;
    endtask

    always @(tune_rst or tune_chg or ftrim)
        advance_replica();

    always @(posedge tune_clk) begin
        advance_replica();
        tune_fast <= replica_level > 0.5;
    end

    // expected results
    function automatic logic [1:0] expected_ftrim(input real rc);
        logic [1:0] code = 2'd0;
        for (int c = 0; c < 4; c++)
            if (rc * capacitor_scale(2'(c)) < TUNE_THRESHOLD)
                code = 2'(c);
        return code;
    endfunction

    // a correct search on a monotone latch ends one below the number of codes that read high
    function automatic logic [5:0] expected_trim(input real offset);
        int high_codes = 0;
        for (int c = 0; c < 64; c++)
            if (latch_input(offset, 6'(c), 1'b1) > 0.0)
                high_codes++;
        return (high_codes > 0) ? 6'(high_codes - 1) : 6'd0;
    endfunction

    function automatic logic expected_tune_rst(input int clock);
        return clock == 2 || clock == 5;
    endfunction

    function automatic logic expected_offset_clk(input int clock);
        return clock >= 12 && clock < RELEASE_CLOCK && (clock - 12) % 3 == 2;
    endfunction

    // bookkeeping
    string case_name;
    bit    reported[string];
    int    cases = 0;
    int    failures = 0;

    task automatic start_case(input string name);
        case_name = name;
        reported.delete();
        cases++;
    endtask

    // a case counts once, and each of its checks is printed at its first miss
    task automatic fail(input string check, input string message);
        if (reported.size() == 0)
            failures++;
        if (!reported.exists(check))
            $display("FAIL %s: %s", case_name, message);
        reported[check] = 1'b1;
    endtask

    function automatic string binary(input logic [5:0] value, input int width);
        string text = "";
        for (int i = width - 1; i >= 0; i--)
            text = {text, $sformatf("%b", value[i])};
        return text;
    endfunction

    task automatic expect_bits(input string signal, input int width, input logic [5:0] value,
                               input logic [5:0] wanted, input int clock);
        if (value !== wanted)
            fail(signal, $sformatf("%s is %s at clock %0d, expected %s", signal, binary(value, width), clock,
                                   binary(wanted, width)));
    endtask

    task automatic expect_reset_values(input string moment);
        if (cal !== 1'b1 || gsel !== 4'b1000 || trim !== 6'b100000 || ftrim !== 2'b10
            || tune_rst !== 1'b1 || tune_chg !== 1'b0 || tune_clk !== 1'b0 || offset_clk !== 1'b0
            || done !== 1'b0 || dut.step !== 6'd0)
            fail("reset values",
                 $sformatf("%s: cal %b gsel %b trim %b ftrim %b tune %b%b%b oclk %b done %b step %0d",
                           moment, cal, gsel, trim, ftrim, tune_rst, tune_chg, tune_clk, offset_clk, done,
                           dut.step));
    endtask

    // one clock of the calibration sequence, checked against its schedule
    task automatic check_clock(input int clock, input logic [5:0] final_trim, input logic [1:0] final_ftrim,
                               input logic [5:0] last_trim, input logic [1:0] last_ftrim);
        logic [3:0] wanted_gsel = (clock < RELEASE_CLOCK) ? 4'b1000 : 4'b0001 << gain;

        expect_bits("cal", 1, 6'(cal), 6'(clock < RELEASE_CLOCK), clock);
        expect_bits("done", 1, 6'(done), 6'(clock >= DONE_CLOCK), clock);
        expect_bits("gsel", 4, 6'(gsel), 6'(wanted_gsel), clock);
        expect_bits("tune_chg", 1, 6'(tune_chg), 6'(clock == 3 || clock == 6), clock);
        expect_bits("tune_clk", 1, 6'(tune_clk), 6'(clock == 4 || clock == 7), clock);
        expect_bits("offset_clk", 1, 6'(offset_clk), 6'(expected_offset_clk(clock)), clock);
        if (clock >= 2 && clock <= 7)
            expect_bits("tune_rst", 1, 6'(tune_rst), 6'(expected_tune_rst(clock)), clock);

        if (clock <= 1) begin
            expect_bits("trim", 6, trim, 6'b100000, clock);
            expect_bits("ftrim", 2, 6'(ftrim), 6'b10, clock);
        end
        if (clock >= 8)
            expect_bits("ftrim", 2, 6'(ftrim), 6'(final_ftrim), clock);
        if (clock >= RELEASE_CLOCK)
            expect_bits("trim", 6, trim, final_trim, clock);

        // ftrim moves only after a tuning decision, trim only after a search decision
        if (ftrim !== last_ftrim && clock != 5 && clock != 8)
            fail("ftrim timing", $sformatf("ftrim changed at clock %0d", clock));
        if (trim !== last_trim && !(clock >= 15 && clock <= RELEASE_CLOCK && clock % 3 == 0))
            fail("trim timing", $sformatf("trim changed at clock %0d", clock));
    endtask

    // channel set while rst_n is low, released between clock edges and checked for a number of clocks;
    // a positive abort_clock asserts rst_n a quarter period after that edge instead, or three quarters with clk low
    task automatic calibrate(input real channel_offset, input real rc, input int clocks,
                             input int abort_clock = 0, input logic abort_clk_low = 1'b0);
        logic [5:0] final_trim = expected_trim(channel_offset);
        logic [1:0] final_ftrim = expected_ftrim(rc);
        logic [5:0] last_trim;
        logic [1:0] last_ftrim;
        real        tuned_mhz;

        @(negedge clk);
        rst_n = 1'b0;
        offset_lsb = channel_offset;
        rc_ratio = rc;
        repeat (2) @(negedge clk);
        expect_reset_values("not at reset values before release");

        rst_n = 1'b1;
        #1;
        check_clock(0, final_trim, final_ftrim, trim, ftrim);
        last_trim = trim;
        last_ftrim = ftrim;

        for (int clock = 1; clock <= clocks; clock++) begin
            @(posedge clk);
            #1;
            check_clock(clock, final_trim, final_ftrim, last_trim, last_ftrim);
            last_trim = trim;
            last_ftrim = ftrim;

            if (clock == abort_clock) begin
                if (abort_clk_low)
                    #(3.0 * PERIOD_NS / 4.0 - 1.0);
                else
                    #(PERIOD_NS / 4.0 - 1.0);
                rst_n = 1'b0;
                #1;
                expect_reset_values($sformatf("not at reset values as rst_n falls at clock %0d", clock));
                repeat (2) @(posedge clk);
                #1;
                expect_reset_values("not at reset values two clocks into reset");
                return;
            end
        end

        if (clocks >= RELEASE_CLOCK) begin
            if (channel_offset > -32.5 && channel_offset <= 31.5) begin
                real residual = channel_offset - (real'(trim) - 32.0);
                if (!(residual > -0.5 && residual <= 0.5))
                    fail("residual", $sformatf("residual %.3f lsb at trim %0d is not within half an lsb",
                                               residual, trim));
            end
            tuned_mhz = 1.0 / (rc * capacitor_scale(ftrim));
            if (tuned_mhz < 0.90 || tuned_mhz > 1.09)
                fail("filter", $sformatf("filter tuned to %.3f MHz at ftrim %0d", tuned_mhz, ftrim));
        end
    endtask

    real rc_cases[$];
    real offset;

    // stepped from a process of its own because a fork in the initial block below made Verilator 5.046
    // write C++ that does not compile (its fork sync variable undeclared)
    logic gain_stepping = 1'b0;

    always @(negedge clk)
        if (gain_stepping)
            gain <= gain + 2'd1;

    initial begin
        repeat (2) @(negedge clk);

        // offsets by quarter LSB across the span and past both ends; the .5 points are ties
        for (int quarter = -136; quarter <= 136; quarter++) begin
            offset = quarter / 4.0;
            start_case($sformatf("offset %s%.2f lsb", offset < 0.0 ? "-" : "+", offset < 0.0 ? -offset : offset));
            calibrate(offset, 1.0, 34);
        end
        for (int sign = -1; sign <= 1; sign += 2)
            for (int magnitude = 40; magnitude <= 1000; magnitude *= 5) begin
                offset = sign * magnitude;
                start_case($sformatf("offset %s%.0f lsb", offset < 0.0 ? "-" : "+", offset < 0.0 ? -offset : offset));
                calibrate(offset, 1.0, 34);
            end

        // rc corners and a percent either side of each tuning decision
        rc_cases = '{0.74, 0.75, 1.0, 1.28, 1.32};
        for (int c = 1; c < 4; c++) begin
            rc_cases.push_back(0.99 * TUNE_THRESHOLD / capacitor_scale(2'(c)));
            rc_cases.push_back(1.01 * TUNE_THRESHOLD / capacitor_scale(2'(c)));
        end
        foreach (rc_cases[i]) begin
            start_case($sformatf("rc %.4f of nominal", rc_cases[i]));
            calibrate(-3.25, rc_cases[i], 34);
        end

        // every gain, held through calibration
        for (int g = 0; g < 4; g++) begin
            gain = 2'(g);
            start_case($sformatf("gain %0d", g));
            calibrate(7.75, 1.0, 36);
        end

        // gain stepped after done, then done held long past the counter's range
        start_case("gain changes after done");
        gain = 2'd0;
        calibrate(12.0, 0.9, 40);
        for (int g = 1; g <= 8; g++) begin
            @(negedge clk);
            gain = 2'(g);
            @(posedge clk);
            #1;
            if (gsel !== 4'b0001 << gain || done !== 1'b1 || cal !== 1'b0 || trim !== expected_trim(12.0)
                || ftrim !== expected_ftrim(0.9))
                fail("after done", $sformatf("gain %0d after done gives gsel %b done %b cal %b trim %0d ftrim %0d",
                               gain, gsel, done, cal, trim, ftrim));
        end

        start_case("done held for 200 clocks");
        gain = 2'd3;
        calibrate(-17.5, 1.2, 200);

        // gain stepping every clock must not reach gsel before the release
        start_case("gain stepping during calibration");
        gain_stepping = 1'b1;
        calibrate(5.5, 1.1, 36);
        gain_stepping = 1'b0;

        // reset in every clock of the sequence, with clk high and with clk low, then a full rerun
        for (int clock = 1; clock <= 34; clock++)
            for (int half = 0; half < 2; half++) begin
                gain = 2'(clock);
                start_case($sformatf("reset at clock %0d%s", clock, (half != 0) ? ".75" : ".25"));
                if (clock % 2 != 0) begin
                    calibrate(29.25, 0.74, 34, clock, half != 0);
                    calibrate(-29.25, 1.32, 34);
                end
                else begin
                    calibrate(-29.25, 1.32, 34, clock, half != 0);
                    calibrate(29.25, 0.74, 34);
                end
            end

        $display("ran %0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
