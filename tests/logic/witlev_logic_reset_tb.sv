`timescale 1ns/1ps

// Reset test of witlev_logic behind the path model, with calibration requests
module witlev_logic_reset_tb;

    localparam real PERIOD_NS = 25.0;
    localparam real DECISION_NS = 1.3;

    // zero-signal error at OUT and the trim DAC's step, for comparator 0
    localparam real ZERO_V = 20e-3;
    localparam real STEP_V = 4e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] bnd_mpm = 3'd2;
    logic [2:0] bnd_hpm = 3'd5;
    logic [3:0] hold = 4'd3;
    real        power_dbm = -16.0;

    logic [6:0] model_therm;
    real        out_v;
    logic [6:0] flip = '0;
    logic [6:0] therm;
    logic       t0 = 1'b0;
    logic       cal = 1'b0;
    logic [2:0] code;
    logic [1:0] mode;
    logic [6:0] trim;
    logic       half;
    logic       busy;
    logic       fault;

    logic [2:0] expected_code;
    logic [1:0] expected_mode;
    logic       running;
    int         lower_run, bubbles, rises, step_downs, peak_step_downs, clears;

    logic [6:0] expected_trim;
    logic       expected_half, expected_busy, expected_fault;
    logic       cal_running;
    int         age;
    int         searches, restarts, first_read_faults, final_read_faults, range_faults;
    int         trial_t2_reads, kept_bits, cleared_bits;

    logic        watching = 1'b0;
    int          unknown_outputs = 0;
    int          failures = 0;
    int          checks = 0;
    int          held_checks = 0;
    int          assertions = 0;
    int          counting_assertions = 0;
    int          searching_assertions = 0;
    int          fault_assertions = 0;
    int          trimmed_assertions = 0;
    int          cal_held_checks = 0;
    int unsigned seed = 32'd1980;
    string       params_file;

    witlev_model model (
        .power_dbm (power_dbm),
        .clk       (clk),
        .trim      (7'd0),
        .half      (1'b0),
        .therm     (model_therm),
        .t0        (),
        .out_v     (out_v)
    );

    assign therm = model_therm ^ flip;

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

    witlev_mode_reference reference (
        .clk             (clk),
        .rst_n           (rst_n),
        .therm           (therm),
        .bnd_mpm         (bnd_mpm),
        .bnd_hpm         (bnd_hpm),
        .hold            (hold),
        .code            (expected_code),
        .mode            (expected_mode),
        .running         (running),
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

    // Comparator 0 on the model's OUT with the trim added. The model's taps
    // do not see the trim, which a reset test does not need.
    function automatic real dac_v(input logic [6:0] code_in, input logic half_in);
        real units;
        units = real'(code_in[5:0]) - (half_in ? 0.5 : 0.0);
        return (code_in[6] ? -units : units) * STEP_V;
    endfunction

    always @(posedge clk)
        t0 <= #(DECISION_NS) (out_v + ZERO_V + dac_v(trim, half) > model.vrefl);

    function automatic bit cal_outputs_reset();
        return trim === 7'd0 && half === 1'b0 && busy === 1'b0 && fault === 1'b0;
    endfunction

    task automatic sample(input string moment);
        if (!watching) return;
        checks++;
        if ($isunknown(code)) unknown_outputs++;
        if ($isunknown(mode)) unknown_outputs++;
        if ($isunknown(trim)) unknown_outputs++;
        if ($isunknown(half)) unknown_outputs++;
        if ($isunknown(busy)) unknown_outputs++;
        if ($isunknown(fault)) unknown_outputs++;
        if (!cal_running) begin
            cal_held_checks++;
            if (!cal_outputs_reset()) begin
                failures++;
                if (failures <= 20)
                    $display("at %.1f ns (%s) in reset: trim %b half %b busy %b fault %b",
                             $realtime, moment, trim, half, busy, fault);
            end
        end else if (trim !== expected_trim || half !== expected_half || busy !== expected_busy
                     || fault !== expected_fault) begin
            failures++;
            if (failures <= 20)
                $display("at %.1f ns (%s): trim %b expected %b, half %b expected %b, busy %b expected %b, fault %b expected %b",
                         $realtime, moment, trim, expected_trim, half, expected_half, busy, expected_busy,
                         fault, expected_fault);
        end
        if (!running) begin
            held_checks++;
            if (code !== 3'd0 || mode !== 2'd2) begin
                failures++;
                if (failures <= 20)
                    $display("at %.1f ns (%s) in reset: code %b mode %b", $realtime, moment, code, mode);
            end
        end else if (code !== expected_code || mode !== expected_mode) begin
            failures++;
            if (failures <= 20)
                $display("at %.1f ns (%s): code %b expected %0d, mode %b expected %0d",
                         $realtime, moment, code, expected_code, mode, expected_mode);
        end
    endtask

    // 1 ns after each edge and 0.2 ns before the next, every sample from the first assertion on
    always @(posedge clk) begin
        #1 sample("after rise");
        #(PERIOD_NS / 2.0 - 1.2) sample("before fall");
    end

    always @(negedge clk) begin
        #1 sample("after fall");
        #(PERIOD_NS / 2.0 - 1.2) sample("before rise");
    end

    // asserted reset reaches the outputs at once
    always @(negedge rst_n) begin
        #0.1;
        if (watching) begin
            checks++;
            if (code !== 3'd0 || mode !== 2'd2 || !cal_outputs_reset()) begin
                failures++;
                $display("at %.1f ns just after assertion: code %b mode %b trim %b half %b busy %b fault %b",
                         $realtime, code, mode, trim, half, busy, fault);
            end
        end
    end

    function automatic real level_dbm(input int level);
        if (level <= 0) return -16.0;
        if (level >= 7) return 2.0;
        return 10.0 * $log10(0.1 + 0.1013 * (level - 1) + 0.05065);
    endfunction

    function automatic int random_below(input int limit);
        return int'($urandom(seed) % limit);
    endfunction

    // Random levels with a bubble now and then, changed 0.5 ns after a
    // rising edge, and cal changed at times, so that searches start, restart,
    // end and meet the resets
    task automatic run_clocks(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #0.5;
            if (random_below(3) == 0) power_dbm = level_dbm(random_below(8));
            flip = '0;
            if (random_below(5) == 0) flip[random_below(7)] = 1'b1;
            if (random_below(16) == 0) cal = ~cal;
        end
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        assertions++;
        if (lower_run > 0) counting_assertions++;
        if (expected_busy) searching_assertions++;
        if (expected_fault) fault_assertions++;
        if (expected_trim != 7'd0) trimmed_assertions++;
    endtask

    // Assert at an offset from a clock edge, hold for some clocks, release at
    // another offset. A negative offset is before the edge.
    task automatic pulse(input bit at_fall, input real assert_ns, input int clocks, input real release_ns);
        if (at_fall) @(negedge clk); else @(posedge clk);
        if (assert_ns < 0) begin
            #(PERIOD_NS + assert_ns);
        end else begin
            #(assert_ns);
        end
        assert_reset();
        repeat (clocks) @(posedge clk);
        if (release_ns < 0) begin
            #(PERIOD_NS + release_ns);
        end else begin
            #(release_ns);
        end
        rst_n = 1'b1;
    endtask

    // Raise cal at the low level, wait some clocks into the search, then reset
    task automatic during_search(input int clocks, input real assert_ns);
        power_dbm = level_dbm(0);
        flip = '0;
        cal = 1'b0;
        repeat (4) @(posedge clk);
        #(assert_ns);
        cal = 1'b1;
        repeat (clocks + 2) @(posedge clk);
        #(assert_ns);
        assert_reset();
        @(posedge clk);
        #6;
        rst_n = 1'b1;
        run_clocks(30);
    endtask

    // Wait for a step-down count under way, then reset in its middle
    task automatic during_count(input real assert_ns);
        hold = 4'd6;
        power_dbm = level_dbm(7);
        run_clocks(4);
        power_dbm = level_dbm(0);
        repeat (3) @(posedge clk);
        #(assert_ns);
        assert_reset();
        repeat (2) @(posedge clk);
        #6;
        rst_n = 1'b1;
        run_clocks(12);
        hold = 4'd3;
    endtask

    initial begin
        int probe;
        static real offsets [6] = '{6.0, 0.3, -0.3, 12.2, 0.05, -0.05};

        params_file = "build/model/tt.params";
        void'($value$plusargs("params=%s", params_file));
        probe = $fopen(params_file, "r");
        if (probe == 0) $fatal(1, "parameter file %s not found", params_file);
        $fclose(probe);

        #1;
        watching = 1'b1;
        rst_n = 1'b0;
        assertions++;
        repeat (3) @(posedge clk);
        #6 rst_n = 1'b1;
        run_clocks(20);

        // near and between both edges, released near both edges
        foreach (offsets[first])
            foreach (offsets[second]) begin
                pulse(1'b0, offsets[first], 1 + second % 3, offsets[second]);
                run_clocks(8);
                pulse(1'b1, offsets[first], 1 + first % 2, offsets[second]);
                run_clocks(8);
            end

        // inside the synchroniser, one and two clocks after release
        for (int clocks = 0; clocks < 3; clocks++) begin
            pulse(1'b0, 6.0, 2, 0.3);
            repeat (clocks) @(posedge clk);
            #3 rst_n = 1'b0;
            assertions++;
            @(posedge clk);
            #6 rst_n = 1'b1;
            run_clocks(8);
        end

        // a 0.5 ns glitch
        @(posedge clk);
        #9 rst_n = 1'b0;
        assertions++;
        #0.5 rst_n = 1'b1;
        run_clocks(8);

        // in the middle of a step-down count
        during_count(6.0);
        during_count(0.3);
        during_count(12.4);

        // at each stage of a search
        for (int clocks = 0; clocks < 20; clocks++) during_search(clocks, (clocks % 2) ? 12.4 : 0.3);

        $display("assertions = %0d", assertions);
        $display("counting_assertions = %0d", counting_assertions);
        $display("searching_assertions = %0d", searching_assertions);
        $display("fault_assertions = %0d", fault_assertions);
        $display("trimmed_assertions = %0d", trimmed_assertions);
        $display("searches = %0d", searches);
        $display("held_checks = %0d", held_checks);
        $display("cal_held_checks = %0d", cal_held_checks);
        $display("step_downs = %0d", step_downs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);

        if (checks == 0 || held_checks == 0 || cal_held_checks == 0) $fatal(1, "no checks made");
        if (failures == 0 && counting_assertions == 0) $fatal(1, "no reset met a step-down count, the set-up is broken");
        if (failures == 0 && (searching_assertions == 0 || fault_assertions == 0 || trimmed_assertions == 0
                              || searches == 0))
            $fatal(1, "no reset met a search, a fault or a trim, or no search ended, the set-up is broken");
        $finish;
    end

endmodule
