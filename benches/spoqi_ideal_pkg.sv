// =============================================================================
// spoqi_ideal_pkg.sv -- ideal incremental modulator of one channel
// =============================================================================
`timescale 1ns / 1ps

package spoqi_ideal_pkg;

    localparam real C1   = 0.2;
    localparam real C2   = 0.25;
    localparam real VREF = 0.8;

    // One channel of the ideal loop, fed one sample at a time. The first
    // decision is the preset +1, and each later one is the sign of u1 + 2 u2
    // taken before that sample's update.
    class ideal_channel;
        real u1, u2;
        real margin;        // smallest |u1 + 2 u2| of the decisions after the first
        int  count;
        int  ones;
        int  code;

        function new();
            restart();
        endfunction

        function void restart();
            u1     = 0.0;
            u2     = 0.0;
            margin = 1.0;
            count  = 0;
            ones   = 0;
            code   = 0;
        endfunction

        function void take(input real x);
            real y, size, v;

            y    = u1 + 2.0 * u2;
            size = y < 0.0 ? -y : y;
            if (count == 0)
                v = 1.0;
            else begin
                v = y > 0.0 ? 1.0 : -1.0;
                if (size < margin)
                    margin = size;
            end

            if (v > 0.0)
                ones++;
            code += ones;
            u2 = u2 + C2 * u1;
            u1 = u1 + C1 * (x - VREF * v);
            count++;
        endfunction
    endclass

endpackage
