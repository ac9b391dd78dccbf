`timescale 1ns/1ps

// Real-number model of the Witlev path from RFIN to the comparator outputs.
// The input power is turned into OUT by the static conversion of the DDA,
// passed through two real poles integrated with a fixed step, and clipped at
// the output limit. Each comparator decides on the rising clock edge against
// its tap plus its own offset. Every number comes from the parameter file,
// which the model bench fits from block simulations at one corner.
module witlev_model #(parameter string PARAMS = "build/model/tt.params") (
    input  real        power_dbm,
    input  logic       clk,
    output logic [6:0] therm,
    output real        out_v
);

    localparam real STEP_NS = 0.05;
    localparam int  TAPS = 7;

    // parameters of the path
    real vrefl;
    real zero_v;
    real slope_v_mw;
    real curve_per_mw;
    real tau1_ns;
    real tau2_ns;
    real limit_v;
    real tap_v [TAPS];
    real offset_v [TAPS];

    // parameter file
    string path;
    bit [2*TAPS+6:0] found = '0;
    bit loaded = 0;

    function automatic void take(input string name, input real value);
        bit known = 1;
        if (name == "vrefl") begin vrefl = value; found[0] = 1; end
        else if (name == "zero_v") begin zero_v = value; found[1] = 1; end
        else if (name == "slope_v_mw") begin slope_v_mw = value; found[2] = 1; end
        else if (name == "curve_per_mw") begin curve_per_mw = value; found[3] = 1; end
        else if (name == "tau1_ns") begin tau1_ns = value; found[4] = 1; end
        else if (name == "tau2_ns") begin tau2_ns = value; found[5] = 1; end
        else if (name == "limit_v") begin limit_v = value; found[6] = 1; end
        else known = 0;
        for (int i = 1; i <= TAPS; i++) begin
            if (name == $sformatf("tap%0d_v", i)) begin
                tap_v[i-1] = value;
                found[6+i] = 1;
                known = 1;
            end
            if (name == $sformatf("offset%0d_v", i)) begin
                offset_v[i-1] = value;
                found[6+TAPS+i] = 1;
                known = 1;
            end
        end
        if (!known) $fatal(1, "witlev_model: %s: unknown parameter %s", path, name);
    endfunction

    function automatic string missing_names();
        string names[7] = '{"vrefl", "zero_v", "slope_v_mw", "curve_per_mw",
                            "tau1_ns", "tau2_ns", "limit_v"};
        string list = "";
        for (int i = 0; i < 7; i++)
            if (!found[i]) list = {list, " ", names[i]};
        for (int i = 1; i <= TAPS; i++) begin
            if (!found[6+i]) list = {list, $sformatf(" tap%0d_v", i)};
            if (!found[6+TAPS+i]) list = {list, $sformatf(" offset%0d_v", i)};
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

    // static conversion, P in mW
    function automatic real conversion(input real dbm);
        real power_mw;
        power_mw = 10.0 ** (dbm / 10.0);
        return vrefl + zero_v + slope_v_mw * power_mw * (1.0 + curve_per_mw * power_mw);
    endfunction

    // two real poles
    real target;
    real first;
    real second;
    real decay1;
    real decay2;

    // The state starts settled at the input of time 0. The wait for the
    // inactive region lets a bench set power_dbm at time 0 first.
    initial begin
        wait (loaded);
        #0;
        decay1 = $exp(-STEP_NS / tau1_ns);
        decay2 = $exp(-STEP_NS / tau2_ns);
        target = conversion(power_dbm);
        first = target;
        second = target;
        forever begin
            out_v = (second > limit_v) ? limit_v : second;
            #(STEP_NS);
            target = conversion(power_dbm);
            first = target + (first - target) * decay1;
            second = first + (second - first) * decay2;
        end
    end

    // comparators
    always @(posedge clk) begin
        for (int i = 0; i < TAPS; i++)
            therm[i] <= (out_v > tap_v[i] + offset_v[i]);
    end

endmodule
