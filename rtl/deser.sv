// 8:32 deserialiser and word clock
`timescale 1ps/1ps

module deser (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [7:0]  q,
    input  logic [1:0]  qe,
    output logic        word_clk,
    output logic [31:0] word_data,
    output logic [7:0]  word_error
);

    logic [1:0]  cycle;
    logic [23:0] data_part;
    logic [5:0]  error_part;

    // collect cycles 0 to 2 of a word
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            cycle      <= 2'd0;
            data_part  <= '0;
            error_part <= '0;
        end else begin
            cycle <= cycle + 2'd1;
            if (cycle != 2'd3) begin
                data_part[8*cycle +: 8]  <= q;
                error_part[2*cycle +: 2] <= qe;
            end
        end
    end

    // hand over the word with cycle 3
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            word_data  <= '0;
            word_error <= '0;
        end else if (cycle == 2'd3) begin
            word_data  <= {q, data_part};
            word_error <= {qe, error_part};
        end
    end

    // Raise word_clk on the edge that samples cycle 2, three clk_div periods after the hand-over.
    // Paths from word_data and word_error into the word domain therefore have three clk_div periods.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) word_clk <= 1'b0;
        else        word_clk <= cycle[1];
    end

endmodule
