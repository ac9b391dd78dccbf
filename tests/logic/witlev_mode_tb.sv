`timescale 1ns/1ps

// Self-checking testbench of witlev_mode behind the path model
module witlev_mode_tb;

    localparam real PERIOD_NS = 25.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [2:0] bnd_mpm = 3'd2;
    logic [2:0] bnd_hpm = 3'd5;
    logic [3:0] hold = 4'd0;
    real        power_dbm = -16.0;

    logic [6:0] model_therm;
    real        out_v;
    logic [6:0] therm;
    logic [2:0] code;
    logic [1:0] mode;

    // thermometer override
    logic       forced = 1'b0;
    logic [6:0] forced_therm = '0;
    logic [6:0] flip = '0;

    logic [2:0] expected_code;
    logic [1:0] expected_mode;
    logic       running;
    int         lower_run, bubbles, rises, step_downs, peak_step_downs, clears;

    int          failures = 0;
    int          checks = 0;
    int          mode_three = 0;
    int          forced_clocks = 0;
    int          flipped_clocks = 0;
    int unsigned seed = 32'd850;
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

    assign therm = forced ? forced_therm : (model_therm ^ flip);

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

    // checks 1 ns after every edge
    task automatic compare(input string edge_name);
        checks++;
        if (mode === 2'd3) mode_three++;
        if (code !== expected_code || mode !== expected_mode) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns after %s: therm now %b hold %0d bnd_mpm %0d bnd_hpm %0d code %b expected %0d, mode %b expected %0d",
                         $time, edge_name, therm, hold, bnd_mpm, bnd_hpm, code, expected_code, mode, expected_mode);
        end
    endtask

    always @(posedge clk) begin
        #1;
        compare("rise");
    end

    always @(negedge clk) begin
        #1;
        compare("fall");
    end

    // envelope levels

    // Levels sit midway in milliwatts between the thresholds of 0.1 mW to
    // 0.708 mW, with -16 dBm below the first and +2 dBm above the last.
    function automatic real level_dbm(input int level);
        if (level <= 0) return -16.0;
        if (level >= 7) return 2.0;
        return 10.0 * $log10(0.1 + 0.1013 * (level - 1) + 0.05065);
    endfunction

    function automatic int random_below(input int limit);
        return int'($urandom(seed) % limit);
    endfunction

    // Power and overrides change 0.5 ns after a rising edge, as the
    // comparators decide there and the code is taken at the falling edge.
    task automatic next_clock();
        @(posedge clk);
        #0.5;
    endtask

    task automatic hold_level(input int level, input int clocks);
        power_dbm = level_dbm(level);
        repeat (clocks) next_clock();
    endtask

    task automatic restart();
        rst_n = 1'b0;
        flip = '0;
        forced = 1'b0;
        next_clock();
        rst_n = 1'b1;
        repeat (3) next_clock();
    endtask

    task automatic stepped();
        int levels [12] = '{7, 0, 3, 6, 1, 5, 2, 7, 4, 0, 6, 3};
        for (int index = 0; index < 12; index++)
            hold_level(levels[index], (index % 3 == 0) ? int'(hold) + 3 : 1 + index % 2);
    endtask

    task automatic ramped(input int clocks);
        for (int index = 0; index < clocks; index++) begin
            power_dbm = -14.0 + 16.0 * index / (clocks - 1);
            next_clock();
        end
        for (int index = 0; index < clocks; index++) begin
            power_dbm = 2.0 - 16.0 * index / (clocks - 1);
            next_clock();
        end
    endtask

    // Two lower levels in turn after a high one, long enough for a step down
    // at any hold, then the same with one high clock in the middle of the count.
    task automatic alternating(input int first, input int second);
        int length;
        length = 2 * int'(hold) + 4;
        hold_level(7, 2);
        for (int index = 0; index < length; index++)
            hold_level((index % 2) ? second : first, 1);
        hold_level(7, 2);
        for (int index = 0; index < length; index++)
            hold_level((index == int'(hold) / 2) ? 7 : ((index % 2) ? second : first), 1);
    endtask

    // Random power, on a level or anywhere in the range, with single
    // bubbles put into the thermometer next to its top on a quarter of clocks.
    task automatic random_envelope(input int clocks);
        int top;
        for (int index = 0; index < clocks; index++) begin
            case (random_below(4))
                0: power_dbm = level_dbm(random_below(8));
                1: power_dbm = -18.0 + 21.0 * random_below(1000) / 999.0;
                default: ;
            endcase
            flip = '0;
            if (random_below(4) == 0) begin
                top = random_below(7);
                flip[top] = 1'b1;
                flipped_clocks++;
            end
            next_clock();
        end
        flip = '0;
    endtask

    // every thermometer word, the model set aside
    task automatic every_word();
        forced = 1'b1;
        for (int word = 0; word < 128; word++) begin
            forced_therm = word[6:0];
            forced_clocks++;
            next_clock();
        end
        forced = 1'b0;
    endtask

    // hold lowered from 15 to 3 eight clocks into a count, which must step
    // down on the next lower request
    task automatic hold_lowered();
        hold = 4'd15;
        hold_level(7, 2);
        hold_level(0, 8);
        hold = 4'd3;
        hold_level(0, 3);
        hold_level(7, 2);
    endtask

    task automatic one_setting(input int hold_value, input int mpm, input int hpm);
        hold = hold_value[3:0];
        bnd_mpm = mpm[2:0];
        bnd_hpm = hpm[2:0];
        restart();
        stepped();
        ramped(20);
        alternating(0, bnd_mpm);
        alternating(bnd_mpm, (bnd_hpm > 0) ? bnd_hpm - 1 : 0);
        alternating(1, 6);
        random_envelope(40);
    endtask

    initial begin
        int probe;
        static int holds [3] = '{0, 1, 15};

        params_file = "build/model/tt.params";
        void'($value$plusargs("params=%s", params_file));
        probe = $fopen(params_file, "r");
        if (probe == 0) $fatal(1, "parameter file %s not found", params_file);
        $fclose(probe);

        #1;
        rst_n = 1'b0;
        next_clock();

        foreach (holds[index])
            for (int mpm = 0; mpm < 8; mpm++)
                for (int hpm = 0; hpm < 8; hpm++)
                    one_setting(holds[index], mpm, hpm);

        for (int hold_value = 0; hold_value < 16; hold_value++) begin
            one_setting(hold_value, 2, 5);
            every_word();
        end
        hold_lowered();

        $display("rises = %0d", rises);
        $display("step_downs = %0d", step_downs);
        $display("peak_step_downs = %0d", peak_step_downs);
        $display("clears = %0d", clears);
        $display("bubbles = %0d", bubbles);
        $display("flipped_clocks = %0d", flipped_clocks);
        $display("forced_clocks = %0d", forced_clocks);
        $display("mode_three = %0d", mode_three);
        $display("failures = %0d", failures + mode_three);
        $display("checks = %0d", checks);

        if (checks == 0) $fatal(1, "no checks made");
        if (rises == 0 || step_downs == 0 || peak_step_downs == 0 || clears == 0 || bubbles == 0)
            $fatal(1, "a case was never reached, the set-up is broken");
        $finish;
    end

endmodule
