// =============================================================================
// spoqi_cosim.sv -- spoqi_seq in one d_cosim input and output vector
// =============================================================================
`timescale 1ns / 1ps

module spoqi_cosim (
    input  logic [3:0] din,     // bit_in, mode, rst_n, clk
    output logic [3:0] dout     // first_d, rst_d, swap_d, sel_d
);

    logic [11:0] code_i, code_q;
    logic        valid;

    spoqi_seq seq (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .mode    (din[2]),
        .bit_in  (din[3]),
        .sel_d   (dout[0]),
        .swap_d  (dout[1]),
        .rst_d   (dout[2]),
        .first_d (dout[3]),
        .code_i  (code_i),
        .code_q  (code_q),
        .valid   (valid)
    );

    // Clock index, sampled bits and codes for the bench's post-processing
    integer clocks, bits, codes;
    initial begin
        clocks = $fopen("clocks.txt", "w");
        bits   = $fopen("bits.txt", "w");
        codes  = $fopen("codes.txt", "w");
    end

    // Before this edge's updates, running_n is the clock whose bit is sampled
    always @(posedge din[0]) begin
        if (din[1]) begin
            $fwrite(bits, "%0.3f %b %0d %b\n", $realtime, seq.running_pre, seq.running_n, din[3]);
            $fflush(bits);
        end
    end

    always @(negedge din[0]) begin
        if (din[1]) begin
            $fwrite(clocks, "%0.3f %b %0d\n", $realtime, seq.running_pre, seq.running_n);
            $fflush(clocks);
        end
        if (valid) begin
            $fwrite(codes, "%0.3f %0d %0d\n", $realtime, code_i, code_q);
            $fflush(codes);
        end
    end

endmodule
