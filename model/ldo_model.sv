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
    real amp_start_s;
    real gate_drop_v;
    real gate_slew_v_per_s;
    real soft_start_tau_s;
    real track_tau_s;
    real ok_start_s;
    real vdd_fall_v;
    real vdd_rise_v;
    real rejection_zero_hz;
    real rejection_peak_hz;
    real rejection_q;

    localparam int COUNT = 18;

    string names [COUNT] = '{
        "vdd_v", "vref_v", "divider_ratio", "offset_v", "load_reg_ohm", "line_gain",
        "ref_start_s", "amp_start_s", "gate_drop_v", "gate_slew_v_per_s",
        "soft_start_tau_s", "track_tau_s", "ok_start_s", "vdd_fall_v", "vdd_rise_v",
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
        amp_start_s       = values[7];
        gate_drop_v       = values[8];
        gate_slew_v_per_s = values[9];
        soft_start_tau_s  = values[10];
        track_tau_s       = values[11];
        ok_start_s        = values[12];
        vdd_fall_v        = values[13];
        vdd_rise_v        = values[14];
        rejection_zero_hz = values[15];
        rejection_peak_hz = values[16];
        rejection_q       = values[17];

        if (divider_ratio <= 0.0 || gate_slew_v_per_s <= 0.0 || soft_start_tau_s <= 0.0 ||
            track_tau_s <= 0.0 || ok_start_s <= 0.0 || rejection_zero_hz <= 0.0 ||
            rejection_peak_hz <= 0.0 || rejection_q <= 0.0)
            $fatal(1, "ldo_model: %s: a ratio, slew, time constant or frequency is not positive", path);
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
    real t_amp;
    real t_pass;

    always @(posedge bias_en) t_bias = $realtime * 1e-9;
    always @(posedge amp_en)  t_amp  = $realtime * 1e-9;
    always @(posedge pass_en) t_pass = $realtime * 1e-9;

    // -----------------------------------------------------------------------
    // Wake and regulation
    // -----------------------------------------------------------------------
    // The gate slews only once the reference and the amplifier have started,
    // and vout stays at 0 V until the gate reaches its drive at 1 mA. vout
    // then follows the soft start through a lag of track_tau_s, which was
    // taken with the load-edge boost biased, because the boost resists the
    // ramp and slows the wake most at slow-cold.

    real now;
    real t_drive;
    real t_on;
    real target;

    initial vout = 0.0;

    always #(STEP_NS) begin
        now = $realtime * 1e-9;

        if (!(bias_en && amp_en && pass_en)) begin
            vout = 0.0;
        end else begin
            t_drive = t_pass;
            if (t_amp + amp_start_s > t_drive)
                t_drive = t_amp + amp_start_s;
            if (t_bias + ref_start_s > t_drive)
                t_drive = t_bias + ref_start_s;
            t_on = t_drive + gate_drop_v / gate_slew_v_per_s;

            if (now < t_on) begin
                vout = 0.0;
            end else begin
                target = static_vout(vdd, iload) * (1.0 - $exp(-(now - t_pass) / soft_start_tau_s));
                vout   = target + (vout - target) * $exp(-STEP_NS * 1e-9 / track_tau_s);
            end
        end
    end

endmodule
