// Interpolator controls for the crossing bench
`timescale 1ps/1ps

module pi_cross_tb;

    localparam int WORD_PS  = 2560;
    localparam int MAX_WORDS = 256;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [5:0]  start_code = '0;
    logic        pi_i_si;
    logic        pi_i_sq;
    logic [15:0] pi_i_w;
    logic        pi_q_si;
    logic        pi_q_sq;
    logic [15:0] pi_q_w;
    logic [5:0]  code_i;
    logic [5:0]  code_q;

    logic [5:0]  code_mean;
    logic        locked;
    logic [15:0] frequency_reading;

    // The loop is held, so both interpolators walk one step a word towards start_code.
    cdr dut (
        .clk(clk), .rst_n(rst_n), .word_data(32'h0), .word_error(8'h0), .last_bit(1'b0),
        .run(1'b1), .hold(1'b1), .freeze(1'b0), .start_code(start_code), .skew(6'd0),
        .kp_shift(3'd0), .ki_shift(3'd2),
        .pi_i_si(pi_i_si), .pi_i_sq(pi_i_sq), .pi_i_w(pi_i_w),
        .pi_q_si(pi_q_si), .pi_q_sq(pi_q_sq), .pi_q_w(pi_q_w),
        .code_i(code_i), .code_q(code_q), .code_mean(code_mean), .locked(locked),
        .frequency_reading(frequency_reading)
    );

    always #(WORD_PS / 2) clk = ~clk;

    // targets, one a word, from the file named by +schedule
    logic [5:0] schedule [MAX_WORDS];
    int         words;
    string      path;

    // print every control line just after each word-clock edge
    task automatic show(input string edge_name, input int word);
        $display("%s %0d %0t %0d %0d %b %b %h %b %b %h", edge_name, word, $time, code_i, code_q,
                 pi_i_si, pi_i_sq, pi_i_w, pi_q_si, pi_q_sq, pi_q_w);
    endtask

    initial begin
        if (!$value$plusargs("schedule=%s", path)) $fatal(1, "pi_cross_tb: no +schedule file");
        if (!$value$plusargs("words=%d", words)) $fatal(1, "pi_cross_tb: no +words count");
        if (words < 1 || words > MAX_WORDS) $fatal(1, "pi_cross_tb: %0d words out of range", words);
        $readmemh(path, schedule, 0, words - 1);

        // assert reset, then release it between edges
        #1 rst_n = 1'b0;
        #(WORD_PS / 4) rst_n = 1'b1;
        for (int word = 0; word < words; word++) begin
            if ($isunknown(schedule[word])) $fatal(1, "pi_cross_tb: target of word %0d unknown", word);
            start_code = schedule[word];
            @(posedge clk);
            #1 show("rise", word);
            @(negedge clk);
            #1 show("fall", word);
        end
        $display("pi_cross_tb: finished after %0d words", words);
        $finish;
    end

endmodule
