`timescale 1ns/1ps

// Self-checking testbench of witlev_cal inside witlev_logic, with a stand-in for the DDA and the comparators
module witlev_cal_tb;

    localparam real PERIOD_NS = 25.0;
    localparam real DECISION_NS = 1.3;
    localparam real TIME_STEP_NS = 0.1;

    // The stand-in's OUT follows the trim through one pole. 3 ns leaves
    // under 2 uV of a 0.3 V move after 37.5 ns, and 1.5% of it after 12.5 ns,
    // so a read one decision early shows in the residual.
    localparam real TAU_NS = 3.0;

    // a trip point exactly on a boundary may fall either way by the settling left
    localparam real RESIDUAL_SLACK_V = 10e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] therm = '0;
    logic       t0 = 1'b0;
    logic       cal = 1'b0;
    logic [2:0] bnd_mpm = 3'd2;
    logic [2:0] bnd_hpm = 3'd5;
    logic [3:0] hold = 4'd3;
    logic [2:0] code;
    logic [1:0] mode;
    logic [6:0] trim;
    logic       half;
    logic       busy;
    logic       fault;

    // stand-in: OUT - VREFL, volts
    real step_v = 4e-3;
    real zero_v = 0.0;
    real rf_v = 0.0;
    real trip0_v = 0.0;
    real tap_v [7] = '{59.2e-3, 119.2e-3, 179.2e-3, 239.2e-3, 299.2e-3, 359.2e-3, 419.2e-3};
    real out_v = 0.0;
    real target_v;

    logic [2:0] expected_code;
    logic [1:0] expected_mode;
    logic       mode_running;
    int         lower_run, bubbles, rises, step_downs, peak_step_downs, clears;

    logic [6:0] expected_trim;
    logic       expected_half, expected_busy, expected_fault;
    logic       cal_running;
    int         age;
    int         searches, restarts, first_read_faults, final_read_faults, range_faults;
    int         trial_t2_reads, kept_bits, cleared_bits;

    int          failures = 0;
    int          outcome_failures = 0;
    int          checks = 0;
    int          outcomes = 0;
    int          resets_in_search = 0;
    int          requests_in_search = 0;
    int          trials_past_tap2 = 0;
    int unsigned seed = 32'd4023;

    witlev_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .therm   (therm),
        .t0      (t0),
        .cal     (cal),
        .bnd_mpm (bnd_mpm),
        .bnd_hpm (bnd_hpm),
        .hold    (hold),
        .code    (code),
        .mode    (mode),
        .trim    (trim),
        .half    (half),
        .busy    (busy),
        .fault   (fault)
    );

    witlev_mode_reference mode_reference (
        .clk             (clk),
        .rst_n           (rst_n),
        .therm           (therm),
        .bnd_mpm         (bnd_mpm),
        .bnd_hpm         (bnd_hpm),
        .hold            (hold),
        .code            (expected_code),
        .mode            (expected_mode),
        .running         (mode_running),
        .lower_run       (lower_run),
        .bubbles         (bubbles),
        .rises           (rises),
        .step_downs      (step_downs),
        .peak_step_downs (peak_step_downs),
        .clears          (clears)
    );

    witlev_cal_reference cal_reference (
        .clk               (clk),
        .rst_n             (rst_n),
        .cal               (cal),
        .t0                (t0),
        .t2                (therm[1]),
        .trim              (expected_trim),
        .half              (expected_half),
        .busy              (expected_busy),
        .fault             (expected_fault),
        .running           (cal_running),
        .age               (age),
        .searches          (searches),
        .restarts          (restarts),
        .first_read_faults (first_read_faults),
        .final_read_faults (final_read_faults),
        .range_faults      (range_faults),
        .trial_t2_reads    (trial_t2_reads),
        .kept_bits         (kept_bits),
        .cleared_bits      (cleared_bits)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // trim DAC: sign 0 raises OUT, the half unit moves it against the sign
    function automatic real dac_v(input logic [6:0] code_in, input logic half_in);
        real units;
        units = real'(code_in[5:0]) - (half_in ? 0.5 : 0.0);
        return (code_in[6] ? -units : units) * step_v;
    endfunction

    function automatic real settled_v();
        return zero_v + rf_v + dac_v(trim, half);
    endfunction

    // OUT with its pole
    initial begin
        real decay;
        decay = $exp(-TIME_STEP_NS / TAU_NS);
        out_v = settled_v();
        forever begin
            #(TIME_STEP_NS);
            target_v = settled_v();
            out_v = target_v + (out_v - target_v) * decay;
        end
    end

    // Comparators decide on the rising edge and their SR latches hold the
    // result until the next decision.
    always @(posedge clk) begin
        logic [6:0] taps;
        for (int i = 0; i < 7; i++) taps[i] = out_v > tap_v[i];
        t0 <= #(DECISION_NS) (out_v > trip0_v);
        therm <= #(DECISION_NS) taps;
    end

    // checks 1 ns after every edge and 0.2 ns before the next
    task automatic compare(input string moment);
        checks++;
        if (code !== expected_code || mode !== expected_mode || trim !== expected_trim
                || half !== expected_half || busy !== expected_busy || fault !== expected_fault) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %.1f ns (%s, age %0d): code %b/%0d mode %b/%0d trim %b/%b half %b/%b busy %b/%b fault %b/%b",
                         $realtime, moment, age, code, expected_code, mode, expected_mode, trim, expected_trim,
                         half, expected_half, busy, expected_busy, fault, expected_fault);
        end
    endtask

    always @(posedge clk) begin
        #1 compare("after rise");
        #(PERIOD_NS / 2.0 - 1.2) compare("before fall");
    end

    always @(negedge clk) begin
        #1 compare("after fall");
        #(PERIOD_NS / 2.0 - 1.2) compare("before rise");
    end

    // case lists
    real offsets_mv [14] = '{-240.0, -150.0, -100.0, -47.3, -10.0, -2.1, -0.3,
                             0.7, 3.3, 25.0, 61.9, 100.0, 115.0, 0.0};
    int  boundary_codes [11] = '{0, 1, 2, 15, 16, 17, 31, 32, 33, 47, 62};
    real strong_dbm [3] = '{-6.5, -5.0, 2.0};
    real weak_dbm [3] = '{-20.0, -10.0, -7.5};

    function automatic int random_below(input int limit);
        return int'($urandom(seed) % limit);
    endfunction

    function automatic real power_v(input real dbm);
        return 0.592 * 10.0 ** (dbm / 10.0);
    endfunction

    task automatic outcome_miss(input string what);
        outcome_failures++;
        if (outcome_failures <= 20) $display("at %.1f ns: %s", $realtime, what);
    endtask

    // cal rises anywhere in the period, since it is asynchronous
    task automatic raise_cal();
        @(posedge clk);
        #(0.05 + 24.9 * random_below(1000) / 999.0);
        cal = 1'b1;
    endtask

    task automatic lower_cal(input int clocks);
        repeat (clocks) @(posedge clk);
        #(3.0);
        cal = 1'b0;
    endtask

    // busy must rise within four clocks of the request and fall within 30 more
    task automatic await_search(input string name);
        int clocks;
        clocks = 0;
        while (busy !== 1'b1 && clocks < 4) begin
            @(negedge clk);
            #0.5;
            clocks++;
        end
        if (busy !== 1'b1) outcome_miss({name, ": no search started"});
        clocks = 0;
        while (busy !== 1'b0 && clocks < 30) begin
            @(negedge clk);
            #0.5;
            clocks++;
        end
        if (busy !== 1'b0) outcome_miss({name, ": the search did not end"});
        repeat (4) @(posedge clk);
    endtask

    // Residual of OUT against comparator 0's trip point once settled, and
    // the expected fault. The trim is given as a sign and magnitude to
    // compare, or any trim is accepted with a negative magnitude.
    task automatic judge(input string name, input bit fault_due, input bit sign_due, input int magnitude_due,
                         input bit within_half);
        real residual;
        outcomes++;
        residual = settled_v() - trip0_v;
        if (fault !== fault_due)
            outcome_miss($sformatf("%s: fault %b, expected %b", name, fault, fault_due));
        if (magnitude_due >= 0 && (trim[6] !== sign_due || int'(trim[5:0]) != magnitude_due))
            outcome_miss($sformatf("%s: trim %b, expected sign %0d magnitude %0d", name, trim, sign_due, magnitude_due));
        if (within_half && (residual > step_v / 2.0 + RESIDUAL_SLACK_V || residual < -step_v / 2.0 - RESIDUAL_SLACK_V))
            outcome_miss($sformatf("%s: residual %.4f mV against a step of %.3f mV (trim %b)",
                                   name, residual * 1e3, step_v * 1e3, trim));
        if (half !== 1'b0 || busy !== 1'b0)
            outcome_miss($sformatf("%s: half %b busy %b after the search", name, half, busy));
    endtask

    // One request, held for two to four clocks. A pulse that no falling edge
    // samples high is no request.
    task automatic request(input string name);
        raise_cal();
        fork
            lower_cal(2 + random_below(3));
            await_search(name);
        join
    endtask

    task automatic normal(input real zero_mv, input real step_mv, input real trip_mv);
        zero_v = zero_mv * 1e-3;
        step_v = step_mv * 1e-3;
        trip0_v = trip_mv * 1e-3;
        rf_v = 0.0;
        request($sformatf("offset %.2f mV, step %.2f mV, trip %.2f mV", zero_mv, step_mv, trip_mv));
        judge($sformatf("offset %.2f mV, step %.2f mV, trip %.2f mV", zero_mv, step_mv, trip_mv),
              1'b0, 1'b0, -1, 1'b1);
    endtask

    // normal searches over the range of both signs
    task automatic normal_searches();
        foreach (offsets_mv[i]) normal(offsets_mv[i], 4.0, 0.0);
        foreach (offsets_mv[i]) normal(offsets_mv[i] * 0.7, 3.0, 2.5);
        foreach (offsets_mv[i]) normal(offsets_mv[i] * 1.03, 5.0, -8.0);
    endtask

    // Trip points on a code and midway between codes, and 0.1 mV either
    // side, where bits 5 and 4 carry too
    task automatic boundaries();
        real offset_mv;
        foreach (boundary_codes[i])
            for (int sign = -1; sign <= 1; sign += 2)
                for (int midway = 0; midway < 2; midway++)
                    for (int side = -1; side <= 1; side++) begin
                        offset_mv = sign * 4.0 * (boundary_codes[i] + 0.5 * midway) + 0.1 * side;
                        // above tap 2 at trim 0 is the RF guard's case
                        if (offset_mv < 115.0) normal(offset_mv, 4.0, 0.0);
                    end
    endtask

    // A trial of bit 5 lifts OUT past tap 2 while the trip is near trim 0,
    // which must not end the search.
    task automatic trial_past_tap2();
        int reads_earlier;
        reads_earlier = trial_t2_reads;
        normal(-5.0, 4.0, 0.0);
        normal(-20.0, 5.0, 0.0);
        normal(-1.0, 3.9, 0.0);
        trials_past_tap2 = trial_t2_reads - reads_earlier;
    endtask

    // RF above tap 2 restores the code held before the request; RF below it
    // is trimmed out as if it were offset, with no fault
    task automatic radio_frequency();
        logic [6:0] held;

        foreach (strong_dbm[i]) begin
            normal(30.0, 4.0, 0.0);
            held = trim;
            rf_v = power_v(strong_dbm[i]);
            request($sformatf("RF at %.1f dBm", strong_dbm[i]));
            if (trim !== held)
                outcome_miss($sformatf("RF at %.1f dBm: trim %b, expected the earlier %b", strong_dbm[i], trim, held));
            judge($sformatf("RF at %.1f dBm", strong_dbm[i]), 1'b1, 1'b0, -1, 1'b0);
            rf_v = 0.0;
        end

        foreach (weak_dbm[i]) begin
            normal(10.0, 4.0, 0.0);
            rf_v = power_v(weak_dbm[i]);
            request($sformatf("RF at %.1f dBm", weak_dbm[i]));
            judge($sformatf("RF at %.1f dBm", weak_dbm[i]), 1'b0, 1'b1,
                  int'($floor((10e-3 + rf_v) / step_v + 0.5)), 1'b1);
            rf_v = 0.0;
        end

        // RF that arrives during the search is seen with the final trim
        for (int clocks = 3; clocks < 16; clocks += 4) begin
            normal(-40.0, 4.0, 0.0);
            held = trim;
            fork
                request($sformatf("RF from %0d clocks into the search", clocks));
                begin
                    repeat (clocks + 4) @(posedge clk);
                    if (busy !== 1'b1) outcome_miss("RF during the search: no search under way");
                    rf_v = power_v(-3.0);
                end
            join
            if (trim !== held)
                outcome_miss($sformatf("RF during the search: trim %b, expected the earlier %b", trim, held));
            judge("RF during the search", 1'b1, 1'b0, -1, 1'b0);
            rf_v = 0.0;
        end

        // a later request clears the fault
        normal(12.0, 4.0, 0.0);
    endtask

    // Offsets beyond the range end at 63 with fault. Just inside, OUT crosses
    // with the final trim; just outside, it stays on its first side.
    task automatic beyond_range();
        zero_v = -300e-3;
        step_v = 4e-3;
        trip0_v = 0.0;
        request("offset -300 mV");
        judge("offset -300 mV", 1'b1, 1'b0, 63, 1'b0);

        zero_v = -62.7 * 4e-3;
        request("offset 62.7 steps down");
        judge("offset 62.7 steps down", 1'b0, 1'b0, 63, 1'b1);

        zero_v = -63.2 * 4e-3;
        request("offset 63.2 steps down");
        judge("offset 63.2 steps down", 1'b1, 1'b0, 63, 1'b0);

        // the positive side with a step small enough to stay under tap 2
        zero_v = 110e-3;
        step_v = 1.5e-3;
        request("offset +110 mV, step 1.5 mV");
        judge("offset +110 mV, step 1.5 mV", 1'b1, 1'b1, 63, 1'b0);

        normal(-20.0, 4.0, 0.0);
    endtask

    // A new rising edge of cal during a search starts it again. After an RF
    // fault the trim held before the first request comes back.
    task automatic during_search();
        logic [6:0] held;
        int restarts_earlier;
        restarts_earlier = restarts;
        for (int clocks = 1; clocks < 20; clocks += 3) begin
            normal(-70.0 + 7.0 * clocks, 4.0, 0.0);
            zero_v = 55e-3 - 3e-3 * clocks;
            raise_cal();
            lower_cal(2);
            repeat (clocks) @(posedge clk);
            request($sformatf("second request %0d clocks in", clocks));
            judge($sformatf("second request %0d clocks in", clocks), 1'b0, 1'b0, -1, 1'b1);
        end

        normal(-33.0, 4.0, 0.0);
        held = trim;
        zero_v = 20e-3;
        raise_cal();
        lower_cal(2);
        repeat (8) @(posedge clk);
        rf_v = power_v(-5.0);
        request("second request with RF");
        if (trim !== held)
            outcome_miss($sformatf("second request with RF: trim %b, expected %b from before the first", trim, held));
        judge("second request with RF", 1'b1, 1'b0, -1, 1'b0);
        rf_v = 0.0;
        requests_in_search = restarts - restarts_earlier;
    endtask

    // Reset during a search clears every output at once and starts nothing,
    // even with cal high at release.
    task automatic reset_in_search();
        for (int clocks = 0; clocks < 19; clocks += 3) begin
            normal(40.0, 4.0, 0.0);
            zero_v = -60e-3;
            raise_cal();
            repeat (clocks) @(posedge clk);
            #(7.0);
            if (busy === 1'b1) resets_in_search++;
            rst_n = 1'b0;
            #0.1;
            if (trim !== 7'd0 || half !== 1'b0 || busy !== 1'b0 || fault !== 1'b0)
                outcome_miss($sformatf("reset %0d clocks in: trim %b half %b busy %b fault %b", clocks, trim, half, busy, fault));
            repeat (2) @(posedge clk);
            #5 rst_n = 1'b1;
            repeat (30) begin
                @(negedge clk);
                #0.5;
                if (busy !== 1'b0) begin
                    outcome_miss($sformatf("reset %0d clocks in: a search ran after release", clocks));
                    break;
                end
            end
            cal = 1'b0;
            repeat (3) @(posedge clk);
            request($sformatf("request after reset %0d clocks in", clocks));
            judge($sformatf("request after reset %0d clocks in", clocks), 1'b0, 1'b0, -1, 1'b1);
        end

        // a fault also clears
        zero_v = -300e-3;
        request("offset -300 mV before reset");
        rst_n = 1'b0;
        #0.1;
        if (fault !== 1'b0 || trim !== 7'd0) outcome_miss("reset left a fault or a trim");
        @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    initial begin
        #1;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #5 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        normal_searches();
        boundaries();
        trial_past_tap2();
        radio_frequency();
        beyond_range();
        during_search();
        reset_in_search();

        $display("searches = %0d", searches);
        $display("restarts = %0d", restarts);
        $display("first_read_faults = %0d", first_read_faults);
        $display("final_read_faults = %0d", final_read_faults);
        $display("range_faults = %0d", range_faults);
        $display("trial_t2_reads = %0d", trial_t2_reads);
        $display("kept_bits = %0d", kept_bits);
        $display("cleared_bits = %0d", cleared_bits);
        $display("resets_in_search = %0d", resets_in_search);
        $display("requests_in_search = %0d", requests_in_search);
        $display("trials_past_tap2 = %0d", trials_past_tap2);
        $display("outcomes = %0d", outcomes);
        $display("outcome_failures = %0d", outcome_failures);
        $display("failures = %0d", failures + outcome_failures);
        $display("checks = %0d", checks);

        // A case that a passing block never reached means a broken set-up.
        // With failures the cases may well be missed, and the count says enough.
        if (checks == 0 || outcomes == 0) $fatal(1, "no checks made");
        if (failures + outcome_failures == 0
                && (searches == 0 || first_read_faults == 0 || final_read_faults == 0 || range_faults == 0
                    || kept_bits == 0 || cleared_bits == 0 || resets_in_search == 0
                    || requests_in_search == 0 || trials_past_tap2 == 0))
            $fatal(1, "a case was never reached, the set-up is broken");
        $finish;
    end

endmodule
