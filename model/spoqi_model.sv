// =============================================================================
// spoqi_model.sv -- real-number model of the SPOQI analog path
// =============================================================================
`timescale 1ns / 1ps

module spoqi_model (
    input  logic clk,
    input  logic sel_d,
    input  logic swap_d,
    input  logic rst_d,
    input  logic first_d,
    input  real  vin,
    output logic q,
    output real  sample,
    output real  u1_seen,
    output real  u2_seen
);

    import spoqi_model_pkg::*;

    localparam int I = 0;
    localparam int Q = 1;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    localparam int COUNT = 30;

    string names [COUNT] = '{
        "vref",      "c1_i",      "c1_q",        "c2_i",        "c2_q",
        "gain_i",    "gain_q",    "offset_i",    "offset_q",    "reset_i",
        "reset_q",   "a1",        "a2",          "tau1",        "tau2",
        "slew1",     "slew2",     "phase1_s",    "phase2_s",    "cs",
        "cd",        "temp_c",    "noise_ota",   "noise_low",   "comp_offset",
        "comp_weight", "couple_i", "couple_q",   "carry",       "share"
    };
    real values [COUNT];
    bit  found  [COUNT];

    function automatic int index_of(input string name);
        for (int k = 0; k < COUNT; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        int    fd, number, at, index;
        string line, text, name, extra, missing, where;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "spoqi_model: cannot read parameter file '%s'", path);

        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            where = $sformatf("spoqi_model: %s line %0d", path, number);
            text  = uncommented(line);
            if ($sscanf(text, "%s", name) < 1)
                continue;

            at = -1;
            for (int k = 0; k < text.len() && at < 0; k++)
                if (text[k] == "=")
                    at = k;
            if (at < 1 || $sscanf(text.substr(0, at - 1), "%s%s", name, extra) != 1)
                $fatal(1, "%s is not 'name = value': %s", where, line);

            index = index_of(name);
            if (index < 0)
                $fatal(1, "%s names no parameter of the model: %s", where, name);
            if (found[index])
                $fatal(1, "%s gives %s a second time", where, name);
            values[index] = to_real(text.substr(at + 1, text.len() - 1), where);
            found[index]  = 1'b1;
        end
        $fclose(fd);

        // share is the one parameter that may be left out. Sign-off runs leave
        // it out, and it is set only to study the I/Q charge sharing of int1.
        missing = "";
        for (int k = 0; k < COUNT; k++)
            if (!found[k] && names[k] != "share")
                missing = {missing, " ", names[k]};
        if (missing != "")
            $fatal(1, "spoqi_model: %s lacks%s", path, missing);
    endtask

    function automatic real value_of(input string name);
        int index;

        index = index_of(name);
        return found[index] ? values[index] : 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    real vref, temp_c;
    real c1 [2], c2 [2], gain [2], offset [2], reset_level [2], couple [2], last_step [2];
    real a1, a2, tau1, tau2, slew1, slew2, phase1_s, phase2_s;
    real cs, cd, noise_ota, noise_low, comp_offset, comp_weight, carry, share;

    // Input-referred kT/C rms of the Cs and Cd pairs
    real ktc_cs, ktc_cd;

    // Parameters that must be positive
    function automatic bit is_scale(input string name);
        return name != "offset_i" && name != "offset_q" && name != "reset_i"
            && name != "reset_q" && name != "noise_ota" && name != "noise_low"
            && name != "temp_c" && name != "comp_offset" && name != "couple_i"
            && name != "couple_q" && name != "carry" && name != "share";
    endfunction

    task automatic check(input bit good, input string name, input string rule);
        if (!good)
            $fatal(1, "spoqi_model: %s = %g, must be %s", name, value_of(name), rule);
    endtask

    task automatic take_parameters();
        vref           = value_of("vref");
        c1[I]          = value_of("c1_i");
        c1[Q]          = value_of("c1_q");
        c2[I]          = value_of("c2_i");
        c2[Q]          = value_of("c2_q");
        gain[I]        = value_of("gain_i");
        gain[Q]        = value_of("gain_q");
        offset[I]      = value_of("offset_i");
        offset[Q]      = value_of("offset_q");
        reset_level[I] = value_of("reset_i");
        reset_level[Q] = value_of("reset_q");
        a1             = value_of("a1");
        a2             = value_of("a2");
        tau1           = value_of("tau1");
        tau2           = value_of("tau2");
        slew1          = value_of("slew1");
        slew2          = value_of("slew2");
        phase1_s       = value_of("phase1_s");
        phase2_s       = value_of("phase2_s");
        cs             = value_of("cs");
        cd             = value_of("cd");
        temp_c         = value_of("temp_c");
        noise_ota      = value_of("noise_ota");
        noise_low      = value_of("noise_low");
        comp_offset    = value_of("comp_offset");
        comp_weight    = value_of("comp_weight");
        couple[I]      = value_of("couple_i");
        couple[Q]      = value_of("couple_q");
        carry          = value_of("carry");
        share          = value_of("share");

        foreach (names[k])
            if (is_scale(names[k]))
                check(value_of(names[k]) > 0.0, names[k], "positive");
        check(noise_ota >= 0.0 && noise_ota < 1.0, "noise_ota", "from 0 to 1 V");
        check(noise_low >= 0.0 && noise_low < 1.0, "noise_low", "from 0 to 1 V");
        check(share >= 0.0 && share < 0.5, "share", "from 0 to 0.5");
        check(couple[I] > -0.5 && couple[I] < 0.5, "couple_i", "between -0.5 and 0.5");
        check(couple[Q] > -0.5 && couple[Q] < 0.5, "couple_q", "between -0.5 and 0.5");
        check(carry > -0.5 && carry < 0.5, "carry", "between -0.5 and 0.5");
        check(temp_c > -KELVIN, "temp_c", "above absolute zero");

        ktc_cs = $sqrt(2.0 * BOLTZMANN * (temp_c + KELVIN) / cs);
        ktc_cd = $sqrt(2.0 * BOLTZMANN * (temp_c + KELVIN) / cd) * cd / cs;
    endtask

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // u1 and u2 hold the state of each CI pair. out1 and out2 are the OTA
    // outputs left at the end of the last phase 2.
    real u1 [2], u2 [2];
    real out1, out2;
    real low;
    int  channel, last_channel;
    bit  swap, reset, preset;

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------
    // $dist_normal takes and returns integers, so the deviation is drawn in
    // nanovolts. A deviation written in volts would round to zero.
    integer seed;
    bit     noisy;

    function real gaussian(input real rms);
        if (!noisy || rms == 0.0)
            return 0.0;
        return 1e-9 * $dist_normal(seed, 0, $rtoi(rms * 1e9 + 0.5));
    endfunction

    initial begin
        string path, text;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "spoqi_model: no +params= file");
        read_parameters(path);
        take_parameters();

        seed = 1;
        if ($value$plusargs("seed=%s", text))
            seed = to_count(text, "spoqi_model: +seed");
        noisy = 1'b1;
        if ($value$plusargs("noise=%s", text)) begin
            if (text != "0" && text != "1")
                $fatal(1, "spoqi_model: +noise=%s, must be 0 or 1", text);
            noisy = text == "1";
        end

        u1[I]        = reset_level[I];
        u1[Q]        = reset_level[Q];
        u2[I]        = 0.0;
        u2[Q]        = 0.0;
        last_step    = '{0.0, 0.0};
        out1         = 0.0;
        out2         = 0.0;
        low          = 0.0;
        last_channel = I;
        q            = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Start of clock: controls, charge sharing, low-frequency noise
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        real difference;

        channel = sel_d ? I : Q;
        swap    = swap_d;
        reset   = rst_d;
        preset  = first_d;

        if (channel != last_channel) begin
            difference = u1[I] - u1[Q];
            u1[I]      = u1[I] - share * difference;
            u1[Q]      = u1[Q] + share * difference;
        end
        last_channel = channel;

        if (preset && channel == I)
            low = gaussian(noise_low);
    end

    // -------------------------------------------------------------------------
    // End of phase 1: sample and decision, then phase 2
    // -------------------------------------------------------------------------
    always @(negedge clk) begin
        real y, v, loss1, loss2, ratio_s, ratio_d, target1, target2, step_start;

        // Phase 1
        u1_seen = settle(out1, u1[channel], tau1, slew1, phase1_s);
        u2_seen = settle(out2, u2[channel], tau2, slew2, phase1_s);
        sample  = (swap ? -vin : vin) + gaussian(ktc_cs) + gaussian(ktc_cd)
                + gaussian(noise_ota) + low;

        // Decision
        y = u1_seen + comp_weight * u2_seen + comp_offset;
        v = (preset || y > 0.0) ? 1.0 : -1.0;
        q = v > 0.0;

        // Phase 2
        step_start = u1[channel];
        if (reset) begin
            u1[channel] = reset_level[channel];
            u2[channel] = 0.0;
        end else begin
            ratio_s     = gain[channel] * c1[channel];
            ratio_d     = c1[channel];
            loss1       = 1.0 + (1.0 + ratio_s + ratio_d) / a1;
            loss2       = 1.0 + (1.0 + c2[channel]) / a2;
            target1     = u1[channel] * (1.0 + 1.0 / a1) / loss1
                        + c1[channel] * (gain[channel] * (sample + offset[channel]) - vref * v) / loss1;
            target2     = u2[channel] * (1.0 + 1.0 / a2) / loss2
                        + c2[channel] * u1_seen / loss2;
            u1[channel] = settle(u1_seen, target1, tau1, slew1, phase2_s);
            u2[channel] = settle(u2_seen, target2, tau2, slew2, phase2_s);

            // Part of the other pair's last step that this transfer carries
            u1[channel] = u1[channel] + carry * last_step[1 - channel];
        end
        last_step[channel] = u1[channel] - step_start;

        // Coupling into the floating int1 pair
        u1[1 - channel] = u1[1 - channel] + couple[1 - channel] * last_step[channel];
        out1 = u1[channel];
        out2 = u2[channel];
    end

endmodule
