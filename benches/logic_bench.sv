`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 1000.0;
    localparam real TUNE_THRESHOLD = 1.11;
    localparam real LN2 = 0.6931471805599453;
    localparam int  RELEASE_CLOCK = 30;
    localparam int  DONE_CLOCK = 32;

    // chopped sequence
    localparam int  CHOPPED_RELEASE_CLOCK = 59;
    localparam int  CHOPPED_DONE_CLOCK = 61;
    localparam int  CHOPPED_DONE_LIMIT = 64;
    localparam int  RUN_CLOCK = 18;
    localparam int  STRAIGHT_CLOCK = 37;
    localparam int  SECOND_SEARCH_CLOCK = 22;
    localparam int  CHOPPED_SEARCH_CLOCK = 41;
    localparam int  COUNT_START_CLOCK = 2;
    localparam int  COUNT_CLOCKS = 4;
    localparam real COUNT_WINDOW_US = 2.0;
    localparam real CHOP_TARGET_MHZ = 12.0;

    // second DAC step in first-DAC LSB
    localparam real SECOND_LSB = 0.5;

    // the replica reaches vref/2 after one clock of charge when its rc is TUNE_THRESHOLD times nominal
    localparam real TAU_NOMINAL_NS = PERIOD_NS / (TUNE_THRESHOLD * LN2);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       chop = 1'b0;
    logic [1:0] gain = 2'd1;
    logic       tune_fast = 1'b0;
    logic       out_high = 1'b0;
    logic       cclk = 1'b0;
    logic       cal;
    logic [3:0] gsel;
    logic [5:0] trim;
    logic [1:0] ftrim;
    logic       tune_rst;
    logic       tune_chg;
    logic       tune_clk;
    logic       offset_clk;
    logic       done;
    logic       osc_en;
    logic       chop_run;
    logic [3:0] ctrim;
    logic [4:0] trim_b;
    logic       trim_b_search;
    logic       latch_lpf;

    pelreadout_cal dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // channel model
    real offset_lsb = 0.0;
    real post_offset_lsb = 0.0;
    real rc_ratio = 1.0;

    function automatic real capacitor_scale(input logic [1:0] code);
        case (code)
            2'd0: return 0.80;
            2'd1: return 0.97;
            2'd2: return 1.13;
            default: return 1.30;
        endcase
    endfunction

    // latch input in trim LSB from inside the choppers, with the half-unit cell lifting it while cal is high
    function automatic real latch_input(input real offset, input logic [5:0] code, input logic shorted);
        return offset - (real'(code) - 32.0) + (shorted ? 0.5 : 0.0);
    endfunction

    // latch input in trim LSB from after CH3, with the second DAC's half unit lifting it while it searches
    function automatic real post_input(input real offset, input logic [4:0] code, input logic searching);
        return offset - SECOND_LSB * (real'(code) - 16.0 - (searching ? 0.5 : 0.0));
    endfunction

    // oscillator: chopping frequency linear in ctrim, cclk at twice it, static while osc_en is low
    real osc_base_mhz = 7.7;
    real osc_step_mhz = 0.55;
    real osc_start_ns = 20.0;
    logic crossed = 1'b0;

    function automatic real chop_mhz(input logic [3:0] code);
        return osc_base_mhz + osc_step_mhz * real'(code);
    endfunction

    // the half period follows ctrim, so its delay is known only at run time; it is never zero
    /* verilator lint_off ZERODLY */
    initial begin
        forever begin
            wait (osc_en === 1'b1);
            #(osc_start_ns);
            while (osc_en === 1'b1) begin
                #(250.0 / chop_mhz(ctrim));
                cclk = (osc_en === 1'b1) ? ~cclk : 1'b0;
            end
            cclk = 1'b0;
        end
    end
    /* verilator lint_on ZERODLY */

    always @(posedge cclk or negedge chop_run)
        if (!chop_run)
            crossed <= 1'b0;
        else
            crossed <= ~crossed;

    // the preamp's part is a square wave while the choppers run, and the low-pass passes only its mean of zero;
    // an input of exactly zero reads low, so a tie settles on the lower code
    always @(posedge offset_clk) begin
        if (chop_run && latch_lpf)
            out_high <= post_input(post_offset_lsb, trim_b, trim_b_search) > 0.0;
        else if (chop_run)
            out_high <= post_input(post_offset_lsb, trim_b, trim_b_search)
                        + (crossed ? -1.0 : 1.0) * latch_input(offset_lsb, trim, cal) > 0.0;
        else
            out_high <= post_input(post_offset_lsb, trim_b, trim_b_search) + latch_input(offset_lsb, trim, cal) > 0.0;
    end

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

    function automatic logic [4:0] expected_trim_b(input real post_offset);
        int high_codes = 0;
        for (int c = 0; c < 32; c++)
            if (post_input(post_offset, 5'(c), 1'b1) > 0.0)
                high_codes++;
        return (high_codes > 0) ? 5'(high_codes - 1) : 5'd0;
    endfunction

    // the first DAC's chopped search nulls the preamp's offset together with the second DAC's remainder
    function automatic logic [5:0] expected_chopped_trim(input real offset, input real post_offset);
        logic [4:0] code_b = expected_trim_b(post_offset);
        int high_codes = 0;
        for (int c = 0; c < 64; c++)
            if (post_input(post_offset, code_b, 1'b0) + latch_input(offset, 6'(c), 1'b1) > 0.0)
                high_codes++;
        return (high_codes > 0) ? 6'(high_codes - 1) : 6'd0;
    endfunction

    // cclk edges in the count window at a code, before the counter's quantisation
    function automatic real counted_edges(input logic [3:0] code);
        return 2.0 * chop_mhz(code) * COUNT_WINDOW_US;
    endfunction

    // the count is the edges in the window rounded either way, so one code near the target may read
    // either side of it; the margin covers the picosecond rounding of the model's half periods
    function automatic logic [3:0] expected_ctrim(input bit highest);
        real target = 2.0 * CHOP_TARGET_MHZ * COUNT_WINDOW_US;
        logic [3:0] code = 4'd0;
        for (int c = 0; c < 16; c++)
            if (highest ? counted_edges(4'(c)) < target + 0.01 : counted_edges(4'(c)) < target - 1.01)
                code = 4'(c);
        return code;
    endfunction

    function automatic logic expected_tune_rst(input int clock);
        return clock == 2 || clock == 5;
    endfunction

    function automatic logic search_decides(input int clock, input int start, input int bits);
        return clock >= start && clock < start + 3 * bits && (clock - start) % 3 == 2;
    endfunction

    function automatic logic expected_offset_clk(input int clock, input logic chopped);
        if (chopped)
            return search_decides(clock, SECOND_SEARCH_CLOCK, 5) || search_decides(clock, CHOPPED_SEARCH_CLOCK, 6);
        return search_decides(clock, 12, 6);
    endfunction

    // a code moves only on the clock after a decision
    function automatic logic decision_follows(input int clock, input int start, input int bits);
        return clock > start && clock <= start + 3 * bits && (clock - start) % 3 == 0;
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
        if (osc_en !== 1'b0 || chop_run !== 1'b0 || ctrim !== 4'b1000 || trim_b !== 5'b10000
            || trim_b_search !== 1'b0 || latch_lpf !== 1'b0 || dut.chopped !== 1'b0 || dut.gate !== 1'b0
            || dut.edges_read !== 8'd0 || dut.gate_sync !== 3'd0 || dut.edges !== 8'd0)
            fail("chopped reset values",
                 $sformatf("%s: osc_en %b chop_run %b ctrim %b trim_b %b search %b lpf %b mode %b gate %b read %0d sync %b edges %0d",
                           moment, osc_en, chop_run, ctrim, trim_b, trim_b_search, latch_lpf, dut.chopped,
                           dut.gate, dut.edges_read, dut.gate_sync, dut.edges));
    endtask

    // mode and expected codes of the calibration under way
    logic       mode = 1'b0;
    logic [5:0] final_trim;
    logic [1:0] final_ftrim;
    logic [4:0] final_trim_b;
    logic [3:0] lowest_ctrim;
    logic [3:0] highest_ctrim;
    logic [5:0] last_trim;
    logic [1:0] last_ftrim;
    logic [4:0] last_trim_b;
    logic [3:0] last_ctrim;

    // one clock of the calibration sequence, checked against its schedule
    task automatic check_clock(input int clock);
        int release_clock = mode ? CHOPPED_RELEASE_CLOCK : RELEASE_CLOCK;
        int done_clock = mode ? CHOPPED_DONE_CLOCK : DONE_CLOCK;
        int search_clock = mode ? CHOPPED_SEARCH_CLOCK : 12;
        logic [3:0] wanted_gsel = (clock < release_clock) ? 4'b1000 : 4'b0001 << gain;
        logic second_search = mode && clock >= RUN_CLOCK && clock < STRAIGHT_CLOCK;

        expect_bits("cal", 1, 6'(cal), 6'(clock < release_clock), clock);
        expect_bits("done", 1, 6'(done), 6'(clock >= done_clock), clock);
        expect_bits("gsel", 4, 6'(gsel), 6'(wanted_gsel), clock);
        expect_bits("tune_chg", 1, 6'(tune_chg), 6'(clock == 3 || clock == 6), clock);
        expect_bits("tune_clk", 1, 6'(tune_clk), 6'(clock == 4 || clock == 7), clock);
        expect_bits("offset_clk", 1, 6'(offset_clk), 6'(expected_offset_clk(clock, mode)), clock);
        if (clock >= 2 && clock <= 7)
            expect_bits("tune_rst", 1, 6'(tune_rst), 6'(expected_tune_rst(clock)), clock);

        expect_bits("osc_en", 1, 6'(osc_en), 6'(mode && clock >= 1), clock);
        expect_bits("chop_run", 1, 6'(chop_run), 6'(second_search || (mode && clock >= release_clock)), clock);
        expect_bits("trim_b_search", 1, 6'(trim_b_search), 6'(second_search), clock);
        expect_bits("latch_lpf", 1, 6'(latch_lpf), 6'(second_search), clock);

        if (clock <= 1) begin
            expect_bits("trim", 6, trim, 6'b100000, clock);
            expect_bits("ftrim", 2, 6'(ftrim), 6'b10, clock);
        end
        if (clock >= 8)
            expect_bits("ftrim", 2, 6'(ftrim), 6'(final_ftrim), clock);
        if (clock >= release_clock)
            expect_bits("trim", 6, trim, final_trim, clock);

        if (!mode || clock < COUNT_START_CLOCK + COUNT_CLOCKS)
            expect_bits("ctrim", 4, 6'(ctrim), 6'b1000, clock);
        else if (clock >= RUN_CLOCK && (ctrim < lowest_ctrim || ctrim > highest_ctrim))
            fail("ctrim", $sformatf("ctrim is %0d at clock %0d, expected %0d to %0d", ctrim, clock,
                                    lowest_ctrim, highest_ctrim));
        if (!mode || clock <= SECOND_SEARCH_CLOCK + 2)
            expect_bits("trim_b", 5, 6'(trim_b), 6'b10000, clock);
        else if (clock >= STRAIGHT_CLOCK)
            expect_bits("trim_b", 5, 6'(trim_b), 6'(final_trim_b), clock);

        // ftrim moves only after a tuning decision, trim, trim_b and ctrim only after their own decisions
        if (ftrim !== last_ftrim && clock != 5 && clock != 8)
            fail("ftrim timing", $sformatf("ftrim changed at clock %0d", clock));
        if (trim !== last_trim && !decision_follows(clock, search_clock, 6))
            fail("trim timing", $sformatf("trim changed at clock %0d", clock));
        if (trim_b !== last_trim_b && !(mode && decision_follows(clock, SECOND_SEARCH_CLOCK, 5)))
            fail("trim_b timing", $sformatf("trim_b changed at clock %0d", clock));
        if (ctrim !== last_ctrim
            && !(mode && clock > COUNT_START_CLOCK && clock <= RUN_CLOCK && (clock - COUNT_START_CLOCK) % COUNT_CLOCKS == 0))
            fail("ctrim timing", $sformatf("ctrim changed at clock %0d", clock));

        last_trim = trim;
        last_ftrim = ftrim;
        last_trim_b = trim_b;
        last_ctrim = ctrim;
    endtask

    // a change of chop while rst_n is held, and chop toggled on every clock after the release
    bit flip_chop_in_reset = 1'b0;
    bit toggle_chop_after_release = 1'b0;

    // checks after the release in the chopped mode
    task automatic check_chopped_results();
        real chopped_offset = post_input(post_offset_lsb, trim_b, 1'b0);
        real straight_offset = latch_input(offset_lsb, trim, 1'b0) + chopped_offset;
        real tuned_chop = chop_mhz(ctrim);

        if (post_offset_lsb > -16.5 * SECOND_LSB && post_offset_lsb <= 15.5 * SECOND_LSB
            && !(chopped_offset > -0.5 * SECOND_LSB && chopped_offset <= 0.5 * SECOND_LSB))
            fail("chopped residual", $sformatf("offset after CH3 %.3f lsb at trim_b %0d is not within half its lsb",
                                               chopped_offset, trim_b));
        if (offset_lsb + post_input(post_offset_lsb, trim_b, 1'b0) > -32.5
            && offset_lsb + post_input(post_offset_lsb, trim_b, 1'b0) <= 31.5
            && !(straight_offset > -0.5 && straight_offset <= 0.5))
            fail("straight residual", $sformatf("straight offset %.3f lsb at trim %0d trim_b %0d is not within half an lsb",
                                                straight_offset, trim, trim_b));

        // the band can be reached when the oscillator's range covers it
        if (chop_mhz(4'd0) <= 13.0 && chop_mhz(4'd15) >= 11.0 && (tuned_chop < 11.0 || tuned_chop > 13.0))
            fail("chopping clock", $sformatf("chopping clock tuned to %.3f MHz at ctrim %0d", tuned_chop, ctrim));
    endtask

    // channel set while rst_n is low, released between clock edges and checked for a number of clocks;
    // a positive abort_clock asserts rst_n a quarter period after that edge instead, or three quarters with clk low
    task automatic calibrate(input real channel_offset, input real rc, input int clocks,
                             input int abort_clock = 0, input logic abort_clk_low = 1'b0);
        real tuned_mhz;

        @(negedge clk);
        rst_n = 1'b0;
        chop = flip_chop_in_reset ? ~mode : mode;
        offset_lsb = channel_offset;
        rc_ratio = rc;
        @(negedge clk);
        if (flip_chop_in_reset)
            chop = mode;
        @(negedge clk);
        expect_reset_values("not at reset values before release");

        final_ftrim = expected_ftrim(rc);
        final_trim_b = mode ? expected_trim_b(post_offset_lsb) : 5'b10000;
        final_trim = mode ? expected_chopped_trim(channel_offset, post_offset_lsb)
                          : expected_trim(channel_offset + post_offset_lsb);
        lowest_ctrim = expected_ctrim(1'b0);
        highest_ctrim = expected_ctrim(1'b1);

        rst_n = 1'b1;
        #1;
        last_trim = trim;
        last_ftrim = ftrim;
        last_trim_b = trim_b;
        last_ctrim = ctrim;
        check_clock(0);

        for (int clock = 1; clock <= clocks; clock++) begin
            @(posedge clk);
            #1;
            check_clock(clock);
            if (toggle_chop_after_release)
                chop = ~chop;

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

        if (mode && clocks >= CHOPPED_RELEASE_CLOCK)
            check_chopped_results();

        if (!mode && clocks >= RELEASE_CLOCK && channel_offset > -32.5 && channel_offset <= 31.5) begin
            real residual = channel_offset + post_offset_lsb - (real'(trim) - 32.0);
            if (!(residual > -0.5 && residual <= 0.5))
                fail("residual", $sformatf("residual %.3f lsb at trim %0d is not within half an lsb",
                                           residual, trim));
        end
        if (clocks >= (mode ? CHOPPED_RELEASE_CLOCK : RELEASE_CLOCK)) begin
            tuned_mhz = 1.0 / (rc * capacitor_scale(ftrim));
            if (tuned_mhz < 0.90 || tuned_mhz > 1.09)
                fail("filter", $sformatf("filter tuned to %.3f MHz at ftrim %0d", tuned_mhz, ftrim));
        end
    endtask

    // fixed-seed start delays of the oscillator, so that cclk meets clk at a new phase in each run
    int unsigned phase_seed = 32'd12345;

    function automatic real next_start_ns();
        phase_seed = phase_seed * 32'd1664525 + 32'd1013904223;
        return 5.0 + 40.0 * real'(phase_seed >> 8) / 16777216.0;
    endfunction

    // Every calibration is listed first and run from one call site, because Verilator copies the
    // calibrate task into each call and each unrolled loop, which made the bench's C++ ten times larger.
    typedef struct {
        string name;
        logic  chopped;
        real   offset;
        real   post_offset;
        real   rc;
        int    clocks;
        int    abort_clock;
        logic  abort_clk_low;
        logic [1:0] gain;
        real   osc_base_mhz;
        real   osc_step_mhz;
        bit    gain_stepping;
        bit    flip_chop;
        bit    toggle_chop;
    } calibration;

    calibration plan[$];

    // settings taken by the calibrations listed after them
    logic [1:0] plan_gain = 2'd1;
    real        plan_base_mhz = 7.7;
    real        plan_step_mhz = 0.55;
    bit         plan_gain_stepping = 1'b0;
    bit         plan_flip_chop = 1'b0;
    bit         plan_toggle_chop = 1'b0;

    // an empty name continues the case before
    function automatic void add(input string name, input logic chopped, input real offset, input real post_offset,
                                input real rc, input int clocks, input int abort_clock = 0,
                                input logic abort_clk_low = 1'b0);
        calibration entry;
        entry.name = name;
        entry.chopped = chopped;
        entry.offset = offset;
        entry.post_offset = chopped ? post_offset : 0.0;
        entry.rc = rc;
        entry.clocks = clocks;
        entry.abort_clock = abort_clock;
        entry.abort_clk_low = abort_clk_low;
        entry.gain = plan_gain;
        entry.osc_base_mhz = plan_base_mhz;
        entry.osc_step_mhz = plan_step_mhz;
        entry.gain_stepping = plan_gain_stepping;
        entry.flip_chop = plan_flip_chop;
        entry.toggle_chop = plan_toggle_chop;
        plan.push_back(entry);
    endfunction

    function automatic void set_oscillator(input real base_mhz, input real step_mhz);
        plan_base_mhz = base_mhz;
        plan_step_mhz = step_mhz;
    endfunction

    // a format string passed in a variable is printed as it stands by Verilator, so the digits are chosen here
    function automatic string signed_lsb(input real value, input int digits);
        real magnitude = (value < 0.0) ? -value : value;
        string sign = (value < 0.0) ? "-" : "+";
        case (digits)
            0: return $sformatf("%s%.0f", sign, magnitude);
            2: return $sformatf("%s%.2f", sign, magnitude);
            default: return $sformatf("%s%.3f", sign, magnitude);
        endcase
    endfunction

    real rc_cases[$];
    real steps[$];
    real offset;

    // stepped from a process of its own because a fork in the initial block below made Verilator 5.046
    // write C++ that does not compile (its fork sync variable undeclared)
    logic gain_stepping = 1'b0;

    always @(negedge clk)
        if (gain_stepping)
            gain <= gain + 2'd1;

    // plain mode
    function automatic void plan_plain();
        // offsets by quarter LSB across the span and past both ends; the .5 points are ties
        for (int quarter = -136; quarter <= 136; quarter++) begin
            offset = quarter / 4.0;
            add({"offset ", signed_lsb(offset, 2), " lsb"}, 1'b0, offset, 0.0, 1.0, 34);
        end
        for (int sign = -1; sign <= 1; sign += 2)
            for (int magnitude = 40; magnitude <= 1000; magnitude *= 5) begin
                offset = sign * magnitude;
                add({"offset ", signed_lsb(offset, 0), " lsb"}, 1'b0, offset, 0.0, 1.0, 34);
            end

        // rc corners and a percent either side of each tuning decision
        rc_cases = '{0.74, 0.75, 1.0, 1.28, 1.32};
        for (int c = 1; c < 4; c++) begin
            rc_cases.push_back(0.99 * TUNE_THRESHOLD / capacitor_scale(2'(c)));
            rc_cases.push_back(1.01 * TUNE_THRESHOLD / capacitor_scale(2'(c)));
        end
        foreach (rc_cases[i])
            add($sformatf("rc %.4f of nominal", rc_cases[i]), 1'b0, -3.25, 0.0, rc_cases[i], 34);

        // every gain, held through calibration
        for (int g = 0; g < 4; g++) begin
            plan_gain = 2'(g);
            add($sformatf("gain %0d", g), 1'b0, 7.75, 0.0, 1.0, 36);
        end

        plan_gain = 2'd3;
        add("done held for 200 clocks", 1'b0, -17.5, 0.0, 1.2, 200);

        // gain stepping every clock must not reach gsel before the release
        plan_gain_stepping = 1'b1;
        add("gain stepping during calibration", 1'b0, 5.5, 0.0, 1.1, 36);
        plan_gain_stepping = 1'b0;

        // reset in every clock of the sequence, with clk high and with clk low, then a full rerun
        for (int clock = 1; clock <= 34; clock++)
            for (int half = 0; half < 2; half++) begin
                plan_gain = 2'(clock);
                add($sformatf("reset at clock %0d%s", clock, (half != 0) ? ".75" : ".25"), 1'b0,
                    (clock % 2 != 0) ? 29.25 : -29.25, 0.0, (clock % 2 != 0) ? 0.74 : 1.32, 34, clock, half != 0);
                add("", 1'b0, (clock % 2 != 0) ? -29.25 : 29.25, 0.0, (clock % 2 != 0) ? 1.32 : 0.74, 34);
            end
    endfunction

    // chopped mode
    function automatic void plan_chopped();
        plan_gain = 2'd1;
        set_oscillator(7.7, 0.55);

        // second DAC: offsets after CH3 by quarter of its LSB across its span and past both ends,
        // under a preamp offset whose ripple would upset the search without the low-pass
        for (int quarter = -72; quarter <= 68; quarter++) begin
            offset = quarter * SECOND_LSB / 4.0;
            add({"chopped, offset after ch3 ", signed_lsb(offset, 3), " lsb"}, 1'b1,
                (quarter % 2 != 0) ? 11.3 : -9.7, offset, 1.0, 63);
        end
        for (int sign = -1; sign <= 1; sign += 2) begin
            offset = sign * 40.0;
            add({"chopped, offset after ch3 ", signed_lsb(offset, 0), " lsb"}, 1'b1, 2.6, offset, 1.0, 63);
        end

        // first DAC: preamp offsets by quarter LSB across its span and past both ends, with and without
        // a remainder from the second DAC
        for (int quarter = -136; quarter <= 136; quarter++) begin
            offset = quarter / 4.0;
            add({"chopped, offset ", signed_lsb(offset, 2), " lsb"}, 1'b1, offset,
                (quarter % 3 == 0) ? 0.0 : 1.3 - 0.1 * real'(quarter % 5), 1.0, 63);
        end
        for (int sign = -1; sign <= 1; sign += 2)
            for (int magnitude = 40; magnitude <= 1000; magnitude *= 5) begin
                offset = sign * magnitude;
                add({"chopped, offset ", signed_lsb(offset, 0), " lsb"}, 1'b1, offset, -2.2, 1.0, 63);
            end

        // both searches at their span ends together
        for (int first = -1; first <= 1; first += 2)
            for (int second = -1; second <= 1; second += 2)
                add($sformatf("chopped, both spans' ends %0d %0d", first, second), 1'b1, first * 33.0, second * 8.5,
                    1.0, 63);

        // oscillator: each end of its range just reaching the band, each code a percent either side of
        // the target, codes near the count's threshold, and ranges that miss the band
        steps = '{0.4, 0.55, 0.7};
        foreach (steps[i]) begin
            set_oscillator(11.05 - 15.0 * steps[i], steps[i]);
            add($sformatf("chopped, oscillator step %.2f MHz, code 15 at 11.05 MHz", steps[i]), 1'b1,
                4.25, -1.125, 1.0, 63);

            set_oscillator(12.95, steps[i]);
            add($sformatf("chopped, oscillator step %.2f MHz, code 0 at 12.95 MHz", steps[i]), 1'b1,
                -4.25, 1.125, 1.0, 63);

            for (int c = 0; c < 16; c++)
                for (int side = -1; side <= 1; side += 2) begin
                    set_oscillator(CHOP_TARGET_MHZ * (1.0 + 0.01 * side) - c * steps[i], steps[i]);
                    add($sformatf("chopped, oscillator step %.2f MHz, code %0d at %.2f MHz", steps[i], c,
                                  CHOP_TARGET_MHZ * (1.0 + 0.01 * side)), 1'b1, -0.75, 0.375, 1.0, 63);
                end

            for (int c = 1; c < 16; c += 7) begin
                set_oscillator(CHOP_TARGET_MHZ - 0.1 - c * steps[i], steps[i]);
                add($sformatf("chopped, oscillator step %.2f MHz, code %0d at %.2f MHz", steps[i], c,
                              CHOP_TARGET_MHZ - 0.1), 1'b1, 0.5, 0.0, 1.0, 63);
            end

            set_oscillator(10.8 - 15.0 * steps[i], steps[i]);
            add($sformatf("chopped, oscillator step %.2f MHz, code 15 at 10.8 MHz", steps[i]), 1'b1,
                1.0, 0.0, 1.0, 63);

            set_oscillator(13.5, steps[i]);
            add($sformatf("chopped, oscillator step %.2f MHz, code 0 at 13.5 MHz", steps[i]), 1'b1,
                1.0, 0.0, 1.0, 63);
        end

        // rc corners with the oscillator at the slow end
        set_oscillator(11.05 - 15.0 * 0.7, 0.7);
        foreach (rc_cases[i])
            add($sformatf("chopped, rc %.4f of nominal", rc_cases[i]), 1'b1, -3.25, 2.875, rc_cases[i], 63);
        set_oscillator(7.7, 0.55);

        // every gain, and gain stepping, held back until the release
        for (int g = 0; g < 4; g++) begin
            plan_gain = 2'(g);
            add($sformatf("chopped, gain %0d", g), 1'b1, 7.75, -0.625, 1.0, 66);
        end
        plan_gain_stepping = 1'b1;
        add("chopped, gain stepping during calibration", 1'b1, 5.5, 3.0, 1.1, 66);
        plan_gain_stepping = 1'b0;

        plan_gain = 2'd2;
        add("chopped, done held for 200 clocks", 1'b1, -17.5, -4.0, 1.2, 200);

        // the mode follows chop while rst_n is held and ignores it after the release
        for (int chopped = 0; chopped < 2; chopped++) begin
            plan_flip_chop = 1'b1;
            add($sformatf("chop changed during reset, to %0d", chopped), chopped != 0, 6.25, 1.5, 1.0,
                (chopped != 0) ? 66 : 36);
            plan_flip_chop = 1'b0;
            plan_toggle_chop = 1'b1;
            add($sformatf("chop toggled after the release, mode %0d", chopped), chopped != 0, -6.25, -1.5, 1.0,
                (chopped != 0) ? 66 : 36);
            plan_toggle_chop = 1'b0;
        end

        // reset in every clock of the chopped sequence, then a full rerun in one mode or the other
        set_oscillator(8.0, 0.45);
        for (int clock = 1; clock <= 64; clock++)
            for (int half = 0; half < 2; half++) begin
                plan_gain = 2'(clock);
                add($sformatf("chopped, reset at clock %0d%s", clock, (half != 0) ? ".75" : ".25"), 1'b1,
                    (clock % 2 != 0) ? 29.25 : -29.25, (clock % 2 != 0) ? 7.125 : -7.125,
                    (clock % 2 != 0) ? 0.74 : 1.32, 63, clock, half != 0);
                add("", half == 0, (clock % 2 != 0) ? -29.25 : 29.25, (clock % 2 != 0) ? -7.125 : 7.125,
                    (clock % 2 != 0) ? 1.32 : 0.74, (half == 0) ? 63 : 34);
            end

        // a plain run aborted in its own sequence and followed by a chopped one
        for (int clock = 1; clock <= 34; clock += 3) begin
            add($sformatf("plain reset at clock %0d, then chopped", clock), 1'b0, -12.5, 0.0, 1.0, 34, clock,
                clock % 2 != 0);
            add("", 1'b1, 12.5, -3.375, 1.0, 63);
        end
    endfunction

    initial begin
        repeat (2) @(negedge clk);

        plan_plain();
        plan_chopped();
        foreach (plan[i]) begin
            if (plan[i].name != "")
                start_case(plan[i].name);
            mode = plan[i].chopped;
            gain = plan[i].gain;
            post_offset_lsb = plan[i].post_offset;
            osc_base_mhz = plan[i].osc_base_mhz;
            osc_step_mhz = plan[i].osc_step_mhz;
            osc_start_ns = next_start_ns();
            gain_stepping = plan[i].gain_stepping;
            flip_chop_in_reset = plan[i].flip_chop;
            toggle_chop_after_release = plan[i].toggle_chop;
            calibrate(plan[i].offset, plan[i].rc, plan[i].clocks, plan[i].abort_clock, plan[i].abort_clk_low);
        end
        gain_stepping = 1'b0;
        flip_chop_in_reset = 1'b0;
        toggle_chop_after_release = 1'b0;

        // gain stepped after done
        start_case("gain changes after done");
        mode = 1'b0;
        post_offset_lsb = 0.0;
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

        if (CHOPPED_DONE_CLOCK > CHOPPED_DONE_LIMIT) begin
            start_case("chopped done limit");
            fail("done limit", $sformatf("done at clock %0d, past %0d", CHOPPED_DONE_CLOCK, CHOPPED_DONE_LIMIT));
        end

        $display("ran %0d cases", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
