`timescale 1ns/1ps

// Expected code and mode of witlev_mode, written from its description and not from its RTL
module witlev_mode_reference #(
    // Rising edges with rst_n high before the block runs again. The
    // description gives no depth for the synchroniser, so two is assumed.
    parameter int RELEASE_EDGES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    input  logic [2:0] bnd_mpm,
    input  logic [2:0] bnd_hpm,
    input  logic [3:0] hold,
    output logic [2:0] code,
    output logic [1:0] mode,
    output logic       running,
    output int         lower_run,
    output int         bubbles,
    output int         rises,
    output int         step_downs,
    output int         peak_step_downs,
    output int         clears
);

    localparam logic [1:0] LPM = 2'd0;
    localparam logic [1:0] MPM = 2'd1;
    localparam logic [1:0] HPM = 2'd2;

    int          released;
    logic [1:0]  lower_peak;
    logic [1:0]  request;

    function automatic logic [2:0] ones_after_majority(input logic [6:0] raw);
        logic below, above;
        int   total;
        total = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            below = (bit_index == 0) ? 1'b1 : raw[bit_index - 1];
            above = (bit_index == 6) ? 1'b0 : raw[bit_index + 1];
            if (int'(below) + int'(raw[bit_index]) + int'(above) >= 2) total++;
        end
        return total[2:0];
    endfunction

    function automatic logic [1:0] request_of(input logic [2:0] value);
        if (value >= bnd_hpm) return HPM;
        if (value >= bnd_mpm) return MPM;
        return LPM;
    endfunction

    initial begin
        bubbles = 0;
        rises = 0;
        step_downs = 0;
        peak_step_downs = 0;
        clears = 0;
        running = 1'b0;
        lower_run = 0;
    end

    // reset asserts at once
    always @(negedge rst_n) begin
        code = 3'd0;
        mode = HPM;
        running = 1'b0;
        released = 0;
        lower_run = 0;
    end

    // capture on the falling edge
    always @(negedge clk) begin
        if (running) begin
            code = ones_after_majority(therm);
            if (code != $countones(therm)) bubbles++;
        end
    end

    // mode on the rising edge
    always @(posedge clk) begin
        if (rst_n !== 1'b1) begin
            code = 3'd0;
            mode = HPM;
            running = 1'b0;
            released = 0;
            lower_run = 0;
        end else if (!running) begin
            released++;
            if (released >= RELEASE_EDGES) running = 1'b1;
        end else begin
            request = request_of(code);
            if (request >= mode) begin
                if (request > mode) rises++;
                if (lower_run > 0) clears++;
                mode = request;
                lower_run = 0;
            end else begin
                lower_peak = (lower_run == 0 || request > lower_peak) ? request : lower_peak;
                lower_run++;
                if (lower_run >= int'(hold) + 1) begin
                    step_downs++;
                    if (lower_peak != request) peak_step_downs++;
                    mode = lower_peak;
                    lower_run = 0;
                end
            end
        end
    end

endmodule
