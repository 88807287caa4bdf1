// =============================================================================
// ideal_codes.sv -- codes of spoqi_ideal_pkg for held samples
// =============================================================================
`timescale 1ns / 1ps

// Samples alternate I and Q, 2M a conversion. Each conversion prints its two
// codes and the smaller decision margin in mV.
module ideal_codes;

    import spoqi_ideal_pkg::*;

    ideal_channel channel_i, channel_q;

    initial begin
        string path;
        int    fd, m, index;
        real   x;

        if (!$value$plusargs("samples=%s", path) || !$value$plusargs("m=%d", m) || m < 2)
            $fatal(1, "ideal_codes: +samples= and +m= are required");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ideal_codes: cannot read '%s'", path);

        channel_i = new;
        channel_q = new;
        index = 0;
        while ($fscanf(fd, "%f", x) == 1) begin
            if (index % (2 * m) == 0) begin
                channel_i.restart();
                channel_q.restart();
            end
            if (index % 2 == 0)
                channel_i.take(x);
            else
                channel_q.take(x);
            index++;
            if (index % (2 * m) == 0)
                $display("%0d %0d %.6f", channel_i.code, channel_q.code,
                         1e3 * (channel_i.margin < channel_q.margin ? channel_i.margin
                                                                    : channel_q.margin));
        end
        $fclose(fd);
        if (index == 0 || index % (2 * m) != 0)
            $fatal(1, "ideal_codes: %0d samples, not whole conversions of %0d", index, 2 * m);
        $finish(0);
    end

endmodule
