// =============================================================================
// spoqi_model_run.sv -- model and sequencer on a tone or held samples
// =============================================================================
`timescale 1ns / 1ps

module spoqi_model_run;

    import spoqi_model_pkg::*;

    localparam real PERIOD = 125.0;     // ns
    localparam real TWO_PI = 6.283185307179586;
    localparam real IF     = 2e6;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic mode  = 1'b0;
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

    // -------------------------------------------------------------------------
    // Options
    // -------------------------------------------------------------------------
    int    m, conversions, codes_fd, trace_fd;
    bit    tone;
    real   amplitude, offset_hz, phase;
    real   held [$];

    task automatic read_samples(input string path);
        int    fd, number;
        string line, word, where;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "spoqi_model_run: cannot read samples '%s'", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            where = $sformatf("spoqi_model_run: %s line %0d", path, number);
            if ($sscanf(line, "%s", word) < 1)
                $fatal(1, "%s is empty", where);
            held.push_back(to_real(line, where));
        end
        $fclose(fd);
        if (held.size() != 2 * m * conversions)
            $fatal(1, "spoqi_model_run: %s holds %0d samples, %0d conversions of %0d clocks need %0d",
                   path, held.size(), conversions, 2 * m, 2 * m * conversions);
    endtask

    function automatic real option_real(input string name);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "spoqi_model_run: a tone needs +%s=", name);
        return to_real(text, {"spoqi_model_run: +", name});
    endfunction

    initial begin
        string text, path;

        if (!$value$plusargs("mode=%s", text) || (text != "slow" && text != "fast"))
            $fatal(1, "spoqi_model_run: +mode= must be slow or fast");
        mode = text == "fast";
        m    = mode ? 32 : 64;

        if (!$value$plusargs("conversions=%s", text))
            $fatal(1, "spoqi_model_run: no +conversions=");
        conversions = to_count(text, "spoqi_model_run: +conversions");
        if (conversions < 1)
            $fatal(1, "spoqi_model_run: +conversions= must be at least 1");

        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "spoqi_model_run: no +codes= file");
        codes_fd = $fopen(path, "w");
        if (codes_fd == 0)
            $fatal(1, "spoqi_model_run: cannot write '%s'", path);

        trace_fd = 0;
        if ($value$plusargs("trace=%s", path)) begin
            trace_fd = $fopen(path, "w");
            if (trace_fd == 0)
                $fatal(1, "spoqi_model_run: cannot write '%s'", path);
        end

        tone = !$value$plusargs("samples=%s", path);
        if (tone) begin
            amplitude = option_real("amp");
            offset_hz = option_real("df");
            phase     = option_real("phase") * TWO_PI / 360.0;
        end else begin
            if ($test$plusargs("amp=") || $test$plusargs("df=") || $test$plusargs("phase="))
                $fatal(1, "spoqi_model_run: +samples= and a tone exclude each other");
            read_samples(path);
        end
    end

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------
    // rst_n is released between edges after two clocks in reset. The first
    // edge after release starts the sequencer's reset pair, and the third
    // starts clock 0 of the first conversion.
    always #(PERIOD / 2.0) clk = ~clk;

    initial begin
        #(2.4 * PERIOD) rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Input and trace, one clock at a time
    // -------------------------------------------------------------------------
    // clock counts from the first conversion's clock 0 and the tone's time
    // from that clock's sampling instant, so +phase= is the phase of the
    // first I sample.
    int clock = -3;

    always @(posedge clk) begin
        if (rst_n) begin
            if (clock >= 0 && trace_fd != 0)
                $fwrite(trace_fd, "%0d %0d %s %.12e %0d %.12e %.12e\n",
                        clock / (2 * m), clock % (2 * m), clock % 2 ? "q" : "i",
                        sample, q ? 1 : -1, u1_seen, u2_seen);
            clock++;

            if (clock >= 0 && clock < 2 * m * conversions) begin
                if (clock % (2 * m) == 0 && !(first_d && sel_d))
                    $fatal(1, "spoqi_model_run: clock %0d starts no conversion", clock);
                if (tone)
                    vin = amplitude * $cos(TWO_PI * (IF + offset_hz) * clock * PERIOD * 1e-9 + phase);
                else
                    vin = swap_d ? -held[clock] : held[clock];
            end
        end
    end

    // -------------------------------------------------------------------------
    // Codes
    // -------------------------------------------------------------------------
    int written = 0;

    always @(negedge clk) begin
        if (valid) begin
            $fwrite(codes_fd, "%0d %0d\n", code_i, code_q);
            written++;
            if (written == conversions) begin
                $fclose(codes_fd);
                if (trace_fd != 0)
                    $fclose(trace_fd);
                $finish;
            end
        end
        if (clock > 2 * m * (conversions + 1))
            $fatal(1, "spoqi_model_run: %0d codes after %0d clocks", written, clock);
    end

endmodule
