// ============================================================================
// logic_tb.sv    self-checking bench of the trim search, four slices
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam int  CHANNELS = 4;
    localparam real PERIOD   = 250.0;
    localparam int  MAX_CAL  = 128;

    // ------------------------------------------------------------------------
    // Device and model
    // ------------------------------------------------------------------------

    logic                   clk = 1'b0;
    logic                   rst_n = 1'b0;
    logic [10:0]            code = '0;
    logic [1:0]             addr = '0;
    logic                   we = 1'b0;
    logic                   refresh = 1'b0;
    logic                   test = 1'b0;
    logic                   test_cmp = 1'b0;
    logic [3:0]             trim_force = '0;
    logic                   comp;
    logic [CHANNELS*11-1:0] dac;
    logic [CHANNELS-1:0]    flt, term, rst_x, rst_y, sel, trim_half;
    logic [CHANNELS*4-1:0]  trim;
    logic                   track, strobe, atest_en, done, cal_fail, comp_out;

    always #(PERIOD / 2) clk = !clk;

    padtrim_logic #(.CHANNELS(CHANNELS)) dut (.*);

    channel_model #(.CHANNELS(CHANNELS)) model (
        .dac, .flt, .term, .trim, .trim_half, .rst_x, .sel, .track, .strobe, .comp
    );

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int failures = 0;
    int cycle    = 0;
    int start_cycle [CHANNELS];
    int done_cycle  [CHANNELS];
    int rst_y_pulses[CHANNELS];

    always @(posedge clk) cycle <= cycle + 1;

    for (genvar c = 0; c < CHANNELS; c++) begin : watch
        always @(posedge sel[c])
            if (start_cycle[c] < 0 && !test) start_cycle[c] = cycle;
        always @(posedge dut.done_flag[c])
            done_cycle[c] = cycle;
        always @(posedge rst_y[c])
            rst_y_pulses[c]++;

        // The half-step plate moves only while X is held, and joins Y for
        // the comparisons of polarity P alone (plates in state B)
        always @(trim_half[c]) begin
            #1;
            check(rst_x[c] === 1'b1, $sformatf("channel %0d: half-step plate moved with X released", c));
        end
        always @(posedge strobe)
            if (flt[c] === 1'b1)
                check(trim_half[c] === dac[c*11 + 5],
                      $sformatf("channel %0d: half-step plate %b in a comparison with bit 5 at %b",
                                c, trim_half[c], dac[c*11 + 5]));
    end

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    function automatic int trim_of(int c);
        return int'(trim[c*4 +: 4]);
    endfunction

    function automatic int dac_of(int c);
        return int'(dac[c*11 +: 11]);
    endfunction

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------

    // Returns the final trim code, or -1 for a failed self-test at code 0.
    // Polarity P compares with the half-step plate on Y, half a code up.
    function automatic int expected_code(real balance, real offset_mv);
        int  votes = 0;
        bit  vote_p, vote_n;
        real error_mv;
        if (model.dead != 0) return -1;
        for (int k = 0; k < 16; k++) begin
            error_mv = (real'(k) - balance) * model.step_mv;
            vote_p   = !((2.0 * (error_mv + 0.5 * model.step_mv) + offset_mv) > 0.0);
            vote_n   =  ((-2.0 * error_mv + offset_mv) > 0.0);
            if (k == 0 && !(vote_p && vote_n)) return -1;
            votes += int'(vote_p) + int'(vote_n);
            if (!vote_p && !vote_n) break;
        end
        return (votes / 2 > 15) ? 15 : votes / 2;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic reset_device(input bit test_level);
        rst_n      = 1'b0;
        test       = test_level;
        test_cmp   = 1'b0;
        we         = 1'b0;
        refresh    = 1'b0;
        for (int c = 0; c < CHANNELS; c++) begin
            start_cycle[c]  = -1;
            done_cycle[c]   = -1;
            rst_y_pulses[c] = 0;
        end
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        cycle = 0;
    endtask

    task automatic write_code(input int c, input int value);
        @(negedge clk);
        addr = 2'(c);
        code = 11'(value);
        we   = 1'b1;
        @(negedge clk);
        we   = 1'b0;
    endtask

    task automatic wait_done(input int limit, input string what);
        int waited = 0;
        while (!done && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        check(done === 1'b1, {what, ": DONE within the cycle limit"});
        repeat (2) @(posedge clk);
    endtask

    task automatic set_balances(input real b0, input real b1, input real b2, input real b3);
        model.balance[0] = b0;
        model.balance[1] = b1;
        model.balance[2] = b2;
        model.balance[3] = b3;
    endtask

    task automatic check_calibration(input string what, input real offset_mv);
        int  expected;
        bit  any_fail = 1'b0;
        for (int c = 0; c < CHANNELS; c++) begin
            expected = expected_code(model.balance[c], offset_mv);
            if (expected < 0 || expected == 0 || expected == 15) any_fail = 1'b1;
            check(trim_of(c) == (expected < 0 ? 0 : expected),
                  $sformatf("%s: channel %0d trim %0d, expected %0d", what, c, trim_of(c), expected));
            check(done_cycle[c] >= 0 && start_cycle[c] >= 0
                  && done_cycle[c] - start_cycle[c] <= MAX_CAL,
                  $sformatf("%s: channel %0d took %0d cycles from its start", what, c,
                            done_cycle[c] - start_cycle[c]));
        end
        check(done_cycle[0] <= MAX_CAL,
              $sformatf("%s: channel 0 done %0d cycles after reset release", what, done_cycle[0]));
        check(cal_fail === any_fail, $sformatf("%s: CAL_FAIL is %b", what, cal_fail));
    endtask

    task automatic run_calibration(input string what, input real offset_mv, input int dead);
        model.offset_mv = offset_mv;
        model.dead      = dead;
        reset_device(1'b0);
        wait_done(4 * 160, what);
        check_calibration(what, offset_mv);
        for (int c = 0; c < CHANNELS; c++)
            $display("%s: channel %0d trim %0d, %0d cycles from its start", what, c, trim_of(c),
                     done_cycle[c] - start_cycle[c]);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int stored [CHANNELS];
        int seen_before;
        int decisions;

        // Balance at several codes, offset of both signs
        set_balances(7.3, 4.6, 10.2, 8.5);
        run_calibration("offset +1.0 mV", 1.0, 0);
        run_calibration("offset -1.4 mV", -1.4, 0);
        set_balances(12.7, 2.4, 6.1, 9.9);
        run_calibration("offset 0", 0.0, 0);

        // Residual centred by the half-step plate in polarity P: the final
        // code is the nearest to the balance, and crossings parted by the
        // offset still round rather than take the ceiling
        set_balances(7.3, 7.7, 7.3, 7.7);
        run_calibration("centring, no offset", 0.0, 0);
        check(trim_of(0) == 7 && trim_of(1) == 8 && trim_of(2) == 7 && trim_of(3) == 8,
              "centring: balance 7.3 ends at 7 and 7.7 at 8");
        set_balances(7.9, 7.9, 7.9, 7.9);
        run_calibration("centring, crossings 7.45 and 8.35", 1.8, 0);
        check(trim_of(0) == 8 && trim_of(3) == 8, "centring: balance 7.9, P crossing low, ends at 8");
        run_calibration("centring, crossings 8.35 and 7.45", -1.8, 0);
        check(trim_of(0) == 8 && trim_of(3) == 8, "centring: balance 7.9, P crossing high, ends at 8");

        // Dead comparator, both levels
        run_calibration("comparator stuck low", 0.0, 1);
        run_calibration("comparator stuck high", 0.0, 2);

        // Saturation and both ends. Polarity P meets code 0 half a code up,
        // so the lowest balance that passes the self-test and ends at code 1
        // lies above 0.5.
        set_balances(17.2, 7.5, -0.5, 0.8);
        run_calibration("ends", 0.3, 0);
        check(trim_of(0) == 15 && trim_of(2) == 0 && trim_of(3) == 1,
              "ends: saturated at 15, failed at 0, lowest good code 1");

        // A write during calibration is applied after it
        set_balances(7.3, 4.6, 10.2, 8.5);
        model.offset_mv = 0.4;
        model.dead      = 0;
        reset_device(1'b0);
        repeat (20) @(posedge clk);
        write_code(3, 1234);
        write_code(0, 2000);
        check(dac_of(3) != 1234, "write during calibration: not applied while waiting");
        wait_done(4 * 160, "write during calibration");
        check(dac_of(3) == 1234 && dac_of(0) == 2000 && dac_of(1) == 0,
              $sformatf("write during calibration: codes %0d %0d %0d after it",
                        dac_of(0), dac_of(1), dac_of(3)));
        check_calibration("write during calibration", 0.4);

        // Refresh restores the top plates and reloads the code
        seen_before = rst_y_pulses[1];
        write_code(1, 777);
        @(negedge clk);
        addr    = 2'd1;
        refresh = 1'b1;
        @(negedge clk);
        refresh = 1'b0;
        check(dac_of(1) == 0, "refresh: plates at VREFN during the reset");
        repeat (8) @(posedge clk);
        check(rst_y_pulses[1] == seen_before + 1 && dac_of(1) == 777 && rst_x[1] == 1'b0,
              $sformatf("refresh: %0d resets, code %0d", rst_y_pulses[1] - seen_before, dac_of(1)));

        // Test mode: forced trim, codes still work, comparisons on command
        for (int c = 0; c < CHANNELS; c++) stored[c] = trim_of(c);
        write_code(2, 1500);
        @(negedge clk);
        addr       = 2'd2;
        trim_force = 4'd9;
        test       = 1'b1;
        seen_before = rst_y_pulses[2];
        repeat (8) @(posedge clk);
        check(trim_of(2) == 9 && trim_of(1) == stored[1], "test: forced trim on the addressed channel only");
        check(rst_y_pulses[2] == seen_before + (stored[2] != 9), "test: reset after the trim change");
        check(dac_of(2) == 1500 && atest_en && sel[2] && !sel[1], "test: code held and BUS routed");
        write_code(2, 700);
        repeat (2) @(posedge clk);
        check(dac_of(2) == 700, "test: a code write still applies");

        test_cmp  = 1'b1;
        decisions = 0;
        repeat (4) @(posedge clk);
        check(flt[2] && sel[2], "test comparisons: channel in the comparison state");
        for (int n = 0; n < 8; n++) begin
            @(posedge strobe);
            repeat (2) @(posedge clk);
            if (comp_out === ((2.0 * ((n % 2) ? -(9.0 - model.balance[2]) : 9.5 - model.balance[2])
                               * model.step_mv + model.offset_mv) > 0.0))
                decisions++;
        end
        check(decisions == 8, $sformatf("test comparisons: %0d of 8 decisions as expected", decisions));
        test_cmp = 1'b0;
        repeat (8) @(posedge clk);
        check(dac_of(2) == 700 && !flt[2] && rst_x[2] == 1'b0, "test comparisons: channel back to its code");
        seen_before = rst_y_pulses[2];
        test = 1'b0;
        repeat (8) @(posedge clk);
        check(rst_y_pulses[2] == seen_before + 1 && trim_of(2) == stored[2] && dac_of(2) == 700,
              "leaving test: stored trim, reset, code reloaded");
        for (int c = 0; c < CHANNELS; c++)
            check(trim_of(c) == stored[c], $sformatf("test: stored trim of channel %0d kept", c));
        check(done && !cal_fail, "test: DONE kept");

        // Reset released with TEST high: nothing calibrates until it falls
        set_balances(6.6, 8.2, 7.7, 5.3);
        model.offset_mv = -0.5;
        trim_force      = 4'd9;
        addr            = 2'd0;
        reset_device(1'b1);
        repeat (2) @(posedge clk);
        write_code(0, 1900);
        repeat (200) @(posedge clk);
        check(!done && !cal_fail && trim_of(0) == 9 && dac_of(0) == 1900,
              "test at reset: no search, forced trim and code on channel 0");
        @(negedge clk);
        test = 1'b0;
        for (int c = 0; c < CHANNELS; c++) start_cycle[c] = -1;
        cycle = 0;
        wait_done(4 * 160, "test at reset");
        check_calibration("test at reset", -0.5);
        check(dac_of(0) == 1900, "test at reset: code kept through calibration");

        // Test mode raised during a calibration restarts it afterwards
        reset_device(1'b0);
        repeat (40) @(posedge clk);
        @(negedge clk);
        test = 1'b1;
        repeat (20) @(posedge clk);
        check(!done, "test during calibration: stopped");
        @(negedge clk);
        test = 1'b0;
        for (int c = 0; c < CHANNELS; c++) start_cycle[c] = -1;
        cycle = 0;
        wait_done(4 * 160, "test during calibration");
        check_calibration("test during calibration", -0.5);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("FAIL: bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
