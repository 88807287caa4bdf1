// =============================================================================
// spoqi_seq.sv -- SPOQI sequencer and per-channel decimator
// =============================================================================
`timescale 1ns / 1ps

module spoqi_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        bit_in,
    output logic        sel_d,
    output logic        swap_d,
    output logic        rst_d,
    output logic        first_d,
    output logic [11:0] code_i,
    output logic [11:0] code_q,
    output logic        valid
);

    localparam int M_SLOW = 64;
    localparam int M_FAST = 32;

    // Clock index: pre marks the reset pair that follows rst_n
    logic       ahead_pre, ahead_fast;      // clock whose controls are on the outputs
    logic [6:0] ahead_n;
    logic       running_pre, running_fast;  // clock that started at the last rising edge
    logic [6:0] running_n;

    function automatic logic [6:0] last_clock(input logic fast);
        return fast ? 7'(2 * M_FAST - 1) : 7'(2 * M_SLOW - 1);
    endfunction

    // Mode is taken only where a conversion starts
    logic       next_pre, next_fast;
    logic [6:0] next_n;
    logic       boundary;

    assign boundary  = ahead_pre ? (ahead_n != 7'd0) : (ahead_n == last_clock(ahead_fast));
    assign next_pre  = ahead_pre && !boundary;
    assign next_fast = boundary ? mode : ahead_fast;
    assign next_n    = boundary ? 7'd0 : ahead_n + 7'd1;

    // -------------------------------------------------------------------------
    // Sequencing, one clock ahead of the modulator
    // -------------------------------------------------------------------------
    logic sel_ahead, swap_ahead, rst_ahead, first_ahead;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ahead_pre    <= 1'b1;
            ahead_fast   <= 1'b0;
            ahead_n      <= 7'd0;
            running_pre  <= 1'b1;
            running_fast <= 1'b0;
            running_n    <= 7'd1;
            sel_ahead    <= 1'b1;
            swap_ahead   <= 1'b0;
            rst_ahead    <= 1'b1;
            first_ahead  <= 1'b0;
        end else begin
            running_pre  <= ahead_pre;
            running_fast <= ahead_fast;
            running_n    <= ahead_n;
            ahead_pre    <= next_pre;
            ahead_fast   <= next_fast;
            ahead_n      <= next_n;
            sel_ahead    <= ~next_n[0];
            swap_ahead   <= next_n[0] ^ next_n[1];
            rst_ahead    <= next_pre || next_n >= last_clock(next_fast) - 7'd1;
            first_ahead  <= !next_pre && next_n < 7'd2;
        end
    end

    // The controls leave on the falling edge, half a clock from the p2 fall
    // on which clkgen applies them, so the bridge delays never reach its
    // flip-flops' setup or hold window.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_d   <= 1'b1;
            swap_d  <= 1'b0;
            rst_d   <= 1'b1;
            first_d <= 1'b0;
        end else begin
            sel_d   <= sel_ahead;
            swap_d  <= swap_ahead;
            rst_d   <= rst_ahead;
            first_d <= first_ahead;
        end
    end

    // -------------------------------------------------------------------------
    // Cascade-of-integrators decimator, even bits to I and odd bits to Q
    // -------------------------------------------------------------------------
    logic [6:0]  sum1_i, sum1_q;
    logic [11:0] sum2_i, sum2_q;
    logic [6:0]  sum1_in;
    logic [11:0] sum2_in;
    logic        channel_q;
    logic        restart;

    // The bit sampled now was decided in the clock that just ended
    assign channel_q = running_n[0];
    assign restart   = running_n < 7'd2;
    assign sum1_in   = (restart ? 7'd0 : (channel_q ? sum1_q : sum1_i)) + 7'(bit_in);
    assign sum2_in   = (restart ? 12'd0 : (channel_q ? sum2_q : sum2_i)) + 12'(sum1_in);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum1_i <= '0;
            sum1_q <= '0;
            sum2_i <= '0;
            sum2_q <= '0;
            code_i <= '0;
            code_q <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!running_pre) begin
                if (channel_q) begin
                    sum1_q <= sum1_in;
                    sum2_q <= sum2_in;
                end else begin
                    sum1_i <= sum1_in;
                    sum2_i <= sum2_in;
                end
                if (running_n == last_clock(running_fast)) begin
                    code_i <= sum2_i;
                    code_q <= sum2_in;
                    valid  <= 1'b1;
                end
            end
        end
    end

endmodule
