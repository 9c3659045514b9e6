// ---------------------------------------------------------------------------
// detector_tb.sv   model's vdd-good detector under en and vdd steps
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module detector_tb;

    logic en    = 1'b0;
    real  vdd   = 3.3;
    real  iload = 1.0e-3;
    real  vout;
    logic vdd_ok;

    ldo_model model (
        .en      (en),
        .bias_en (1'b0),
        .amp_en  (1'b0),
        .pass_en (1'b0),
        .vdd     (vdd),
        .iload   (iload),
        .vout    (vout),
        .vdd_ok  (vdd_ok)
    );

    always @(vdd_ok)
        $display("vdd_ok %0d at %0.3f", vdd_ok, $realtime);

    // Steps in ns, with the supply levels around thresholds of 2.7 and 2.8 V
    initial begin
        #100 en  = 1'b1;
        #400 vdd = 2.75;
        #100 vdd = 2.65;
        #100 vdd = 2.75;
        #100 vdd = 2.85;
        #100 en  = 1'b0;

        // start cut short, then a full one
        #100 en  = 1'b1;
        #20  en  = 1'b0;
        #80  en  = 1'b1;

        // start with vdd low, then vdd back
        #200 en  = 1'b0;
        vdd = 2.5;
        #100 en  = 1'b1;
        #200 vdd = 2.9;

        #100 $finish;
    end

endmodule
