// Host registers
`timescale 1ps/1ps

module regs (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [3:0]      host_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    // bit 15 is reserved in every register
    input  logic [15:0]     host_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic            host_write,
    output logic [15:0]     host_rdata,

    // control
    output logic            restart,
    output logic            prbs_restart,
    output logic            cdr_freeze,
    output logic            code_hold,
    output logic [5:0]      start_code,
    output logic [5:0]      skew,
    output logic [2:0]      kp_shift,
    output logic [2:0]      ki_shift,
    output logic [2:0]      level_shift,
    output logic [2:0]      words_shift,
    output logic [3:0]      bias_shift,
    output logic [6:0]      start_level,

    // status
    input  logic [2:0]      state,
    input  logic [2:0]      timeouts,
    input  logic [4:0]      cal_timeout,
    input  logic            cdr_locked,
    input  logic            prbs_locked,
    input  logic [4:0][7:0] trims,
    input  logic [7:0]      error_code,
    input  logic [6:0]      level_code,
    input  logic [5:0]      code_i,
    input  logic [5:0]      code_q,
    input  logic [5:0]      code_mean,
    input  logic [15:0]     frequency,
    input  logic [15:0]     prbs_errors
);

    localparam logic [3:0] CONTROL     = 4'd0;
    localparam logic [3:0] CDR_START   = 4'd1;
    localparam logic [3:0] SKEW        = 4'd2;
    localparam logic [3:0] GAINS       = 4'd3;
    localparam logic [3:0] SETUP       = 4'd4;
    localparam logic [3:0] STATUS      = 4'd5;
    localparam logic [3:0] TRIM_D01    = 4'd6;
    localparam logic [3:0] TRIM_D23    = 4'd7;
    localparam logic [3:0] TRIM_ERROR  = 4'd8;
    localparam logic [3:0] LEVEL       = 4'd9;
    localparam logic [3:0] CODES       = 4'd10;
    localparam logic [3:0] CODE_Q      = 4'd11;
    localparam logic [3:0] FREQUENCY   = 4'd12;
    localparam logic [3:0] PRBS_ERRORS = 4'd13;

    // write, with both restarts as one-word pulses
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart      <= 1'b0;
            prbs_restart <= 1'b0;
            cdr_freeze   <= 1'b0;
            code_hold    <= 1'b0;
            start_code   <= 6'd0;
            skew         <= 6'd0;
            kp_shift     <= 3'd0;
            ki_shift     <= 3'd2;
            level_shift  <= 3'd1;
            words_shift  <= 3'd3;
            bias_shift   <= 4'd10;
            start_level  <= 7'd16;
        end else begin
            restart      <= 1'b0;
            prbs_restart <= 1'b0;
            if (host_write) begin
                case (host_addr)
                    CONTROL: begin
                        restart      <= host_wdata[0];
                        prbs_restart <= host_wdata[1];
                        cdr_freeze   <= host_wdata[2];
                        code_hold    <= host_wdata[3];
                    end
                    CDR_START: start_code <= host_wdata[5:0];
                    SKEW:      skew       <= host_wdata[5:0];
                    GAINS: begin
                        kp_shift    <= host_wdata[2:0];
                        ki_shift    <= host_wdata[6:4];
                        level_shift <= host_wdata[10:8];
                    end
                    SETUP: begin
                        words_shift <= host_wdata[2:0];
                        bias_shift  <= host_wdata[7:4];
                        start_level <= host_wdata[14:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // read
    logic [15:0] trims_01;
    logic [15:0] trims_23;
    logic [15:0] error_trims;

    assign trims_01    = {trims[1], trims[0]};
    assign trims_23    = {trims[3], trims[2]};
    assign error_trims = {error_code, trims[4]};

    always_comb begin
        case (host_addr)
            CONTROL:     host_rdata = {12'd0, code_hold, cdr_freeze, 2'b00};
            CDR_START:   host_rdata = {10'd0, start_code};
            SKEW:        host_rdata = {10'd0, skew};
            GAINS:       host_rdata = {5'd0, level_shift, 1'b0, ki_shift, 1'b0, kp_shift};
            SETUP:       host_rdata = {1'b0, start_level, bias_shift, 1'b0, words_shift};
            STATUS:      host_rdata = {3'd0, prbs_locked, cdr_locked, cal_timeout, timeouts, state};
            TRIM_D01:    host_rdata = trims_01;
            TRIM_D23:    host_rdata = trims_23;
            TRIM_ERROR:  host_rdata = error_trims;
            LEVEL:       host_rdata = {9'd0, level_code};
            CODES:       host_rdata = {2'd0, code_mean, 2'd0, code_i};
            CODE_Q:      host_rdata = {10'd0, code_q};
            FREQUENCY:   host_rdata = frequency;
            PRBS_ERRORS: host_rdata = prbs_errors;
            default:     host_rdata = 16'd0;
        endcase
    end

endmodule
