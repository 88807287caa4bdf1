// =============================================================================
// logic_reset_tb.sv -- unknown outputs of spoqi_seq from reset on
// =============================================================================
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 125.0;     // ns
    localparam int  OUTPUTS = 29;

    // Every input is unknown until rst_n is asserted, as at power-up
    logic clk = 1'b0;
    logic rst_n, mode, bit_in;
    logic sel_d, swap_d, rst_d, first_d, valid;
    logic [11:0] code_i, code_q;

    spoqi_seq seq (
        .clk     (clk),
        .rst_n   (rst_n),
        .mode    (mode),
        .bit_in  (bit_in),
        .sel_d   (sel_d),
        .swap_d  (swap_d),
        .rst_d   (rst_d),
        .first_d (first_d),
        .code_i  (code_i),
        .code_q  (code_q),
        .valid   (valid)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Options
    // -------------------------------------------------------------------------
    bit fast;
    int m;

    initial begin
        string text;

        if (!$value$plusargs("mode=%s", text) || (text != "slow" && text != "fast"))
            $fatal(1, "logic_reset_tb: +mode= must be slow or fast");
        fast = text == "fast";
        m    = fast ? 32 : 64;
    end

    // -------------------------------------------------------------------------
    // Reset, release and comparator bits
    // -------------------------------------------------------------------------
    // rst_n is asserted in the inactive region of time 0, after every
    // always block waits on its edge, so the asynchronous reset is seen at
    // time 0 and not at the first clock edge.
    localparam real RELEASE = 3.4 * PERIOD;

    integer seed = 7;

    initial begin
        #0 rst_n = 1'b0;
        #(RELEASE - 0.3 * PERIOD) mode = fast;
        #(0.3 * PERIOD) rst_n = 1'b1;
    end

    // The comparator's bit leaves on the falling edge, unknown while in reset
    always @(negedge clk)
        if (rst_n === 1'b1)
            bit_in = $random(seed) & 1;

    // -------------------------------------------------------------------------
    // Unknown output bits, twice a clock in the middle of each phase
    // -------------------------------------------------------------------------
    int unknown = 0;
    int samples = 0;
    int valids  = 0;
    int first_unknown_ns = -1;

    task automatic count();
        logic [OUTPUTS - 1:0] outputs;

        outputs = {sel_d, swap_d, rst_d, first_d, valid, code_i, code_q};
        for (int k = 0; k < OUTPUTS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
                unknown++;
                if (first_unknown_ns < 0)
                    first_unknown_ns = $rtoi($realtime);
            end
        samples++;
        if (valid === 1'b1)
            valids++;
    endtask

    // The run covers the reset pair, the first conversion and the clock of
    // its valid pulse.
    initial begin
        #1 count();
        #(PERIOD / 4.0 - 1.0);
        while ($realtime < RELEASE + (2 * m + 4) * PERIOD) begin
            count();
            #(PERIOD / 2.0);
        end

        // valid is high for one clock, so two samples
        if (valids != 2)
            $fatal(1, "logic_reset_tb: valid high in %0d samples of the first conversion, expected 2",
                   valids);
        $display("logic_reset_tb: %s mode, %0d samples of %0d output bits", fast ? "fast" : "slow",
                 samples, OUTPUTS);
        if (unknown > 0)
            $display("logic_reset_tb: first unknown output bit at %0d ns", first_unknown_ns);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
