// Logic bench top level
`timescale 1ps/1ps

module logic_tb;

    logic        clk_div = 1'b0;
    logic        rst_n = 1'b0;
    logic [39:0] feed = '0;
    logic        feed_toggle = 1'b0;
    logic [3:0]  host_addr = '0;
    logic [15:0] host_wdata = '0;
    logic        host_write = 1'b0;

    logic        word_clk;
    logic [31:0] rx_data;
    logic [3:0][7:0] data_trim;
    logic [7:0]  error_code;
    logic        pi_i_si, pi_i_sq, pi_q_si, pi_q_sq;
    logic [15:0] pi_i_w, pi_q_w;
    logic [5:0]  code_i, code_mean;
    logic [2:0]  state;
    logic        cal_idle;
    logic [15:0] host_rdata;

    // Hand each fed word to the logic one clk_div cycle at a time. A new word (toggle seen) starts at
    // its first cycle; the two-stage line then puts a sampling cycle's bits on q during the second
    // cycle after it, as the demux does.
    logic        seen_toggle = 1'b0;
    logic [1:0]  slot = '0;
    logic [9:0]  line_first = '0;
    logic [9:0]  line_second = '0;
    logic [9:0]  entry;

    always_comb begin
        if (feed_toggle != seen_toggle)
            entry = feed[9:0];
        else
            entry = feed[10 * slot +: 10];
    end

    always_ff @(posedge clk_div) begin
        if (feed_toggle != seen_toggle) begin
            seen_toggle <= feed_toggle;
            slot <= 2'd1;
        end else if (slot != 2'd3) begin
            slot <= slot + 2'd1;
        end
        line_first <= entry;
        line_second <= line_first;
    end

    // grouped views, read once a half word
    wire [35:0] pi_controls = {pi_q_si, pi_q_sq, pi_q_w, pi_i_si, pi_i_sq, pi_i_w};
    wire [55:0] status = {state, cal_idle, code_mean, code_i, error_code, data_trim};

    dumrx_logic dut (
        .clk_div    (clk_div),
        .rst_n      (rst_n),
        .q          (line_second[7:0]),
        .qe         (line_second[9:8]),
        .word_clk   (word_clk),
        .rx_data    (rx_data),
        .data_trim  (data_trim),
        .error_code (error_code),
        .pi_i_si    (pi_i_si),
        .pi_i_sq    (pi_i_sq),
        .pi_i_w     (pi_i_w),
        .pi_q_si    (pi_q_si),
        .pi_q_sq    (pi_q_sq),
        .pi_q_w     (pi_q_w),
        .code_i     (code_i),
        .code_mean  (code_mean),
        .state      (state),
        .cal_idle   (cal_idle),
        .host_addr  (host_addr),
        .host_wdata (host_wdata),
        .host_write (host_write),
        .host_rdata (host_rdata)
    );

endmodule
