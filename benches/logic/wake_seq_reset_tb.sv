// ---------------------------------------------------------------------------
// wake_seq_reset_tb.sv   wake_seq outputs known after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One starting condition, then an rst_n pulse
module reset_case #(
    parameter bit LARGE_CAP  = 1'b0,
    parameter bit CLOCK_RUNS = 1'b1,
    parameter bit EN_LEVEL   = 1'b0,
    parameter bit VDD_LEVEL  = 1'b1
) (
    output int unknown
);

    localparam real PERIOD      = 50.0;
    localparam real DRIVEN      = 10.0;
    localparam real RESET_START = 120.0;
    localparam real RESET_END   = 320.0;
    localparam real RUN_END     = 4000.0;
    localparam real SAMPLE_STEP = 10.0;

    logic clk    = 1'b0;
    logic rst_n;
    logic en;
    logic vdd_ok;
    logic bias_en, amp_en, pass_en, ready;

    wake_seq #(.LARGE_CAP(LARGE_CAP)) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .vdd_ok  (vdd_ok),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .pass_en (pass_en),
        .ready   (ready)
    );

    // Clock
    initial if (CLOCK_RUNS) forever #(PERIOD / 2) clk = ~clk;

    // Inputs start unknown and are driven a little later, as at power-up. Driven
    // from time 0, a low en or vdd_ok gives clear_n no edge, and with the clock
    // stopped the RTL would then never clear, although silicon clears on the level.
    initial begin
        #(DRIVEN);
        rst_n  = 1'b1;
        en     = EN_LEVEL;
        vdd_ok = VDD_LEVEL;

        #(RESET_START - DRIVEN) rst_n = 1'b0;
        #(RESET_END - RESET_START) rst_n = 1'b1;
    end

    // Each output counts once if it is ever x or z after rst_n falls
    logic [3:0] seen;

    task automatic report(input int index, input string name);
        if (seen[index])
            $display("reset: %s unknown with clock %s, en %0b, vdd_ok %0b",
                     name, CLOCK_RUNS ? "running" : "stopped", EN_LEVEL, VDD_LEVEL);
    endtask

    initial begin
        seen    = '0;
        unknown = -1;
        #(RESET_START + 1.0);
        while ($realtime < RUN_END) begin
            seen = seen | {$isunknown(ready), $isunknown(pass_en), $isunknown(amp_en), $isunknown(bias_en)};
            #(SAMPLE_STEP);
        end
        report(0, "bias_en");
        report(1, "amp_en");
        report(2, "pass_en");
        report(3, "ready");
        unknown = $countones(seen);
    end

endmodule

// LARGE_CAP = 1 tests the sequencer built for the large-capacitor variant
module wake_seq_reset_tb #(
    parameter bit LARGE_CAP = 1'b0
);

    localparam int CASES = 8;

    int unknown [CASES];

    // Clock running or stopped, en and vdd_ok high or low
    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : starts
            reset_case #(
                .LARGE_CAP  (LARGE_CAP),
                .CLOCK_RUNS ((index / 4) % 2),
                .EN_LEVEL   ((index / 2) % 2),
                .VDD_LEVEL  (index % 2)
            ) start (
                .unknown (unknown[index])
            );
        end
    endgenerate

    initial begin
        int total;

        #5000;
        total = 0;
        for (int i = 0; i < CASES; i++) begin
            if (unknown[i] < 0) begin
                $display("reset: starting condition %0d did not finish", i);
                $fatal(1);
            end
            total += unknown[i];
        end
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
