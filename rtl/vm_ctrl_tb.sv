`timescale 1ns / 1ps

// Self-checking testbench of vm_ctrl driving the real-number model
//
// The testbench keeps its own copy of the steering register, loaded from an
// ideal decoder (the rounded cosine and sine of code x 5.625 degrees) on
// every clock edge with EN high and cleared at once by reset, and compares
// vm_ctrl with it just after each edge and just before the next. While EN
// has been high long enough for the model to wake, it also checks the
// model's phase and gain against the ideal lag of the registered code, and
// while EN is low it checks that the output is zero. The register's own clock
// (the gated clock inside vm_ctrl) must pulse exactly once on an edge that
// changes the registered state and never otherwise, and its pulses over four
// stretches of held code with EN high are printed as idle_clock_pulses.
module vm_ctrl_tb;

    localparam real PERIOD_NS = 20.0;
    localparam real STEP_DEG = 5.625;
    localparam real PI = 3.14159265358979;

    // Amplitude of the decoder's cosine table, in unit-cell steps
    localparam real AMPLITUDE = 31.3;

    // Rounding each axis to a whole step moves the phasor by at most half a
    // step on both axes, asin(0.5 sqrt(2) / 31.3) = 1.29 degrees and 0.2 dB.
    localparam real PHASE_TOLERANCE_DEG = 1.3;
    localparam real GAIN_TOLERANCE_DB = 0.2;

    // The ideal table wakes with a 10 ns delay and a 12 ns time constant,
    // so 200 ns after EN rises its output is within 1e-6 of its final value.
    localparam real SETTLE_NS = 200.0;

    localparam logic [11:0] RESET_STATE = {1'b0, 5'd31, 1'b0, 5'd0};

    // Each held stretch is longer than the model's wake-up
    localparam int IDLE_CYCLES = 25;
    localparam int IDLE_STRETCHES = 4;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [5:0] CODE = 6'd0;
    logic       SI, SQ;
    logic [4:0] MI, MQ;
    real        out_re, out_im;

    logic [11:0] expected = RESET_STATE;
    int          expected_code = 0;
    realtime     enabled_at = 0.0;

    int checks = 0;
    int failures = 0;
    int model_checks = 0;
    int zero_checks = 0;
    int pulse_checks = 0;
    string table_path;

    // Register clock pulses, and those expected on the latest edge of CLK
    // (-1 while reset is asserted, where they are not checked)
    int   register_pulses = 0;
    int   pulses_checked = 0;
    int   pulses_expected = -1;
    logic holding = 1'b0;
    int   idle_cycles = 0;
    int   idle_clock_pulses = 0;

    vm_ctrl dut (.*);

    vm_model model (
        .EN           (EN),
        .SI           (SI),
        .MI           (MI),
        .SQ           (SQ),
        .MQ           (MQ),
        .frequency_hz (2.44e9),
        .in_re        (1.0),
        .in_im        (0.0),
        .out_re       (out_re),
        .out_im       (out_im)
    );

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // Ideal decoder
    function automatic logic [11:0] ideal_state(input int code);
        real angle, in_phase, quadrature;
        int  magnitude_i, magnitude_q;
        angle = code * STEP_DEG * PI / 180.0;
        in_phase = AMPLITUDE * $cos(angle);
        quadrature = AMPLITUDE * $sin(angle);
        magnitude_i = $rtoi($floor(in_phase < 0 ? -in_phase + 0.5 : in_phase + 0.5));
        magnitude_q = $rtoi($floor(quadrature < 0 ? -quadrature + 0.5 : quadrature + 0.5));
        if (magnitude_i > 31)
            magnitude_i = 31;
        if (magnitude_q > 31)
            magnitude_q = 31;
        return {in_phase < 0 && magnitude_i != 0, 5'(magnitude_i),
                quadrature < 0 && magnitude_q != 0, 5'(magnitude_q)};
    endfunction

    // Expected steering register
    always @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            expected <= RESET_STATE;
            expected_code <= 0;
            pulses_expected <= -1;
        end else if (EN) begin
            expected <= ideal_state(CODE);
            expected_code <= CODE;
            pulses_expected <= ideal_state(CODE) != expected;
        end else begin
            pulses_expected <= 0;
        end

    always @(posedge dut.clock_gated) begin
        register_pulses++;
        if (holding)
            idle_clock_pulses++;
    end

    always @(posedge EN)
        enabled_at = $realtime;

    function automatic string state_text(input logic [11:0] state);
        return $sformatf("SI %b MI %0d SQ %b MQ %0d", state[11], state[10:6], state[5], state[4:0]);
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic check_register(input string where);
        checks++;
        if ({SI, MI, SQ, MQ} !== expected)
            fail($sformatf("%s: register holds %s, expected %s (code %0d)", where,
                           state_text({SI, MI, SQ, MQ}), state_text(expected), expected_code));
    endtask

    // Register clock pulses since the last check, one edge of CLK apart
    task automatic check_pulses(input string where);
        int pulses;
        pulses = register_pulses - pulses_checked;
        pulses_checked = register_pulses;
        if (pulses_expected < 0)
            return;
        checks++;
        pulse_checks++;
        if (pulses != pulses_expected)
            fail($sformatf("%s: %0d register clock pulses, expected %0d (code %0d, EN %b)", where,
                           pulses, pulses_expected, expected_code, EN));
    endtask

    // Model output against the registered code, or zero while EN is low
    task automatic check_model(input string where);
        real magnitude, lag_deg, error_deg, gain_db, ideal_db;
        magnitude = $sqrt(out_re * out_re + out_im * out_im);
        if (!EN) begin
            checks++;
            zero_checks++;
            if (magnitude > 1e-12)
                fail($sformatf("%s: output %g with EN low", where, magnitude));
            return;
        end
        if ($realtime - enabled_at < SETTLE_NS)
            return;
        checks++;
        model_checks++;
        if (!(magnitude > 1e-6)) begin
            fail($sformatf("%s: no output at code %0d", where, expected_code));
            return;
        end
        lag_deg = -$atan2(out_im, out_re) * 180.0 / PI;
        error_deg = lag_deg - expected_code * STEP_DEG;
        while (error_deg > 180.0)
            error_deg -= 360.0;
        while (error_deg <= -180.0)
            error_deg += 360.0;
        gain_db = 20.0 * $log10(magnitude);
        ideal_db = 20.0 * $log10(AMPLITUDE / 31.0);
        if (error_deg > PHASE_TOLERANCE_DEG || error_deg < -PHASE_TOLERANCE_DEG)
            fail($sformatf("%s: code %0d lags by %.3f deg, %.3f deg off", where,
                           expected_code, lag_deg, error_deg));
        if (gain_db - ideal_db > GAIN_TOLERANCE_DB || ideal_db - gain_db > GAIN_TOLERANCE_DB)
            fail($sformatf("%s: code %0d gain %.3f dB against %.3f dB", where,
                           expected_code, gain_db, ideal_db));
    endtask

    // Sampling just after each edge and just before the next
    initial begin
        #1;
        forever begin
            @(posedge CLK);
            #1;
            check_register("after edge");
            check_model("after edge");
            check_pulses("after edge");
            #17;
            check_register("before edge");
            check_model("before edge");
        end
    end

    // Stimulus a given time after the rising edge: 3 ns falls in the high
    // phase and 12 ns in the low phase
    task automatic next_cycle(input real offset_ns);
        @(posedge CLK);
        #(offset_ns);
    endtask

    task automatic present(input int code, input logic enable, input real offset_ns);
        next_cycle(offset_ns);
        CODE = code;
        EN = enable;
    endtask

    // Reset away from the clock edges, checked at once
    task automatic pulse_reset(input int cycles);
        next_cycle(5.0);
        RST_N = 1'b0;
        #0.5;
        check_register("reset asserted");
        check_model("reset asserted");
        repeat (cycles)
            next_cycle(0.0);
        #12.0;
        RST_N = 1'b1;
    endtask

    // CODE and EN held still from the edge that loads the code
    task automatic hold_still();
        next_cycle(2.0);
        holding = 1'b1;
        repeat (IDLE_CYCLES)
            next_cycle(2.0);
        holding = 1'b0;
        idle_cycles += IDLE_CYCLES;
    endtask

    int seed = 20261;
    int order[64];
    int code;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no model table given (+table=PATH)");
        model.load_table(table_path);

        // Reset with EN low, then wake. Reset is asserted after time 0, because
        // a level held from the start makes no edge for the register's process.
        #2;
        RST_N = 1'b0;
        #23;
        RST_N = 1'b1;
        present(0, 1'b1, 12.0);
        hold_still();

        // Every code, each held for two edges, then the last one held
        for (int value = 0; value < 64; value++) begin
            present(value, 1'b1, 12.0);
            next_cycle(0.0);
        end
        hold_still();

        // Codes on consecutive edges: all bits flipping, then a shuffled order
        foreach (order[index])
            order[index] = index;
        for (int index = 63; index > 0; index--) begin
            int other;
            other = $unsigned($random(seed)) % (index + 1);
            {order[index], order[other]} = {order[other], order[index]};
        end
        foreach (order[index]) begin
            present(order[index], 1'b1, 12.0);
            present(order[index] ^ 6'h3f, 1'b1, 12.0);
        end

        // Reset in the middle of a sweep, held over two edges
        for (int value = 40; value < 48; value++)
            present(value, 1'b1, 12.0);
        pulse_reset(2);
        for (int value = 48; value < 56; value++)
            present(value, 1'b1, 12.0);

        // EN low while CODE moves: the register holds, and the code present
        // when EN rises is loaded on the first edge after
        for (int cycles = 1; cycles <= 4; cycles++) begin
            present(cycles * 11, 1'b0, 12.0);
            for (int step = 1; step < cycles; step++)
                present(cycles * 11 + step * 7, 1'b0, 12.0);
            present(cycles * 5 + 2, 1'b1, 12.0);
            next_cycle(0.0);
        end
        present(14, 1'b0, 12.0);
        present(15, 1'b0, 3.0);
        present(52, 1'b1, 12.0);
        hold_still();

        // EN changing in the high phase, where a plain AND would glitch
        present(9, 1'b1, 12.0);
        present(33, 1'b0, 3.0);
        present(34, 1'b1, 3.0);
        present(35, 1'b0, 3.0);
        present(36, 1'b0, 12.0);
        present(37, 1'b1, 3.0);
        next_cycle(0.0);

        // EN, CODE and the change's phase at random, for 400 cycles
        for (int cycle = 0; cycle < 400; cycle++) begin
            code = $unsigned($random(seed)) % 64;
            present(code, ($unsigned($random(seed)) % 4) != 0,
                    ($unsigned($random(seed)) % 2) ? 3.0 : 12.0);
        end

        // Reset while EN is low and the clock is gated
        present(21, 1'b1, 12.0);
        present(22, 1'b0, 12.0);
        pulse_reset(3);
        present(23, 1'b0, 12.0);
        present(24, 1'b1, 12.0);
        hold_still();
        for (int value = 0; value < 64; value += 5)
            present(value, 1'b1, 12.0);
        next_cycle(2.0);

        if (model_checks < 200 || zero_checks < 50 || pulse_checks < 500)
            fail($sformatf("only %0d model, %0d zero and %0d pulse checks ran",
                           model_checks, zero_checks, pulse_checks));
        if (idle_cycles != IDLE_STRETCHES * IDLE_CYCLES)
            fail($sformatf("%0d held cycles, expected %0d", idle_cycles, IDLE_STRETCHES * IDLE_CYCLES));
        $display("checks = %0d", checks);
        $display("model_checks = %0d", model_checks);
        $display("zero_checks = %0d", zero_checks);
        $display("pulse_checks = %0d", pulse_checks);
        $display("idle_cycles = %0d", idle_cycles);
        $display("idle_clock_pulses = %0d", idle_clock_pulses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
