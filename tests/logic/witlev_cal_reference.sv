`timescale 1ns/1ps

// Expected outputs of witlev_cal, written from the description of the zero calibration and not from its RTL
module witlev_cal_reference #(
    // Falling edges with rst_n high before the block runs, and falling edges
    // from the first that samples cal high to the one that starts the
    // search. The description gives no synchroniser depth, so two is assumed.
    parameter int RELEASE_EDGES = 2,
    parameter int REQUEST_EDGES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       t0,
    input  logic       t2,
    output logic [6:0] trim,
    output logic       half,
    output logic       busy,
    output logic       fault,
    output logic       running,
    output int         age,
    output int         searches,
    output int         restarts,
    output int         first_read_faults,
    output int         final_read_faults,
    output int         range_faults,
    output int         trial_t2_reads,
    output int         kept_bits,
    output int         cleared_bits
);

    // Clocks from the start of a search to each read of the comparators: the
    // sign at trim 0 two clocks in, bit 5 three clocks after that, every
    // other bit two clocks after the one before, and the final trim two
    // clocks after bit 0.
    localparam int SIGN_READ = 2;
    localparam int BIT5_READ = SIGN_READ + 3;
    localparam int BIT0_READ = BIT5_READ + 2 * 5;
    localparam int FINAL_READ = BIT0_READ + 2;

    int         released;
    logic       last_cal;
    logic [0:REQUEST_EDGES-1] rises;
    logic [6:0] before_request;
    logic       started_above;
    logic [5:0] magnitude;

    initial begin
        searches = 0;
        restarts = 0;
        first_read_faults = 0;
        final_read_faults = 0;
        range_faults = 0;
        trial_t2_reads = 0;
        kept_bits = 0;
        cleared_bits = 0;
        running = 1'b0;
        released = 0;
    end

    task automatic reset_state();
        trim = 7'd0;
        half = 1'b0;
        busy = 1'b0;
        fault = 1'b0;
        running = 1'b0;
        released = 0;
        age = 0;
        last_cal = 1'b1;
        rises = '0;
    endtask

    // the bit read at a given age, or -1
    function automatic int bit_read_at(input int clocks);
        if (clocks < BIT5_READ || clocks > BIT0_READ) return -1;
        if ((clocks - BIT5_READ) % 2 != 0) return -1;
        return 5 - (clocks - BIT5_READ) / 2;
    endfunction

    // the trim held before the request comes back
    task automatic give_up();
        trim = before_request;
        half = 1'b0;
        busy = 1'b0;
        fault = 1'b1;
    endtask

    always @(negedge rst_n) reset_state();

    always @(negedge clk) begin
        int position;
        logic crossed;
        logic start;

        if (rst_n !== 1'b1) begin
            reset_state();
        end else if (!running) begin
            released++;
            if (released >= RELEASE_EDGES) running = 1'b1;
        end else begin
            // cal, seen low and then high, starts a search some edges later
            start = rises[REQUEST_EDGES-1];
            rises = {cal === 1'b1 && last_cal === 1'b0, rises[0:REQUEST_EDGES-2]};
            last_cal = cal;

            if (start) begin
                if (busy) restarts++;
                else before_request = trim;
                trim = 7'd0;
                half = 1'b1;
                busy = 1'b1;
                fault = 1'b0;
                age = 0;
            end else if (busy) begin
                age++;
                magnitude = trim[5:0];
                position = bit_read_at(age);
                crossed = (t0 !== started_above);

                if (age == SIGN_READ) begin
                    if (t2) begin
                        first_read_faults++;
                        give_up();
                    end else begin
                        // t0 high means OUT is above the trip point, and sign 1 lowers it
                        started_above = t0;
                        trim = {t0, 6'b100000};
                    end
                end else if (position >= 0) begin
                    if (t2) trial_t2_reads++;
                    if (crossed) begin
                        magnitude[position] = 1'b0;
                        cleared_bits++;
                    end else begin
                        kept_bits++;
                    end
                    if (position > 0) magnitude[position - 1] = 1'b1;
                    else half = 1'b0;
                    trim[5:0] = magnitude;
                end else if (age == FINAL_READ) begin
                    searches++;
                    if (t2) begin
                        final_read_faults++;
                        give_up();
                    end else begin
                        if (magnitude == 6'd63 && !crossed) begin
                            range_faults++;
                            fault = 1'b1;
                        end
                        busy = 1'b0;
                    end
                end
            end
        end
    end

endmodule
