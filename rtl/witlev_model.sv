`timescale 1ns/1ps

// Real-number model of the Witlev path from RFIN to the comparator outputs.
// The detector turns the input power into REP - DET, two real poles smooth
// it, and the DDA turns it into OUT, which bends from a knee into the limit
// of its output stage; the trim DAC adds its code times one step, less half
// a step against the sign while half is high. Each comparator decides on the
// rising clock edge against its tap plus its trip offset, comparator 0
// against VREFL. Every number comes from the parameter file, which the model
// bench fits from simulations of each block alone at one corner.
//
// The trim acts at once, without a pole. On transistors a change of sign
// takes up to a microsecond to settle fully (trim.sp), so the model's search
// reads a settled OUT on every trial.
module witlev_model #(
    parameter string PARAMS = "build/model/tt.params",
    // integration step; a longer one suits slow envelopes
    parameter real   STEP_NS = 0.05
) (
    input  real        power_dbm,
    input  logic       clk,
    input  logic [6:0] trim,
    input  logic       half,
    output logic [6:0] therm,
    output logic       t0,
    output real        out_v
);

    localparam int  TAPS = 7;
    localparam int  SCALARS = 13;
    localparam int  BITS = 6;

    // detector: REP - DET
    real det_zero_v;
    real det_slope_v_mw;
    real det_curve_per_mw;

    // smoothing of the path
    real tau1_ns;
    real tau2_ns;

    // DDA: OUT against VREFL
    real vrefl;
    real dda_offset_v;
    real dda_gain;
    real dda_curve_per_v;
    real knee_v;
    real limit_v;

    // trim DAC and comparator 0
    real trim_step_v;
    real offset0_v;

    // Bit weights of the DAC in steps, binary unless the parameter file gives
    // trim_weight0 to trim_weight5, as the parts of make model-spread do.
    real trim_weight [BITS];

    // flash
    real tap_v [TAPS];
    real offset_v [TAPS];

    // parameter file
    string path;
    bit [SCALARS+2*TAPS-1:0] found = '0;
    bit loaded = 0;
    string scalar_names [SCALARS] = '{"det_zero_v", "det_slope_v_mw", "det_curve_per_mw",
                                      "tau1_ns", "tau2_ns", "vrefl", "dda_offset_v",
                                      "dda_gain", "dda_curve_per_v", "knee_v", "limit_v",
                                      "trim_step_v", "offset0_v"};

    function automatic void take(input string name, input real value);
        int index = -1;
        for (int i = 0; i < BITS; i++)
            if (name == $sformatf("trim_weight%0d", i)) begin
                trim_weight[i] = value;
                return;
            end
        for (int i = 0; i < SCALARS; i++)
            if (name == scalar_names[i]) index = i;
        for (int i = 0; i < TAPS; i++) begin
            if (name == $sformatf("tap%0d_v", i + 1)) index = SCALARS + i;
            if (name == $sformatf("offset%0d_v", i + 1)) index = SCALARS + TAPS + i;
        end
        case (index)
            -1: $fatal(1, "witlev_model: %s: unknown parameter %s", path, name);
            0: det_zero_v = value;
            1: det_slope_v_mw = value;
            2: det_curve_per_mw = value;
            3: tau1_ns = value;
            4: tau2_ns = value;
            5: vrefl = value;
            6: dda_offset_v = value;
            7: dda_gain = value;
            8: dda_curve_per_v = value;
            9: knee_v = value;
            10: limit_v = value;
            11: trim_step_v = value;
            12: offset0_v = value;
            default:
                if (index < SCALARS + TAPS) tap_v[index - SCALARS] = value;
                else offset_v[index - SCALARS - TAPS] = value;
        endcase
        found[index] = 1;
    endfunction

    function automatic string missing_names();
        string list = "";
        for (int i = 0; i < SCALARS; i++)
            if (!found[i]) list = {list, " ", scalar_names[i]};
        for (int i = 0; i < TAPS; i++) begin
            if (!found[SCALARS + i]) list = {list, $sformatf(" tap%0d_v", i + 1)};
            if (!found[SCALARS + TAPS + i]) list = {list, $sformatf(" offset%0d_v", i + 1)};
        end
        return list;
    endfunction

    initial begin
        int file;
        int line_number;
        int fields;
        string line;
        string name;
        string rest;
        real value;

        for (int i = 0; i < BITS; i++)
            trim_weight[i] = 2.0 ** i;
        path = PARAMS;
        void'($value$plusargs("params=%s", path));
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "witlev_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            line = strip_comment(line);
            if (blank(line)) continue;
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields != 2)
                $fatal(1, "witlev_model: %s line %0d does not read as a name and a number",
                       path, line_number);
            if (value != value)
                $fatal(1, "witlev_model: %s line %0d: %s is not a number", path, line_number, name);
            take(name, value);
        end
        $fclose(file);
        if (found != '1)
            $fatal(1, "witlev_model: %s lacks%s", path, missing_names());
        if (tau1_ns <= 0.0 || tau2_ns <= 0.0)
            $fatal(1, "witlev_model: %s: time constants must be positive", path);
        if (knee_v > limit_v)
            $fatal(1, "witlev_model: %s: the knee lies above the limit", path);
        if (STEP_NS <= 0.0)
            $fatal(1, "witlev_model: STEP_NS must be positive");
        loaded = 1;
    end

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i-1);
        return line;
    endfunction

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                return 0;
        return 1;
    endfunction

    // detector, P in mW
    function automatic real detector(input real dbm);
        real power_mw;
        power_mw = 10.0 ** (dbm / 10.0);
        return det_zero_v + det_slope_v_mw * power_mw * (1.0 + det_curve_per_mw * power_mw);
    endfunction

    // trim DAC: sign-magnitude, half a step against the sign
    function automatic real trim_v(input logic [6:0] code, input logic half_on);
        real units;
        units = half_on ? -0.5 : 0.0;
        for (int i = 0; i < BITS; i++)
            if (code[i]) units += trim_weight[i];
        return (code[6] ? -1.0 : 1.0) * units * trim_step_v;
    endfunction

    // DDA, bending from its knee into its limit
    function automatic real amplifier(input real difference_v, input real trim_offset_v);
        real out;
        real width;
        out = vrefl + dda_offset_v + trim_offset_v
              + dda_gain * difference_v * (1.0 + dda_curve_per_v * difference_v);
        if (out <= knee_v) return out;
        if (knee_v == limit_v) return limit_v;
        width = limit_v - knee_v;
        return knee_v + width * $tanh((out - knee_v) / width);
    endfunction

    // two real poles between them
    real target;
    real first;
    real second;
    real decay1;
    real decay2;
    real trim_offset_v;
    logic [7:0] trim_applied = 'x;

    // The state starts settled at the input of time 0. The wait for the
    // inactive region lets a bench set power_dbm at time 0 first.
    initial begin
        wait (loaded);
        #0;
        decay1 = $exp(-STEP_NS / tau1_ns);
        decay2 = $exp(-STEP_NS / tau2_ns);
        target = detector(power_dbm);
        first = target;
        second = target;
        forever begin
            // trim offset, worked out again only when the code changes
            if ({half, trim} !== trim_applied) begin
                trim_applied = {half, trim};
                trim_offset_v = trim_v(trim, half);
            end
            out_v = amplifier(second, trim_offset_v);
            #(STEP_NS);
            target = detector(power_dbm);
            first = target + (first - target) * decay1;
            second = first + (second - first) * decay2;
        end
    end

    // comparators
    always @(posedge clk) begin
        for (int i = 0; i < TAPS; i++)
            therm[i] <= (out_v > tap_v[i] + offset_v[i]);
        t0 <= (out_v > vrefl + offset0_v);
    end

endmodule
