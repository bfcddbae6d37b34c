// Offset calibration against a comparator table
`timescale 1ps/1ps

module offset_cal_tb;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic [31:0]     word_data;
    logic [7:0]      word_error;
    logic            start = 1'b0;
    logic            enable = 1'b0;
    logic [2:0]      words_shift = 3'd0;
    logic [4:0][7:0] trims;
    logic [4:0]      cal_timeout;
    logic            done;

    offset_cal dut (.*);

    always #500 clk = ~clk;

    // One line a slicer, 256 decisions indexed by trim code (code 0 as the rightmost digit)
    logic [255:0] table_bits [5];
    string        path;

    initial begin
        if (!$value$plusargs("table=%s", path)) begin
            $display("offset_cal_tb: no +table given");
            $fatal(1);
        end
        $readmemb(path, table_bits);
        for (int s = 0; s < 5; s++)
            if ($isunknown(table_bits[s])) begin
                $display("offset_cal_tb: slicer %0d has no full line in %s", s, path);
                $fatal(1);
            end
    end

    // answer every sample of a word from the slicer's current code
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            for (int s = 0; s < 4; s++) word_data[4*p+s] = table_bits[s][trims[s]];
            word_error[p] = table_bits[4][trims[4]];
        end
    end

    // reset, start once, wait for done
    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start  <= 1'b0;
        enable <= 1'b1;
        for (int cycle = 0; cycle < 20000 && !done; cycle++) @(posedge clk);
        if (!done) begin
            $display("offset_cal_tb: no done after 20000 words");
            $fatal(1);
        end
        for (int s = 0; s < 5; s++) $display("trim%0d = %0d", s, trims[s]);
        $finish;
    end

endmodule
