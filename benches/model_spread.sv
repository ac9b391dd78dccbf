`timescale 1ns/1ps

// One part of the threshold 1 spread of scripts/model_spread.py
module witlev_model_spread;

    localparam real NO_RF_DBM = -100.0;
    localparam real START_DBM = -30.0;
    localparam real STOP_DBM = 0.0;
    localparam real COARSE_DB = 0.5;
    localparam real FINE_DB = 0.02;
    localparam real FINE_BELOW_DB = 1.0;
    localparam real FINE_ABOVE_DB = 0.5;
    localparam int  HOLD_CLOCKS = 4;
    localparam int  SEARCH_CLOCKS = 40;

    real power_dbm = NO_RF_DBM;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal = 1'b0;
    logic [6:0] therm;
    logic t0;
    real out_v;
    logic [6:0] trim;
    logic half;
    logic busy;
    logic fault;
    logic [2:0] code;
    logic [1:0] mode;

    // The ramps move 0.02 dB a clock, so a 0.5 ns step is ample.
    witlev_model #(.STEP_NS(0.5)) model (
        .power_dbm (power_dbm),
        .clk       (clk),
        .trim      (trim),
        .half      (half),
        .therm     (therm),
        .t0        (t0),
        .out_v     (out_v)
    );

    witlev_logic logic_block (
        .clk     (clk),
        .rst_n   (rst_n),
        .therm   (therm),
        .t0      (t0),
        .cal     (cal),
        .bnd_mpm (3'd2),
        .bnd_hpm (3'd5),
        .hold    (4'd3),
        .code    (code),
        .mode    (mode),
        .trim    (trim),
        .half    (half),
        .busy    (busy),
        .fault   (fault)
    );

    // 40 MHz clock, rising edges at 10.075 ns + k 25 ns
    initial begin
        #10.075;
        forever begin
            clk = 1'b1;
            #12.5;
            clk = 1'b0;
            #12.5;
        end
    end

    // The power changes on falling edges, and T1 is read just after the
    // rising edge that follows, so every judged clock holds one power.
    task automatic hold_power(input real level, input int clocks);
        @(negedge clk);
        power_dbm = level;
        repeat (clocks - 1) @(negedge clk);
    endtask

    task automatic judge(input real level, output logic high);
        @(negedge clk);
        power_dbm = level;
        @(posedge clk);
        #1;
        high = therm[0];
    endtask

    // One line a ramp: found with the powers of T1's last low and first high
    // clock, below_start when T1 is set on the first clock, or above_stop.
    task automatic ramp(input string label);
        real level;
        real coarse;
        real previous;
        logic high;

        // coarse pass, to find the crossing
        hold_power(START_DBM, HOLD_CLOCKS);
        level = START_DBM;
        judge(level, high);
        if (high) begin
            $display("crossing %s below_start %.4f 0", label, START_DBM);
            return;
        end
        while (!high && level < STOP_DBM) begin
            level = level + COARSE_DB;
            judge(level, high);
        end
        if (!high) begin
            $display("crossing %s above_stop %.4f 0", label, STOP_DBM);
            return;
        end
        coarse = level;

        // fine pass across it
        level = coarse - FINE_BELOW_DB;
        hold_power(level, HOLD_CLOCKS);
        judge(level, high);
        if (high)
            $fatal(1, "model_spread: %s: T1 already set %.2f dB below the coarse crossing at %.2f dBm",
                   label, FINE_BELOW_DB, coarse);
        while (!high && level < coarse + FINE_ABOVE_DB) begin
            previous = level;
            level = level + FINE_DB;
            judge(level, high);
        end
        if (!high)
            $fatal(1, "model_spread: %s: T1 not set %.2f dB above the coarse crossing at %.2f dBm",
                   label, FINE_ABOVE_DB, coarse);
        $display("crossing %s found %.4f %.4f", label, previous, level);
        power_dbm = NO_RF_DBM;
    endtask

    initial begin
        // calibration with no RF, 1 us after reset
        #52;
        rst_n = 1'b1;
        #1000;
        cal = 1'b1;
        fork : search
            begin
                wait (busy === 1'b1);
                wait (busy === 1'b0);
            end
            begin
                repeat (SEARCH_CLOCKS) @(posedge clk);
                $fatal(1, "model_spread: the search did not end within %0d clocks", SEARCH_CLOCKS);
            end
        join_any
        disable search;
        cal = 1'b0;
        $display("calibration sign %0d magnitude %0d fault %0d", trim[6], trim[5:0], fault);
        ramp("calibrated");

        // reset brings trim 0 back, with no request
        hold_power(NO_RF_DBM, HOLD_CLOCKS);
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        repeat (HOLD_CLOCKS) @(posedge clk);
        if (trim !== 7'd0 || half !== 1'b0 || busy !== 1'b0)
            $fatal(1, "model_spread: reset left trim %b half %b busy %b", trim, half, busy);
        ramp("untrimmed");
        $finish;
    end

endmodule
