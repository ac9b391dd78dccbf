`timescale 1ns/1ps

// Searches the DDA trim code that puts OUT on the trip point of comparator 0,
// once for each rising edge of cal. The sign comes from t0 at trim 0, then
// magnitude bits 5 to 0 are tried in turn and each is kept unless t0 shows
// that OUT has crossed, with the half unit steered against the sign so that
// the result lands within half a step either side. RF seen on t2 at trim 0
// or with the final trim brings back the code held before the request and
// raises fault until the next request. A search that ends at 63 with OUT
// still on its first side keeps that code and raises fault too.
module witlev_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       t0,
    input  logic       t2,
    output logic [6:0] trim,
    output logic       half,
    output logic       busy,
    output logic       fault
);

    // Every register here changes on the falling edge, where the comparators
    // are read. The comparators decide 12.5 ns and 37.5 ns after a trim is
    // set there, and the second decision is read two clocks after the change,
    // so each trial gets 37.5 ns to settle. A rising-edge trim would get 25 ns
    // in the same two clocks. With a third clock for bit 5 and a last read
    // with the final trim, a search takes 17 clocks from the edge that starts it.

    // reset synchroniser
    logic sync_first;
    logic run;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            run        <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run        <= sync_first;
        end
    end

    // cal synchroniser and edge
    // The chain is held high in reset, so a cal that is already high when
    // reset is released is no request. It must be seen low first.
    logic cal_first;
    logic cal_sync;
    logic cal_seen;
    logic request;

    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            cal_first <= 1'b1;
            cal_sync  <= 1'b1;
            cal_seen  <= 1'b1;
        end else begin
            cal_first <= cal;
            cal_sync  <= cal_first;
            cal_seen  <= cal_sync;
        end
    end

    assign request = cal_sync & ~cal_seen;

    // search
    typedef enum logic [1:0] {
        IDLE,
        SIGN,
        TRIAL,
        CHECK
    } phase_t;

    phase_t     phase;
    logic [1:0] settling;
    logic [2:0] position;
    logic [6:0] held;
    logic       started_above;
    logic       crossed;
    logic [5:0] kept;

    assign crossed = t0 ^ started_above;

    assign kept = trim[5:0] & ~({5'd0, crossed} << position);

    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            trim          <= 7'd0;
            half          <= 1'b0;
            busy          <= 1'b0;
            fault         <= 1'b0;
            phase         <= IDLE;
            settling      <= 2'd0;
            position      <= 3'd0;
            held          <= 7'd0;
            started_above <= 1'b0;
        end else if (request) begin
            // A request during a search starts it again from trim 0 and
            // keeps the code held before the first request.
            if (!busy) held <= trim;
            trim     <= 7'd0;
            half     <= 1'b1;
            busy     <= 1'b1;
            fault    <= 1'b0;
            phase    <= SIGN;
            settling <= 2'd1;
        end else if (settling != 2'd0) begin
            settling <= settling - 2'd1;
        end else begin
            case (phase)
                IDLE: ;

                // RF above tap 2 at trim 0 ends the search at once
                SIGN: begin
                    if (t2) begin
                        trim  <= held;
                        half  <= 1'b0;
                        busy  <= 1'b0;
                        fault <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        // sign 1 lowers OUT
                        started_above <= t0;
                        trim          <= {t0, 6'b100000};
                        position      <= 3'd5;
                        // Bit 5 moves OUT by 130 to 160 mV, and a hand
                        // estimate leaves 1.3 mV of that after 37.5 ns,
                        // above the 1 mV a decision allows, so bit 5 gets
                        // a third clock.
                        settling      <= 2'd2;
                        phase         <= TRIAL;
                    end
                end

                // t2 is not read here, because a trial bit may lift OUT past
                // tap 2 on its own
                TRIAL: begin
                    if (position != 3'd0) begin
                        trim[5:0] <= kept | (6'd1 << (position - 3'd1));
                        position  <= position - 3'd1;
                    end else begin
                        trim[5:0] <= kept;
                        half      <= 1'b0;
                        phase     <= CHECK;
                    end
                    settling <= 2'd1;
                end

                // final trim, half unit off
                CHECK: begin
                    if (t2) begin
                        trim  <= held;
                        fault <= 1'b1;
                    end else if (&trim[5:0] && !crossed) begin
                        fault <= 1'b1;
                    end
                    busy  <= 1'b0;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
