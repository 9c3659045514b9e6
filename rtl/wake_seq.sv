// ---------------------------------------------------------------------------
// wake_seq.sv   regulator wake sequencer, 20 MHz
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module wake_seq #(
    parameter int HOLD_CYCLES          = 2,
    parameter int RELEASE_CYCLES       = 16,
    parameter int RELEASE_CYCLES_LARGE = 40,
    parameter bit LARGE_CAP            = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic vdd_ok,
    output logic bias_en,
    output logic amp_en,
    output logic pass_en,
    output logic ready
);

    typedef enum logic [2:0] {
        OFF     = 3'b000,
        HOLD    = 3'b001,
        RELEASE = 3'b011,
        READY   = 3'b111
    } state_t;

    // The large-capacitor build settles later behind its output bank.
    localparam int RELEASE_COUNT = LARGE_CAP ? RELEASE_CYCLES_LARGE : RELEASE_CYCLES;
    localparam int LONGEST       = (HOLD_CYCLES > RELEASE_COUNT) ? HOLD_CYCLES : RELEASE_COUNT;
    localparam int COUNT_WIDTH   = $clog2(LONGEST + 1);

    typedef logic [COUNT_WIDTH-1:0] count_t;

    // The reference and the amplifier start from en itself, without waiting
    // for the synchroniser, because their start is the longest analog step.
    assign bias_en = rst_n & en;
    assign amp_en  = bias_en;

    // en low clears everything without a clock, so power-down works with clk stopped.
    // vdd_ok low (vdd below range) clears the counted steps the same way, so a
    // supply dip runs the release again, soft start included, once vdd is back.
    logic clear_n;
    assign clear_n = rst_n & en & vdd_ok;

    // en synchroniser
    logic [1:0] sync;
    logic       en_sync;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign en_sync = sync[1];

    // Step sequencing
    state_t state, state_next;
    count_t count, count_next;

    always_comb begin
        state_next = state;
        count_next = count - count_t'(1);

        case (state)
            OFF: begin
                count_next = count;
                if (en_sync) begin
                    state_next = HOLD;
                    count_next = count_t'(HOLD_CYCLES - 1);
                end
            end

            HOLD:
                if (count == '0) begin
                    state_next = RELEASE;
                    count_next = count_t'(RELEASE_COUNT - 1);
                end

            RELEASE:
                if (count == '0) begin
                    state_next = READY;
                    count_next = '0;
                end

            READY:
                count_next = '0;

            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    assign ready   = state[2];
    assign pass_en = state[1];

endmodule
