`timescale 1ns/1ps

// Turns the flash comparators' thermometer into a 3-bit code and chooses the
// PA mode. On each falling clock edge the thermometer is bubble-corrected by a
// three-input majority of neighbours and its ones are counted into code. On
// each rising edge the mode follows a request at or above it at once, and
// steps down only after hold + 1 consecutive lower requests, to the highest
// mode asked for during that count. A hold lowered during a count takes
// effect on the next lower request. Reset is asserted at once and released
// through a two-flip-flop synchroniser.
module witlev_mode (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    input  logic [2:0] bnd_mpm,
    input  logic [2:0] bnd_hpm,
    input  logic [3:0] hold,
    output logic [2:0] code,
    output logic [1:0] mode
);

    localparam logic [1:0] LPM = 2'd0;
    localparam logic [1:0] MPM = 2'd1;
    localparam logic [1:0] HPM = 2'd2;

    // reset synchroniser
    logic sync_first;
    logic run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // bubble correction, therm[-1] = 1 and therm[7] = 0
    logic [8:0] padded;
    logic [6:0] corrected;
    logic [2:0] ones;

    assign padded = {1'b0, therm, 1'b1};

    always_comb begin
        for (int i = 0; i < 7; i++) begin
            corrected[i] = (padded[i] & padded[i+1]) | (padded[i] & padded[i+2])
                         | (padded[i+1] & padded[i+2]);
        end
    end

    always_comb begin
        ones = 3'd0;
        for (int i = 0; i < 7; i++) begin
            ones = ones + {2'b00, corrected[i]};
        end
    end

    // code capture
    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            code <= 3'd0;
        end else begin
            code <= ones;
        end
    end

    // mode request
    logic [1:0] request;

    always_comb begin
        if (code >= bnd_hpm) begin
            request = HPM;
        end else if (code >= bnd_mpm) begin
            request = MPM;
        end else begin
            request = LPM;
        end
    end

    // hold counter and mode
    logic [3:0] count;
    logic [1:0] peak;
    logic [1:0] peak_next;

    always_comb begin
        if (count != 4'd0 && peak > request) begin
            peak_next = peak;
        end else begin
            peak_next = request;
        end
    end

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            mode  <= HPM;
            count <= 4'd0;
            peak  <= LPM;
        end else if (request >= mode) begin
            mode  <= request;
            count <= 4'd0;
        end else begin
            peak <= peak_next;
            if (count >= hold) begin
                mode  <= peak_next;
                count <= 4'd0;
            end else begin
                count <= count + 4'd1;
            end
        end
    end

endmodule
