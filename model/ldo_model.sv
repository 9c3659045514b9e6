// ---------------------------------------------------------------------------
// ldo_model.sv   real-number model of the regulator
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ldo_model (
    input  logic en,
    input  logic bias_en,
    input  logic amp_en,
    input  logic pass_en,
    input  real  vdd,
    input  real  iload,
    output real  vout,
    output logic vdd_ok
);

    localparam real STEP_NS = 1.0;

    // -----------------------------------------------------------------------
    // Parameters, read from +model_params=FILE
    // -----------------------------------------------------------------------

    real vdd_v;
    real vref_v;
    real divider_ratio;
    real offset_v;
    real load_reg_ohm;
    real line_gain;
    real ref_start_s;
    real ramp_s;
    real track_tau_s;
    real ok_start_s;
    real vdd_fall_v;
    real vdd_rise_v;
    real rejection_zero_hz;
    real rejection_peak_hz;
    real rejection_q;

    localparam int COUNT = 15;

    string names [COUNT] = '{
        "vdd_v", "vref_v", "divider_ratio", "offset_v", "load_reg_ohm", "line_gain",
        "ref_start_s", "ramp_s", "track_tau_s", "ok_start_s", "vdd_fall_v", "vdd_rise_v",
        "rejection_zero_hz", "rejection_peak_hz", "rejection_q"
    };

    // The reader needs spaces around '=', so that a line with anything left
    // over (a unit, a second value) fails instead of being half read.
    task automatic read_params(input string path);
        int    file;
        int    number;
        int    words;
        int    index;
        string line;
        string name;
        string rest;
        real   value;
        real   values [COUNT];
        bit    seen [COUNT];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ldo_model: cannot open parameter file '%s'", path);

        foreach (seen[i])
            seen[i] = 1'b0;

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end

            rest  = "";
            words = $sscanf(line, "%s = %f %s", name, value, rest);
            if (words <= 0)
                continue;
            if (words != 2 || value != value)
                $fatal(1, "ldo_model: %s:%0d: not 'name = number': %s", path, number, line);

            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "ldo_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index])
                $fatal(1, "ldo_model: %s:%0d: %s given twice", path, number, name);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(file);

        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "ldo_model: %s: no %s", path, names[i]);

        vdd_v             = values[0];
        vref_v            = values[1];
        divider_ratio     = values[2];
        offset_v          = values[3];
        load_reg_ohm      = values[4];
        line_gain         = values[5];
        ref_start_s       = values[6];
        ramp_s            = values[7];
        track_tau_s       = values[8];
        ok_start_s        = values[9];
        vdd_fall_v        = values[10];
        vdd_rise_v        = values[11];
        rejection_zero_hz = values[12];
        rejection_peak_hz = values[13];
        rejection_q       = values[14];

        if (divider_ratio <= 0.0 || ref_start_s < 0.0 || ramp_s <= 0.0 || track_tau_s <= 0.0 ||
            ok_start_s <= 0.0 || rejection_zero_hz <= 0.0 || rejection_peak_hz <= 0.0 ||
            rejection_q <= 0.0)
            $fatal(1, "ldo_model: %s: a ratio, time or frequency is not positive", path);
        if (vdd_fall_v <= 0.0 || vdd_rise_v <= vdd_fall_v)
            $fatal(1, "ldo_model: %s: vdd_fall_v must be positive and below vdd_rise_v", path);
    endtask

    // loaded is set with a nonblocking write, so that the detector's first
    // look at vdd comes after the bench has set it at time 0.
    bit loaded = 1'b0;

    initial begin
        string path;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "ldo_model: no +model_params=FILE");
        read_params(path);
        loaded <= 1'b1;
    end

    // -----------------------------------------------------------------------
    // Supply rejection
    // -----------------------------------------------------------------------

    // vout / vdd falls from line_gain above the loop's zero and peaks at the
    // pole pair where the loop gain runs out
    function automatic real rejection_db(real f_hz);
        real rise;
        real x;
        real numerator;
        real denominator;
        rise        = f_hz / rejection_zero_hz;
        x           = f_hz / rejection_peak_hz;
        numerator   = 1.0 + rise * rise;
        denominator = (1.0 - x * x) * (1.0 - x * x) + (x / rejection_q) * (x / rejection_q);
        return -20.0 * $log10((line_gain < 0.0 ? -line_gain : line_gain) * $sqrt(numerator / denominator));
    endfunction

    // -----------------------------------------------------------------------
    // Static output
    // -----------------------------------------------------------------------

    function automatic real static_vout(real supply, real load);
        return vref_v / divider_ratio + offset_v + load_reg_ohm * load + line_gain * (supply - vdd_v);
    endfunction

    // -----------------------------------------------------------------------
    // vdd-good detector
    // -----------------------------------------------------------------------
    // The comparator acts at once on vdd. Only the start from en takes
    // ok_start_s, so vdd returning above vdd_rise_v with en high sets vdd_ok
    // without a delay.

    bit supply_good  = 1'b0;
    int en_edges     = 0;
    int started_edge = -1;

    always @(vdd or loaded)
        if (loaded) begin
            if (vdd >= vdd_rise_v)
                supply_good = 1'b1;
            else if (vdd < vdd_fall_v)
                supply_good = 1'b0;
        end

    // Every en edge is counted, so a start still pending when en falls is
    // ignored when it lands.
    always @(en) begin
        en_edges++;
        if (en)
            started_edge <= #(ok_start_s * 1.0e9) en_edges;
    end

    assign vdd_ok = en && supply_good && started_edge == en_edges;

    // -----------------------------------------------------------------------
    // Enable edges
    // -----------------------------------------------------------------------

    real t_bias;
    real t_pass;

    always @(posedge bias_en) t_bias = $realtime * 1e-9;
    always @(posedge pass_en) t_pass = $realtime * 1e-9;

    // -----------------------------------------------------------------------
    // Wake and regulation
    // -----------------------------------------------------------------------
    // The soft start ramps vref_ss linearly from pass_en, or from the
    // reference's start if that comes later, and reaches vref after ramp_s.
    // vout follows 2 x vref_ss through a first-order lag of track_tau_s.

    real now;
    real t_ramp;
    real ramp;
    real target;

    initial vout = 0.0;

    always #(STEP_NS) begin
        now = $realtime * 1e-9;

        if (!(bias_en && amp_en && pass_en)) begin
            vout = 0.0;
        end else begin
            t_ramp = t_pass;
            if (t_bias + ref_start_s > t_ramp)
                t_ramp = t_bias + ref_start_s;

            ramp = (now - t_ramp) / ramp_s;
            if (ramp < 0.0)
                ramp = 0.0;
            else if (ramp > 1.0)
                ramp = 1.0;

            target = static_vout(vdd, iload) * ramp;
            vout   = target + (vout - target) * $exp(-STEP_NS * 1e-9 / track_tau_s);
        end
    end

endmodule
