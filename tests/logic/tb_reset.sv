// ----------------------------------------------------------------------
// tb_reset.sv  reset and word check of iq_decimator
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 500.0;

    logic               clk = 1'b0;
    logic               rst_n = 1'b1;
    logic               bit_in = 1'bx;
    logic        [ 2:0] nsel = 3'd0;
    logic signed [12:0] i_out;
    logic signed [12:0] q_out;
    logic               valid;
    logic               exsync;

    iq_decimator dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .\bit   (bit_in),
        .nsel   (nsel),
        .i_out  (i_out),
        .q_out  (q_out),
        .valid  (valid),
        .exsync (exsync)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // reference count
    integer running = 0;
    integer cycle;
    integer word_start;
    integer word_length;
    integer sum_i;
    integer sum_q;
    integer expect_i = 0;
    integer expect_q = 0;
    integer expect_valid = 0;
    integer expect_exsync = 0;
    integer words_seen = 0;
    integer words_checked = 0;

    integer reset_unknowns = 0;
    integer failures = 0;
    integer pattern = 0;
    integer seed = 17;

    function automatic integer length_of(input logic [2:0] code);
        return (code > 3'd4) ? 4096 : (256 << code);
    endfunction

    function automatic integer carrier_i(input integer m);
        case (m % 4)
            0:       return 1;
            2:       return -1;
            default: return 0;
        endcase
    endfunction

    function automatic integer carrier_q(input integer m);
        case (m % 4)
            1:       return 1;
            3:       return -1;
            default: return 0;
        endcase
    endfunction

    always @(posedge clk) begin
        if (running) begin
            if (cycle == word_start) begin
                word_length = length_of(nsel);
                sum_i = 0;
                sum_q = 0;
            end
            sum_i = sum_i + carrier_i(cycle) * (bit_in ? 1 : -1);
            sum_q = sum_q + carrier_q(cycle) * (bit_in ? 1 : -1);
            expect_exsync = (cycle % 4 == 0);
            expect_valid = (cycle == word_start + word_length - 1);
            if (expect_valid) begin
                expect_i = sum_i;
                expect_q = sum_q;
                word_start = cycle + 1;
            end
            cycle = cycle + 1;
        end
    end

    // stimulus, changed half a period away from the sampling edge
    always @(negedge clk) begin
        if (running) begin
            case (pattern)
                1:       bit_in = (cycle % 4 == 0) || (cycle % 4 == 3);
                2:       bit_in = (cycle % 4 == 1) || (cycle % 4 == 2);
                default: bit_in = $random(seed) & 1;
            endcase
        end
    end

    // output check
    task automatic count_unknowns(input string where);
        integer bad;
        bad = 0;
        for (int k = 0; k < 13; k++) begin
            if ($isunknown(i_out[k])) bad++;
            if ($isunknown(q_out[k])) bad++;
        end
        if ($isunknown(valid)) bad++;
        if ($isunknown(exsync)) bad++;
        if (bad > 0)
            $display("unknown output bits: %0d %s at %0t", bad, where, $time);
        reset_unknowns = reset_unknowns + bad;
    endtask

    task automatic check_cleared(input string where);
        count_unknowns(where);
        if (i_out !== 13'sd0 || q_out !== 13'sd0 || valid !== 1'b0 || exsync !== 1'b0) begin
            $display("outputs not cleared %s at %0t", where, $time);
            failures++;
        end
    endtask

    always @(negedge clk) begin
        if (running) begin
            #1;
            count_unknowns("while running");
            if (valid !== (expect_valid != 0)) begin
                $display("valid %b, expected %0d, cycle %0d", valid, expect_valid, cycle);
                failures++;
            end
            if (exsync !== (expect_exsync != 0)) begin
                $display("exsync %b, expected %0d, cycle %0d", exsync, expect_exsync, cycle);
                failures++;
            end
            if (valid === 1'b1) begin
                words_seen++;
                words_checked++;
                if (i_out !== expect_i[12:0] || q_out !== expect_q[12:0]) begin
                    $display("word %0d: i %0d q %0d, expected %0d %0d", words_seen,
                             i_out, q_out, expect_i, expect_q);
                    failures++;
                end
            end
        end
    end

    // reset with the clock running and bit unknown, held over some clock edges or none
    task automatic reset_and_release(input logic [2:0] code, input integer edges);
        @(posedge clk);
        #(PERIOD * 0.3);
        running = 0;
        bit_in = 1'bx;
        rst_n = 1'b0;
        nsel = code;
        #1;
        check_cleared("at reset assertion");
        repeat (edges) begin
            @(negedge clk);
            #1;
            check_cleared("during reset");
        end
        if (edges > 0) begin
            @(posedge clk);
            #(PERIOD * 0.25);
        end else begin
            #(PERIOD * 0.1);
        end
        rst_n = 1'b1;
        cycle = 0;
        word_start = 0;
        expect_valid = 0;
        expect_exsync = 0;
        #1;
        check_cleared("after release");
        running = 1;
    endtask

    task automatic run_words(input integer count_words, input integer length);
        for (int w = 0; w < count_words; w++) begin
            pattern = w % 3;
            repeat (length) @(posedge clk);
        end
    endtask

    // a stalled bench ends as a failure rather than running on
    initial begin
        #(PERIOD * 200000.0);
        $display("failures = timeout");
        $fatal(1, "decimator check did not finish");
    end

    initial begin
        #(PERIOD * 3.1);

        // every nsel code, extremes of both signs and random bits
        for (int code = 0; code < 8; code++) begin
            reset_and_release(code[2:0], 3);
            words_seen = 0;
            run_words(4, length_of(code[2:0]));
            @(negedge clk);
            #2;
            if (words_seen != 4) begin
                $display("nsel %0d: %0d words, expected 4", code, words_seen);
                failures++;
            end
        end

        // nsel changed inside words takes effect at the next word
        reset_and_release(3'd1, 3);
        words_seen = 0;
        pattern = 0;
        repeat (300) @(posedge clk);
        @(negedge clk) nsel = 3'd0;
        repeat (212 + 100) @(posedge clk);
        @(negedge clk) nsel = 3'd2;
        repeat (256 + 1024 - 2) @(posedge clk);
        @(negedge clk);
        #2;
        if (words_seen != 3) begin
            $display("nsel change: %0d words, expected 3", words_seen);
            failures++;
        end

        // a reset pulse between two clock edges, in the middle of a word
        repeat (77) @(posedge clk);
        reset_and_release(3'd0, 0);
        words_seen = 0;
        run_words(2, 256);
        @(negedge clk);
        #2;
        if (words_seen != 2) begin
            $display("short reset: %0d words, expected 2", words_seen);
            failures++;
        end

        $display("words_checked = %0d", words_checked);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        if (words_checked == 0 || reset_unknowns != 0 || failures != 0)
            $fatal(1, "decimator check failed");
        $finish;
    end

endmodule
