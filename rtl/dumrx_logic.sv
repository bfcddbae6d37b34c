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

    // synchronise reset to both clocks
    logic rst_div_n;
    logic rst_word_n;

    reset_sync sync_div  (.clk(clk_div),  .rst_n(rst_n),     .rst_sync_n(rst_div_n));
    reset_sync sync_word (.clk(word_clk), .rst_n(rst_div_n), .rst_sync_n(rst_word_n));

    // collect words
    logic [31:0] word_data;
    logic [7:0]  word_error;

    deser deser (
        .clk_div(clk_div), .rst_n(rst_div_n), .q(q), .qe(qe),
        .word_clk(word_clk), .word_data(word_data), .word_error(word_error)
    );

    always_ff @(posedge word_clk or negedge rst_word_n) begin
        if (!rst_word_n) rx_data <= '0;
        else             rx_data <= word_data;
    end

    // decode the host registers
    logic            restart;
    logic            prbs_restart;
    logic            cdr_freeze;
    logic            code_hold;
    logic [5:0]      start_code;
    logic [5:0]      skew;
    logic [2:0]      kp_shift;
    logic [2:0]      ki_shift;
    logic [2:0]      level_shift;
    logic [2:0]      words_shift;
    logic [3:0]      bias_shift;
    logic [6:0]      start_level;
    logic [2:0]      timeouts;
    logic [4:0]      cal_timeout;
    logic            cdr_locked;
    logic            prbs_locked;
    logic [4:0][7:0] trims;
    logic [6:0]      level_code;
    logic [5:0]      code_q;
    logic [15:0]     frequency;
    logic [15:0]     prbs_errors;

    regs regs (
        .clk(word_clk), .rst_n(rst_word_n),
        .host_addr(host_addr), .host_wdata(host_wdata), .host_write(host_write), .host_rdata(host_rdata),
        .restart(restart), .prbs_restart(prbs_restart), .cdr_freeze(cdr_freeze), .code_hold(code_hold),
        .start_code(start_code), .skew(skew), .kp_shift(kp_shift), .ki_shift(ki_shift),
        .level_shift(level_shift), .words_shift(words_shift), .bias_shift(bias_shift),
        .start_level(start_level),
        .state(state), .timeouts(timeouts), .cal_timeout(cal_timeout), .cdr_locked(cdr_locked),
        .prbs_locked(prbs_locked), .trims(trims), .error_code(error_code), .level_code(level_code),
        .code_i(code_i), .code_q(code_q), .code_mean(code_mean), .frequency(frequency),
        .prbs_errors(prbs_errors)
    );

    // sequence the bring-up
    logic cal_start;
    logic cal_done;
    logic level_start;
    logic level_settled;

    sequencer sequencer (
        .clk(word_clk), .rst_n(rst_word_n), .restart(restart), .bias_shift(bias_shift),
        .cal_done(cal_done), .level_settled(level_settled), .cdr_locked(cdr_locked),
        .state(state), .cal_start(cal_start), .level_start(level_start), .timeouts(timeouts)
    );

    assign cal_idle = (state == 3'd2);

    offset_cal offset_cal (
        .clk(word_clk), .rst_n(rst_word_n), .word_data(word_data), .word_error(word_error),
        .start(cal_start), .enable(cal_idle), .words_shift(words_shift),
        .trims(trims), .cal_timeout(cal_timeout), .done(cal_done)
    );

    assign data_trim = trims[3:0];

    level level (
        .clk(word_clk), .rst_n(rst_word_n), .word_data(word_data), .word_error(word_error),
        .start(level_start), .run(state >= 3'd3), .start_level(start_level), .gain_shift(level_shift),
        .calibrating(cal_idle), .error_trim(trims[4]),
        .level_code(level_code), .error_code(error_code), .settled(level_settled)
    );

    // recover the clock
    cdr cdr (
        .clk(word_clk), .rst_n(rst_word_n), .word_data(word_data), .word_error(word_error),
        .last_bit(rx_data[31]), .run(state >= 3'd4), .hold(code_hold), .freeze(cdr_freeze),
        .start_code(start_code), .skew(skew), .kp_shift(kp_shift), .ki_shift(ki_shift),
        .pi_i_si(pi_i_si), .pi_i_sq(pi_i_sq), .pi_i_w(pi_i_w),
        .pi_q_si(pi_q_si), .pi_q_sq(pi_q_sq), .pi_q_w(pi_q_w),
        .code_i(code_i), .code_q(code_q), .code_mean(code_mean),
        .locked(cdr_locked), .frequency_reading(frequency)
    );

    // check PRBS7 from tracking on
    logic prbs_start;

    assign prbs_start = prbs_restart || (state != 3'd5);

    prbs_check prbs_check (
        .clk(word_clk), .rst_n(rst_word_n), .restart(prbs_start), .word(rx_data),
        .locked(prbs_locked), .errors(prbs_errors)
    );

endmodule
