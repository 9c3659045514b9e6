// ---------------------------------------------------------------------------
// wake_tb.sv   sequenced wake of the model, as in wake.sp
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wake_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real END_NS    = 2500.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic en    = 1'b0;
    logic bias_en;
    logic amp_en;
    logic pass_en;
    logic ready;
    logic vdd_ok;

    real vdd;
    real dvdd;
    real iload;
    real vout;

    wake_seq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .vdd_ok  (vdd_ok),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .pass_en (pass_en),
        .ready   (ready)
    );

    ldo_model ldo (
        .en      (en),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .pass_en (pass_en),
        .vdd     (vdd),
        .iload   (iload),
        .vout    (vout),
        .vdd_ok  (vdd_ok)
    );

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Edges sit at the 50% points of the deck's 1 ns source ramps: clock
    // rising at 0.5 ns, rst_n low from 20.5 to 80.5 ns, en rising at 202.5 ns.

    string wave_path;
    int    wave;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("dvdd=%f", dvdd) ||
            !$value$plusargs("iload=%f", iload) || !$value$plusargs("wave=%s", wave_path))
            $fatal(1, "wake_tb: +vdd, +dvdd, +iload and +wave are all needed");
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "wake_tb: cannot write %s", wave_path);
    end

    initial begin
        #0.5;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        #20.5  rst_n = 1'b0;
        #60.0  rst_n = 1'b1;
        #122.0 en    = 1'b1;
    end

    // -----------------------------------------------------------------------
    // Waveform, in the layout of ngspice wrdata
    // -----------------------------------------------------------------------

    initial begin
        #0.1;
        $fdisplay(wave, "time v(en) v(ready) v(vout)");
        for (int step = 0; step <= int'(END_NS); step++) begin
            #(step == 0 ? 0.0 : 1.0);
            $fdisplay(wave, "%.10e %.10e %.10e %.10e", $realtime * 1e-9,
                      en ? dvdd : 0.0, ready ? dvdd : 0.0, vout);
        end
        $fclose(wave);
        $display("model_psrr_10k_db = %.5g", ldo.rejection_db(1.0e4));
        $finish;
    end

endmodule
