// Reset test of the logic
`timescale 1ps/1ps

module reset_tb;

    localparam int FIRST_WORDS  = 400;
    localparam int SECOND_WORDS = 100;
    localparam int ADDRESSES    = 16;

    logic                  clk_div = 1'b0;
    logic                  rst_n = 1'b0;
    logic [7:0]            q = '0;
    logic [1:0]            qe = '0;
    logic                  word_clk;
    logic [31:0]           rx_data;
    logic [3:0][7:0]       data_trim;
    logic [7:0]            error_code;
    logic                  pi_i_si;
    logic                  pi_i_sq;
    logic [15:0]           pi_i_w;
    logic                  pi_q_si;
    logic                  pi_q_sq;
    logic [15:0]           pi_q_w;
    logic [5:0]            code_i;
    logic [5:0]            code_mean;
    logic [2:0]            state;
    logic                  cal_idle;
    logic [3:0]            host_addr = '0;
    logic [15:0]           host_wdata = '0;
    logic                  host_write = 1'b0;
    logic [15:0]           host_rdata;

    dumrx_logic dut (.*);

    // run the demux clock at 1.5625 GHz
    always #320 clk_div = ~clk_div;

    // drive PRBS7 data and error bits away from the sampling edge
    logic [6:0] lfsr = 7'h7f;

    always @(negedge clk_div) begin
        for (int k = 0; k < 10; k++) lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        q  <= {lfsr[6:0], lfsr[0] ^ lfsr[3]};
        qe <= lfsr[2:1];
    end

    // check every output but host_rdata, then host_rdata at each address
    logic [124:0] outputs;

    assign outputs = {word_clk, rx_data, data_trim, error_code, pi_i_si, pi_i_sq, pi_i_w,
                      pi_q_si, pi_q_sq, pi_q_w, code_i, code_mean, state, cal_idle};

    longint unknown = 0;
    longint checked = 0;

    function automatic int unknown_bits(input logic [124:0] value, input int width);
        unknown_bits = 0;
        for (int k = 0; k < width; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1) unknown_bits++;
    endfunction

    task automatic check_word();
        #1;
        unknown += unknown_bits(outputs, $bits(outputs));
        checked += $bits(outputs);
        for (int address = 0; address < ADDRESSES; address++) begin
            host_addr = 4'(address);
            #1;
            unknown += unknown_bits(125'(host_rdata), $bits(host_rdata));
            checked += $bits(host_rdata);
        end
        host_addr = '0;
    endtask

    // write a register between word clock edges
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge word_clk);
        host_addr  = address;
        host_wdata = value;
        host_write = 1'b1;
        @(negedge word_clk);
        host_write = 1'b0;
        host_addr  = '0;
    endtask

    int words = 0;

    // Count words from the first word clock edge after each release of reset.
    always @(posedge word_clk) begin
        if (rst_n) begin
            check_word();
            words++;
            if (words % 100 == 0) $fwrite(32'h8000_0002, "reset_tb: %0d words, state %0d\n", words, state);
        end
    end

    initial begin
        // hold reset, then release it between clock edges
        #10000;
        rst_n = 1'b1;

        // shorten the bias wait and the calibration votes, so that bring-up passes several states
        repeat (8) @(posedge word_clk);
        write_register(4'd4, 16'h1040);
        write_register(4'd3, 16'h0120);
        wait (words == FIRST_WORDS);

        // assert reset in the middle of a word clock period and release it again
        #1000;
        rst_n = 1'b0;
        #10000;
        rst_n = 1'b1;
        wait (words == FIRST_WORDS + SECOND_WORDS);

        $display("unknown_outputs = %0d", unknown);
        $display("checked_bits = %0d", checked);
        $display("reset_tb: finished after %0d words", words);
        $finish;
    end

    // stop a run whose word clock never starts
    initial begin
        #(64'd3000 * (FIRST_WORDS + SECOND_WORDS + 100));
        $display("reset_tb: word clock stopped after %0d words", words);
        $finish;
    end

endmodule
