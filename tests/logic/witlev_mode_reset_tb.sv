`timescale 1ns/1ps

// Reset test of witlev_mode behind the path model
module witlev_mode_reset_tb;

    localparam real PERIOD_NS = 25.0;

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
    logic [2:0] code;
    logic [1:0] mode;

    logic [2:0] expected_code;
    logic [1:0] expected_mode;
    logic       running;
    int         lower_run, bubbles, rises, step_downs, peak_step_downs, clears;

    logic        watching = 1'b0;
    int          unknown_outputs = 0;
    int          failures = 0;
    int          checks = 0;
    int          held_checks = 0;
    int          assertions = 0;
    int          counting_assertions = 0;
    int unsigned seed = 32'd1980;
    string       params_file;

    witlev_model model (
        .power_dbm (power_dbm),
        .clk       (clk),
        .therm     (model_therm),
        .out_v     (out_v)
    );

    assign therm = model_therm ^ flip;

    witlev_mode dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .therm   (therm),
        .bnd_mpm (bnd_mpm),
        .bnd_hpm (bnd_hpm),
        .hold    (hold),
        .code    (code),
        .mode    (mode)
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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    task automatic sample(input string moment);
        if (!watching) return;
        checks++;
        if ($isunknown(code)) unknown_outputs++;
        if ($isunknown(mode)) unknown_outputs++;
        if (!running) begin
            held_checks++;
            if (code !== 3'd0 || mode !== 2'd2) begin
                failures++;
                if (failures <= 20)
                    $display("at %0t ns (%s) in reset: code %b mode %b", $time, moment, code, mode);
            end
        end else if (code !== expected_code || mode !== expected_mode) begin
            failures++;
            if (failures <= 20)
                $display("at %0t ns (%s): code %b expected %0d, mode %b expected %0d",
                         $time, moment, code, expected_code, mode, expected_mode);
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
            if (code !== 3'd0 || mode !== 2'd2) begin
                failures++;
                $display("at %0t ns just after assertion: code %b mode %b", $time, code, mode);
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

    // Random levels with a bubble now and then, changed 0.5 ns after a rising edge
    task automatic run_clocks(input int clocks);
        repeat (clocks) begin
            @(posedge clk);
            #0.5;
            if (random_below(3) == 0) power_dbm = level_dbm(random_below(8));
            flip = '0;
            if (random_below(5) == 0) flip[random_below(7)] = 1'b1;
        end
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
        rst_n = 1'b0;
        assertions++;
        if (lower_run > 0) counting_assertions++;
        repeat (clocks) @(posedge clk);
        if (release_ns < 0) begin
            #(PERIOD_NS + release_ns);
        end else begin
            #(release_ns);
        end
        rst_n = 1'b1;
    endtask

    // Wait for a step-down count under way, then reset in its middle
    task automatic during_count(input real assert_ns);
        hold = 4'd6;
        power_dbm = level_dbm(7);
        run_clocks(4);
        power_dbm = level_dbm(0);
        repeat (3) @(posedge clk);
        #(assert_ns);
        rst_n = 1'b0;
        assertions++;
        if (lower_run > 0) counting_assertions++;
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

        $display("assertions = %0d", assertions);
        $display("counting_assertions = %0d", counting_assertions);
        $display("held_checks = %0d", held_checks);
        $display("step_downs = %0d", step_downs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);

        if (checks == 0 || held_checks == 0) $fatal(1, "no checks made");
        if (counting_assertions == 0) $fatal(1, "no reset met a step-down count, the set-up is broken");
        $finish;
    end

endmodule
