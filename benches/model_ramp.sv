`timescale 1ns/1ps

// The ramp of ramp.sp on the model: -14 dBm at the rising edge of 160.075 ns
// to +2 dBm 99 clocks later, linear in dB. Prints every rising edge with the
// power at that instant and the decisions it made.
module witlev_model_ramp;

    real power_dbm;
    logic clk = 1'b0;
    logic [6:0] therm;
    real out_v;

    witlev_model model (
        .power_dbm(power_dbm),
        .clk(clk),
        .trim(7'd0),
        .half(1'b0),
        .therm(therm),
        .t0(),
        .out_v(out_v)
    );

    function automatic real ramp_dbm(input real time_ns);
        real fraction;
        fraction = (time_ns - 160.075) / (99 * 25.0);
        if (fraction < 0.0) fraction = 0.0;
        if (fraction > 1.0) fraction = 1.0;
        return -14.0 + 16.0 * fraction;
    endfunction

    // envelope on the model's own step
    initial begin
        power_dbm = ramp_dbm(0.0);
        forever begin
            #0.05;
            power_dbm = ramp_dbm($realtime);
        end
    end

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

    // one line a rising edge, read once its decisions have landed
    int edge_number = 0;
    always @(posedge clk) begin
        real power_at_edge;
        real time_at_edge;
        edge_number++;
        time_at_edge = $realtime;
        power_at_edge = ramp_dbm(time_at_edge);
        #0.001;
        $display("edge %0d %.4f %.6f %b %.6f", edge_number, time_at_edge, power_at_edge, therm, out_v);
    end

    initial begin
        #2680;
        $finish;
    end

endmodule
