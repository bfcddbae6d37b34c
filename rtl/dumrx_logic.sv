// dumrx receive logic
`timescale 1ps/1ps

module dumrx_logic (
    input  logic                  clk_div,
    input  logic                  rst_n,
    input  logic [7:0]            q,
    input  logic [1:0]            qe,
    output logic                  word_clk,
    output logic [31:0]           rx_data,
    output logic [3:0][7:0]       data_trim,
    output logic [7:0]            error_code,
    output logic                  pi_i_si,
    output logic                  pi_i_sq,
    output logic [15:0]           pi_i_w,
    output logic                  pi_q_si,
    output logic                  pi_q_sq,
    output logic [15:0]           pi_q_w,
    output logic [5:0]            code_i,
    output logic [5:0]            code_mean,
    output logic [2:0]            state,
    output logic                  cal_idle,
    input  logic [3:0]            host_addr,
    input  logic [15:0]           host_wdata,
    input  logic                  host_write,
    output logic [15:0]           host_rdata
);

    // placeholder outputs: code 0, trims at zero threshold
    assign word_clk   = clk_div;
    assign rx_data    = '0;
    assign data_trim  = {4{8'd128}};
    assign error_code = 8'd128;
    assign pi_i_si    = 1'b1;
    assign pi_i_sq    = 1'b1;
    assign pi_i_w     = '0;
    assign pi_q_si    = 1'b0;
    assign pi_q_sq    = 1'b1;
    assign pi_q_w     = '1;
    assign code_i     = '0;
    assign code_mean  = '0;
    assign state      = '0;
    assign cal_idle   = 1'b0;
    assign host_rdata = '0;

endmodule
