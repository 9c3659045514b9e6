// ---------------------------------------------------------------------------
// wake_seq_cosim.sv   wake_seq with vector ports for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its first node to the most significant bit of a vector, so the
// instance lists [vdd_ok en rst_n clk] and [ready pass_en amp_en bias_en] in this order.
// LARGE_CAP is set by the build of the large-capacitor variant (Makefile).
module wake_seq_cosim #(
    parameter bit LARGE_CAP = 1'b0
) (
    input  logic [3:0] din,
    output logic [3:0] dout
);

    wake_seq #(.LARGE_CAP(LARGE_CAP)) sequencer (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .en      (din[2]),
        .vdd_ok  (din[3]),
        .bias_en (dout[0]),
        .amp_en  (dout[1]),
        .pass_en (dout[2]),
        .ready   (dout[3])
    );

endmodule
