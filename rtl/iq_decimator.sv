// ----------------------------------------------------------------------
// iq_decimator.sv  I and Q integrate and dump of the bitstream
// ----------------------------------------------------------------------
`timescale 1ns / 1ns

// bit is a SystemVerilog keyword, so that port is an escaped identifier
module iq_decimator (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               \bit ,
    input  logic        [ 2:0] nsel,
    output logic signed [12:0] i_out,
    output logic signed [12:0] q_out,
    output logic               valid,
    output logic               exsync
);

    logic        [11:0] count;
    logic        [11:0] last;
    logic        [11:0] word_last;
    logic signed [12:0] acc_i;
    logic signed [12:0] acc_q;
    logic signed [12:0] next_i;
    logic signed [12:0] next_q;
    logic signed [12:0] sample;
    logic        [ 1:0] phase;
    logic               first;
    logic               dump;

    // word length from nsel
    always_comb begin
        case (nsel)
            3'd0:    last = 12'd255;
            3'd1:    last = 12'd511;
            3'd2:    last = 12'd1023;
            3'd3:    last = 12'd2047;
            default: last = 12'd4095;
        endcase
    end

    // demodulation, c_I = 1 0 -1 0 and c_Q = 0 1 0 -1
    assign phase  = count[1:0];
    assign sample = \bit  ? 13'sd1 : -13'sd1;
    assign first  = (count == 12'd0);

    // nsel is taken with the first bit of a word, so the end compare uses
    // word_last from the second bit on; every word is at least 256 long
    assign dump   = !first && (count == word_last);

    always_comb begin
        next_i = acc_i;
        next_q = acc_q;
        case (phase)
            2'd0: next_i = acc_i + sample;
            2'd1: next_q = acc_q + sample;
            2'd2: next_i = acc_i - sample;
            2'd3: next_q = acc_q - sample;
        endcase
    end

    // counter and accumulators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 12'd0;
            word_last <= 12'd255;
            acc_i     <= 13'sd0;
            acc_q     <= 13'sd0;
        end else begin
            if (first)
                word_last <= last;
            if (dump) begin
                count <= 12'd0;
                acc_i <= 13'sd0;
                acc_q <= 13'sd0;
            end else begin
                count <= count + 12'd1;
                acc_i <= next_i;
                acc_q <= next_q;
            end
        end
    end

    // output words and strobes, exsync high after each edge that took a c_I = +1 bit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i_out  <= 13'sd0;
            q_out  <= 13'sd0;
            valid  <= 1'b0;
            exsync <= 1'b0;
        end else begin
            valid  <= dump;
            exsync <= (phase == 2'd0);
            if (dump) begin
                i_out <= next_i;
                q_out <= next_q;
            end
        end
    end

endmodule
