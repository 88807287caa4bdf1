// =============================================================================
// logic_tb.sv -- spoqi_seq and the model against an independent reference
// =============================================================================
`timescale 1ns / 1ps

module logic_tb;

    import spoqi_ideal_pkg::*;

    localparam real PERIOD = 125.0;     // ns
    localparam real TWO_PI = 6.283185307179586;
    localparam real FS     = 0.8;       // V differential

    localparam int LAST_CONVERSION = 10;
    localparam int LISTED          = 5;     // failures printed of each kind

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic mode  = 1'b1;
    logic sel_d, swap_d, rst_d, first_d, q, valid;
    logic [11:0] code_i, code_q;
    real  vin = 0.0;
    real  sample, u1_seen, u2_seen;

    spoqi_seq seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .mode    (mode),
        .bit_in  (q),
        .sel_d   (sel_d),
        .swap_d  (swap_d),
        .rst_d   (rst_d),
        .first_d (first_d),
        .code_i  (code_i),
        .code_q  (code_q),
        .valid   (valid)
    );

    spoqi_model modulator (
        .clk     (clk),
        .sel_d   (sel_d),
        .swap_d  (swap_d),
        .rst_d   (rst_d),
        .first_d (first_d),
        .vin     (vin),
        .q       (q),
        .sample  (sample),
        .u1_seen (u1_seen),
        .u2_seen (u2_seen)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Held I and Q of each conversion
    // -------------------------------------------------------------------------
    // The first three are the test tones, 0.795 FS at 27, 153 and 297 degrees.
    // The others are kept off inputs such as 0.25 FS that give exact ties,
    // where model and ideal can decide apart by rounding alone.
    localparam int PAIRS = 6;

    real amplitudes [PAIRS] = '{0.795, 0.795, 0.795, 0.5,  0.7,   0.6};
    real degrees    [PAIRS] = '{27.0,  153.0, 297.0, 71.0, 212.0, 100.0};

    function automatic real held(input int conversion, input int clock);
        real angle;

        angle = degrees[conversion % PAIRS] * TWO_PI / 360.0;
        return amplitudes[conversion % PAIRS] * FS * (clock % 2 ? $sin(angle) : $cos(angle));
    endfunction

    // -------------------------------------------------------------------------
    // Reference of the sequencing rules
    // -------------------------------------------------------------------------
    // kind of the clock in progress: rst_n asserted, reset pair, conversion
    localparam int RESET   = 0;
    localparam int PAIR    = 1;
    localparam int CONVERT = 2;

    int kind       = RESET;
    int pair_clock = 0;
    int n          = 0;
    int m          = 32;
    int conversion = -1;
    int ended      = -1;
    bit checking   = 1'b0;     // from the first release; the reset test covers time 0

    function automatic bit swap_of(input int clock);
        return clock % 4 == 1 || clock % 4 == 2;
    endfunction

    // Reference decimator and ideal modulators, restarted at clock 0
    int           sum1 [2], sum2 [2];
    ideal_channel ideal_i = new;
    ideal_channel ideal_q = new;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------
    int failures        = 0;
    int control_fails   = 0;
    int valid_fails     = 0;
    int decimator_fails = 0;
    int ideal_fails     = 0;

    function automatic string where();
        if (kind == CONVERT)
            return $sformatf("%.1f ns, conversion %0d (M %0d) clock %0d", $realtime, conversion, m, n);
        if (kind == PAIR)
            return $sformatf("%.1f ns, reset pair clock %0d", $realtime, pair_clock);
        return $sformatf("%.1f ns, rst_n asserted", $realtime);
    endfunction

    task automatic fail(inout int group, input string what);
        failures++;
        group++;
        if (group <= LISTED)
            $display("logic_tb: FAIL %s: %s", where(), what);
    endtask

    task automatic expect_bit(inout int group, input string name, input logic seen, input bit wanted);
        if (seen !== wanted)
            fail(group, $sformatf("%s is %b, expected %b", name, seen, wanted));
    endtask

    task automatic expect_code(inout int group, input string name, input logic [11:0] seen,
                               input int wanted, input string against);
        if (seen !== 12'(wanted))
            fail(group, $sformatf("%s of conversion %0d is %0d, %s gives %0d", name, ended, seen,
                                  against, wanted));
    endtask

    // -------------------------------------------------------------------------
    // Rising edge: bit of the clock that ended, then the clock that starts
    // -------------------------------------------------------------------------
    bit   ends_conversion = 1'b0;
    int   wanted_i, wanted_q, ideal_code_i, ideal_code_q;
    real  smallest_margin = 1.0;
    int   completed [2]   = '{0, 0};

    always @(posedge clk) begin
        int channel;

        // Decimator
        ends_conversion = 1'b0;
        if (kind == CONVERT) begin
            channel = n % 2;
            if (n < 2) begin
                sum1[channel] = 0;
                sum2[channel] = 0;
            end
            sum1[channel] += q === 1'b1;
            sum2[channel] += sum1[channel];
            if (q !== 1'b0 && q !== 1'b1)
                fail(decimator_fails, "the model's bit is unknown");

            if (n == 2 * m - 1) begin
                ends_conversion = 1'b1;
                ended           = conversion;
                wanted_i        = sum2[0];
                wanted_q        = sum2[1];
                ideal_code_i    = ideal_i.code;
                ideal_code_q    = ideal_q.code;
                completed[m == 32]++;
                if (ideal_i.margin < smallest_margin)
                    smallest_margin = ideal_i.margin;
                if (ideal_q.margin < smallest_margin)
                    smallest_margin = ideal_q.margin;
            end
        end

        // Clock that starts now
        if (!rst_n)
            kind = RESET;
        else if (kind == RESET) begin
            kind       = PAIR;
            pair_clock = 0;
            checking   = 1'b1;
        end else if (kind == PAIR && pair_clock == 0)
            pair_clock = 1;
        else if (kind == PAIR || n == 2 * m - 1) begin
            // MODE is taken here, at clock 0. The logic must take it a clock
            // earlier because its controls lead by one clock, so the schedule
            // below changes MODE only far from a boundary.
            kind = CONVERT;
            n    = 0;
            m    = mode ? 32 : 64;
            conversion++;
            ideal_i.restart();
            ideal_q.restart();
        end else
            n++;

        // Controls for this clock. The reset pair's samples are discarded, so
        // its swap is not checked, nor are select and swap while rst_n is low.
        if (checking) begin
            case (kind)
                CONVERT: begin
                    expect_bit(control_fails, "sel_d", sel_d, n % 2 == 0);
                    expect_bit(control_fails, "swap_d", swap_d, swap_of(n));
                    expect_bit(control_fails, "rst_d", rst_d, n >= 2 * m - 2);
                    expect_bit(control_fails, "first_d", first_d, n < 2);
                end
                PAIR: begin
                    expect_bit(control_fails, "sel_d", sel_d, pair_clock == 0);
                    expect_bit(control_fails, "rst_d", rst_d, 1'b1);
                    expect_bit(control_fails, "first_d", first_d, 1'b0);
                end
                default: begin
                    expect_bit(control_fails, "rst_d", rst_d, 1'b1);
                    expect_bit(control_fails, "first_d", first_d, 1'b0);
                end
            endcase
        end

        // IF input with the polarity of the sampler's pattern, so that the
        // held samples are I and Q only if the logic swaps where it should
        if (kind == CONVERT) begin
            vin = (swap_of(n) ? -1.0 : 1.0) * held(conversion, n);
            if (n % 2)
                ideal_q.take(held(conversion, n));
            else
                ideal_i.take(held(conversion, n));
        end else
            vin = 0.0;
    end

    // A conversion cut by rst_n gives no code
    always @(negedge rst_n)
        kind = RESET;

    // -------------------------------------------------------------------------
    // Falling edge: valid and codes written at the last rising edge
    // -------------------------------------------------------------------------
    always @(negedge clk) begin
        if (checking) begin
            expect_bit(valid_fails, "valid", valid, ends_conversion);
            if (ends_conversion) begin
                expect_code(decimator_fails, "code_i", code_i, wanted_i, "the reference decimator");
                expect_code(decimator_fails, "code_q", code_q, wanted_q, "the reference decimator");
                expect_code(ideal_fails, "code_i", code_i, ideal_code_i, "the ideal modulator");
                expect_code(ideal_fails, "code_q", code_q, ideal_code_q, "the ideal modulator");
            end
        end

        if (ends_conversion && ended == LAST_CONVERSION) begin
            $display("logic_tb: %0d fast and %0d slow conversions checked, smallest ideal margin %.3f mV",
                     completed[1], completed[0], 1e3 * smallest_margin);
            $display("logic_tb: failing checks of controls %0d, valid %0d, decimator %0d, ideal %0d",
                     control_fails, valid_fails, decimator_fails, ideal_fails);
            $display("failures = %0d", failures);
            $finish(0);
        end
    end

    // -------------------------------------------------------------------------
    // Mode changes and reset pulses, each between two edges
    // -------------------------------------------------------------------------
    task automatic after(input int at_conversion, input int at_clock, input real fraction);
        wait (kind == CONVERT && conversion == at_conversion && n == at_clock);
        #(fraction * PERIOD);
    endtask

    initial begin
        #(2.4 * PERIOD) rst_n = 1'b1;

        // Slow mode asked for in the middle of a fast conversion
        after(2, 37, 0.3);
        mode = 1'b0;

        // rst_n held over three rising edges of a slow conversion
        after(4, 75, 0.6);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(0.4 * PERIOD) rst_n = 1'b1;

        after(6, 100, 0.3);
        mode = 1'b1;

        // A pulse between two rising edges
        after(8, 41, 0.2);
        rst_n = 1'b0;
        #(0.3 * PERIOD) rst_n = 1'b1;
    end

    initial begin
        #(3000 * PERIOD);
        $fatal(1, "logic_tb: conversion %0d not reached after 3000 clocks", LAST_CONVERSION);
    end

endmodule
