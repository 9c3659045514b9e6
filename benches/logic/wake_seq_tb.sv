// ---------------------------------------------------------------------------
// wake_seq_tb.sv   self-checking sequencer bench around ldo_model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// LARGE_CAP = 1 runs the bench on the sequencer built for the large-capacitor
// variant, whose release is RELEASE_CYCLES_LARGE cycles.
module wake_seq_tb #(
    parameter bit LARGE_CAP = 1'b0
);

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------

    localparam int  HOLD_CYCLES    = 2;
    localparam int  RELEASE_CYCLES = 16;
    localparam real BAND           = 0.01;
    localparam real SAMPLE_NS      = 5.0;
    localparam real SETTLE_NS      = 2500.0;
    localparam int  REWAKE_CYCLES  = 4;

    // Output codes (ready pass_en amp_en bias_en)
    localparam logic [3:0] CODE_OFF     = 4'b0000;
    localparam logic [3:0] CODE_BIASED  = 4'b0011;
    localparam logic [3:0] CODE_RELEASE = 4'b0111;
    localparam logic [3:0] CODE_READY   = 4'b1111;

    // Sequencer states
    localparam logic [2:0] OFF     = 3'b000;
    localparam logic [2:0] HOLD    = 3'b001;
    localparam logic [2:0] RELEASE = 3'b011;
    localparam logic [2:0] READY   = 3'b111;

    real   clk_mhz = 20.0;
    real   vdd     = 3.3;
    real   iload   = 1.0e-3;
    string tests   = "all";
    real   period;

    // Release of the build under test. The large variant's count is
    // provisional and kept in the RTL alone, so the bench reads it from the
    // sequencer's parameter and checks that the build counts it and that it
    // is longer than the base release; the settled base counts above are the
    // bench's own.
    int release_cycles = RELEASE_CYCLES;
    int release_seen   = -1;

    // -----------------------------------------------------------------------
    // Sequencer and model
    // -----------------------------------------------------------------------

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic en     = 1'b0;
    logic vdd_ok = 1'b1;
    logic bias_en, amp_en, pass_en, ready;
    real  vout;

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

    // The bench drives the sequencer's vdd_ok itself, so the model's own
    // detector output is left open.
    ldo_model model (
        .en      (en),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .pass_en (pass_en),
        .vdd     (vdd),
        .iload   (iload),
        .vout    (vout),
        .vdd_ok  ()
    );

    logic [3:0] code;
    assign code = {ready, pass_en, amp_en, bias_en};

    // -----------------------------------------------------------------------
    // Clock, stopped low while clock_on is cleared
    // -----------------------------------------------------------------------

    bit clock_on = 1'b1;

    initial begin
        void'($value$plusargs("clk_mhz=%f", clk_mhz));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("tests=%s", tests));
        period = 1000.0 / clk_mhz;
        forever begin
            #(period / 2);
            clk = clock_on ? ~clk : 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Failures
    // -----------------------------------------------------------------------

    int    failures = 0;
    string test     = "start";

    task automatic fail(input string message);
        failures++;
        $display("logic: %s: %s (at %0.1f ns)", test, message, $realtime);
    endtask

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    // Edge times of each output
    realtime rise_time [4];
    realtime fall_time [4];

    initial for (int i = 0; i < 4; i++) begin
        rise_time[i] = -1.0;
        fall_time[i] = -1.0;
    end

    always @(posedge bias_en) rise_time[0] = $realtime;
    always @(posedge amp_en)  rise_time[1] = $realtime;
    always @(posedge pass_en) rise_time[2] = $realtime;
    always @(posedge ready)   rise_time[3] = $realtime;
    always @(negedge bias_en) fall_time[0] = $realtime;
    always @(negedge amp_en)  fall_time[1] = $realtime;
    always @(negedge pass_en) fall_time[2] = $realtime;
    always @(negedge ready)   fall_time[3] = $realtime;

    // Entry into HOLD, which no output shows
    realtime hold_time = -1.0;

    always @(dut.state)
        if (dut.state === HOLD)
            hold_time = $realtime;

    // Legal codes only, once the first reset has cleared the state. The code
    // is read 1 ps after it changes, because amp_en follows bias_en through a
    // second assignment and so one delta cycle later.
    bit watching = 1'b0;

    always @(code) begin
        #0.001;
        if (watching && code !== CODE_OFF && code !== CODE_BIASED && code !== CODE_RELEASE &&
            code !== CODE_READY)
            fail($sformatf("illegal output code %b (ready pass_en amp_en bias_en)", code));
    end

    // vout while ready is high, judged once the final value is known
    real vout_final = 0.0;
    real vout_ready_low, vout_ready_high;
    bit  ready_seen = 1'b0;

    always @(posedge ready) begin
        vout_ready_low  = vout;
        vout_ready_high = vout;
        ready_seen      = 1'b1;
    end

    always #(SAMPLE_NS) begin
        if (ready === 1'b1) begin
            if (vout < vout_ready_low)  vout_ready_low  = vout;
            if (vout > vout_ready_high) vout_ready_high = vout;
        end
    end

    task automatic check_ready_band();
        real low_limit  = vout_final * (1.0 - BAND);
        real high_limit = vout_final * (1.0 + BAND);
        if (!ready_seen)
            return;
        if (vout_ready_low < low_limit)
            fail($sformatf("ready high with vout at %0.4f V, below %0.4f V", vout_ready_low, low_limit));
        if (vout_ready_high > high_limit)
            fail($sformatf("ready high with vout at %0.4f V, above %0.4f V", vout_ready_high, high_limit));
        ready_seen = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    // Move to a point a third of a period after a rising clock edge, away from
    // both edges, so that an asynchronous input never races the clock.
    task automatic off_edge();
        @(posedge clk);
        #(period / 3);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #(period / 3);
    endtask

    // First rise of an output after a given time, or -1 after the limit
    task automatic wait_rise(input int index, input realtime after, input realtime limit,
                             output realtime instant);
        while (rise_time[index] <= after && $realtime < after + limit)
            #1;
        instant = (rise_time[index] > after) ? rise_time[index] : -1.0;
    endtask

    function automatic bit near(input realtime measured, input real expected, input real tolerance);
        return (measured - expected) < tolerance && (expected - measured) < tolerance;
    endfunction

    // Step lengths within a hundredth of a cycle, which absorbs the clock's
    // rounding to whole picoseconds
    function automatic bit lasts(input realtime measured, input int count);
        return near(measured, count * period, period / 100);
    endfunction

    // Full sequence from the release of the last clearing input at start.
    // bias_en and amp_en rise at that instant unless they were already high.
    task automatic check_sequence(input realtime start, input bit biased);
        realtime t_hold, t_pass, t_ready;
        realtime limit = (HOLD_CYCLES + release_cycles + 10) * period;

        if (biased) begin
            if (bias_en !== 1'b1 || amp_en !== 1'b1)
                fail($sformatf("bias_en %b and amp_en %b at the start, not high", bias_en, amp_en));
        end else begin
            #0.001;
            if (!near(rise_time[0], start, 0.001) || !near(rise_time[1], start, 0.001))
                fail($sformatf("bias_en and amp_en rose %0.3f and %0.3f ns after the start, not with it",
                               rise_time[0] - start, rise_time[1] - start));
        end

        while (hold_time <= start && $realtime < start + 10 * period)
            #1;
        t_hold = hold_time;
        if (t_hold <= start) begin
            fail("HOLD never began");
            return;
        end
        if (t_hold - start <= 2 * period || t_hold - start > 3 * period + period / 100)
            fail($sformatf("HOLD began %0.2f cycles after the start, not 2 to 3",
                           (t_hold - start) / period));

        wait_rise(2, t_hold, limit, t_pass);
        if (t_pass < 0) begin
            fail("pass_en never rose");
            return;
        end
        if (!lasts(t_pass - t_hold, HOLD_CYCLES))
            fail($sformatf("HOLD lasted %0.2f cycles, not %0d", (t_pass - t_hold) / period, HOLD_CYCLES));

        wait_rise(3, t_pass, limit, t_ready);
        if (t_ready < 0) begin
            fail("ready never rose");
            return;
        end
        release_seen = $rtoi((t_ready - t_pass) / period + 0.5);
        if (!lasts(t_ready - t_pass, release_cycles))
            fail($sformatf("RELEASE lasted %0.2f cycles, not %0d", (t_ready - t_pass) / period, release_cycles));
        if (code !== CODE_READY)
            fail($sformatf("outputs %b after the sequence, not all high", code));
    endtask

    // Code once a clearing input is low. bias_en and amp_en stay high while
    // vdd_ok alone is low.
    function automatic logic [3:0] cleared_code(input string cause);
        return (cause == "vdd_ok") ? CODE_BIASED : CODE_OFF;
    endfunction

    // Every output that was high and must fall falls in the same time step
    // as the cause, and the counted states clear
    task automatic check_cleared(input string cause, input logic [3:0] previous, input realtime instant);
        logic [3:0] expected = cleared_code(cause);
        if (code !== expected) begin
            fail($sformatf("outputs %b after %s fell, not %b", code, cause, expected));
            return;
        end
        for (int i = 0; i < 4; i++) begin
            if (previous[i] && !expected[i] && !near(fall_time[i], instant, 0.001))
                fail($sformatf("output %0d fell %0.3f ns after %s", i, fall_time[i] - instant, cause));
        end
        if (dut.state !== OFF || dut.count !== '0 || dut.sync !== 2'b00)
            fail($sformatf("state %b, count %0d, synchroniser %b after %s fell, not OFF",
                           dut.state, dut.count, dut.sync, cause));
    endtask

    // Outputs stay cleared for a number of cycles
    task automatic hold_low(input string cause, input int count);
        repeat (count) begin
            @(posedge clk);
            #(period / 3);
            if (code !== cleared_code(cause) || dut.state !== OFF) begin
                fail($sformatf("outputs %b, state %b while %s is low", code, dut.state, cause));
                return;
            end
        end
    endtask

    // Inputs that clear the sequencer
    typedef enum int {EN, VDD_OK, RST_N} cause_t;

    function automatic string cause_name(input cause_t cause);
        case (cause)
            EN:      return "en";
            VDD_OK:  return "vdd_ok";
            default: return "rst_n";
        endcase
    endfunction

    task automatic set_cause(input cause_t cause, input logic level);
        case (cause)
            EN:      en     = level;
            VDD_OK:  vdd_ok = level;
            default: rst_n  = level;
        endcase
    endtask

    // Cycles from en to the middle of a state, OFF meaning the synchroniser
    function automatic int cycles_into(input logic [2:0] step);
        case (step)
            HOLD:    return 2 + HOLD_CYCLES / 2;
            RELEASE: return 2 + HOLD_CYCLES + release_cycles / 2;
            READY:   return 2 + HOLD_CYCLES + release_cycles + 10;
            default: return 1;
        endcase
    endfunction

    function automatic logic [3:0] step_code(input logic [2:0] step);
        case (step)
            RELEASE: return CODE_RELEASE;
            READY:   return CODE_READY;
            default: return CODE_BIASED;
        endcase
    endfunction

    function automatic string step_name(input logic [2:0] step);
        case (step)
            OFF:     return "OFF";
            HOLD:    return "HOLD";
            RELEASE: return "RELEASE";
            READY:   return "READY";
            default: return "unknown";
        endcase
    endfunction

    // Step reached, both in the state and on the outputs
    task automatic enter(input logic [2:0] step, output bit reached);
        en = 1'b1;
        cycles(cycles_into(step));
        reached = (dut.state === step && code === step_code(step));
        if (!reached)
            fail($sformatf("state %b, outputs %b before the drop, not %s", dut.state, code, step_name(step)));
    endtask

    // Sequencer off and vout discharged, with the clock running
    task automatic park();
        clock_on = 1'b1;
        rst_n    = 1'b1;
        vdd_ok   = 1'b1;
        en       = 1'b0;
        #(SETTLE_NS);
        off_edge();
    endtask

    // -----------------------------------------------------------------------
    // Tests
    // -----------------------------------------------------------------------

    // First wake, which also sets the final vout
    task automatic test_first_wake();
        realtime start;
        real     later;

        test = "first wake";
        off_edge();
        en    = 1'b1;
        start = $realtime;
        check_sequence(start, 1'b0);

        #(SETTLE_NS);
        later = vout;
        #(SETTLE_NS / 5);
        vout_final = vout;
        if (vout_final < 0.5 || vout_final > 2.0)
            fail($sformatf("final vout %0.4f V is not a regulated output", vout_final));
        if (later - vout_final > 0.001 * vout_final || vout_final - later > 0.001 * vout_final)
            fail($sformatf("vout still moves from %0.4f V to %0.4f V", later, vout_final));
        check_ready_band();
        $display("wake: %0.2f MHz: ready %0.1f ns after en, release %0d cycles, vout %0.4f V at ready, %0.4f V final",
                 clk_mhz, rise_time[3] - start, release_seen, vout_ready_low, vout_final);
    endtask

    // A clearing input falls in a step, then rises again
    task automatic test_drop(input cause_t cause, input logic [2:0] step);
        realtime    instant;
        logic [3:0] previous;
        bit         reached;

        test = $sformatf("%s low in %s", cause_name(cause), step_name(step));
        park();
        enter(step, reached);
        if (!reached)
            return;

        check_ready_band();
        previous = code;
        set_cause(cause, 1'b0);
        instant = $realtime;
        #0.1;
        check_cleared(cause_name(cause), previous, instant);

        hold_low(cause_name(cause), 6);

        set_cause(cause, 1'b1);
        check_sequence($realtime, cause == VDD_OK);
        #(SETTLE_NS / 5);
        check_ready_band();
    endtask

    // A clearing input falls with the clock stopped
    task automatic test_stopped_clock(input cause_t cause, input logic [2:0] step);
        realtime    instant;
        logic [3:0] previous;
        bit         reached;

        test = $sformatf("%s low in %s with the clock stopped", cause_name(cause), step_name(step));
        park();
        enter(step, reached);
        if (!reached)
            return;

        check_ready_band();
        clock_on = 1'b0;
        #(4 * period);
        previous = code;
        set_cause(cause, 1'b0);
        instant = $realtime;
        #0.1;
        check_cleared(cause_name(cause), previous, instant);
        #(20 * period);
        if (code !== cleared_code(cause_name(cause)) || dut.state !== OFF)
            fail($sformatf("outputs %b, state %b with the clock stopped and %s low",
                           code, dut.state, cause_name(cause)));

        clock_on = 1'b1;
        cycles(4);
        set_cause(cause, 1'b1);
        check_sequence($realtime, cause == VDD_OK);
        #(SETTLE_NS / 5);
        check_ready_band();
    endtask

    // en rises again soon after it fell, while the circuit's discharge switch
    // is still emptying vout. The model clears vout at once, so the bench
    // times the rise from the en edge rather than from vout.
    task automatic test_rewake();
        test = "en high again while vout discharges";
        park();
        en = 1'b1;
        check_sequence($realtime, 1'b0);
        #(SETTLE_NS / 5);
        check_ready_band();

        off_edge();
        en = 1'b0;
        cycles(REWAKE_CYCLES);
        en = 1'b1;
        check_sequence($realtime, 1'b0);
        #(SETTLE_NS / 5);
        check_ready_band();
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin
        if (LARGE_CAP) begin
            release_cycles = dut.RELEASE_CYCLES_LARGE;
            if (release_cycles <= RELEASE_CYCLES)
                fail($sformatf("large-capacitor release of %0d cycles, not longer than the base %0d",
                               release_cycles, RELEASE_CYCLES));
        end

        // rst_n pulses, because an asynchronous clear held from time 0 has no edge
        #1;
        rst_n = 1'b0;
        #(2 * period);
        rst_n = 1'b1;
        if (code !== CODE_OFF || dut.state !== OFF)
            fail($sformatf("outputs %b, state %b after reset, not OFF", code, dut.state));
        watching = 1'b1;
        #(SETTLE_NS);

        test_first_wake();

        if (tests == "all") begin
            test_drop(EN, OFF);
            test_drop(EN, HOLD);
            test_drop(EN, RELEASE);
            test_drop(EN, READY);

            test_drop(VDD_OK, OFF);
            test_drop(VDD_OK, HOLD);
            test_drop(VDD_OK, RELEASE);
            test_drop(VDD_OK, READY);

            test_stopped_clock(EN, HOLD);
            test_stopped_clock(EN, RELEASE);
            test_stopped_clock(EN, READY);
            test_stopped_clock(VDD_OK, HOLD);
            test_stopped_clock(VDD_OK, RELEASE);
            test_stopped_clock(VDD_OK, READY);

            test_drop(RST_N, OFF);
            test_drop(RST_N, HOLD);
            test_drop(RST_N, RELEASE);
            test_drop(RST_N, READY);

            test_rewake();
        end else if (tests != "wake") begin
            test = "settings";
            fail($sformatf("unknown test list '%s'", tests));
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #5ms;
        $display("logic: watchdog: the bench did not finish");
        $fatal(1);
    end

endmodule
