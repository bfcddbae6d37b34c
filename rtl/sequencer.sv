// Bring-up sequencer
`timescale 1ps/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [3:0] bias_shift,
    input  logic       cal_done,
    input  logic       level_settled,
    input  logic       cdr_locked,
    output logic [2:0] state,
    output logic       cal_start,
    output logic       level_start,
    output logic [2:0] timeouts
);

    typedef enum logic [2:0] {
        RESET       = 3'd0,
        BIAS_WAIT   = 3'd1,
        OFFSET_CAL  = 3'd2,
        LEVEL_START = 3'd3,
        ACQUIRE     = 3'd4,
        TRACK       = 3'd5
    } state_t;

    // Time-outs in words, several times each step's expected length: calibration takes 1188 words
    // at the default vote count and 9252 at the largest, the level slews about 0.25 code a word, and
    // acquisition needs about 300 words to learn 300 ppm plus two 256-word lock windows.
    localparam logic [14:0] CAL_LIMIT     = 15'd16383;
    localparam logic [14:0] LEVEL_LIMIT   = 15'd4095;
    localparam logic [14:0] ACQUIRE_LIMIT = 15'd16383;

    state_t      current;
    logic [14:0] count;
    logic        bias_done;

    assign state     = current;
    assign bias_done = (count >= (15'h7fff >> (4'd15 - bias_shift)));

    assign cal_start   = (current == BIAS_WAIT) && bias_done;
    assign level_start = (current == OFFSET_CAL) && (cal_done || count == CAL_LIMIT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current  <= RESET;
            count    <= '0;
            timeouts <= '0;
        end else if (restart) begin
            current  <= RESET;
            count    <= '0;
            timeouts <= '0;
        end else begin
            count <= count + 15'd1;
            case (current)
                RESET: begin
                    current <= BIAS_WAIT;
                    count   <= '0;
                end

                BIAS_WAIT:
                    if (bias_done) begin
                        current <= OFFSET_CAL;
                        count   <= '0;
                    end

                OFFSET_CAL:
                    if (cal_done || count == CAL_LIMIT) begin
                        if (!cal_done) timeouts[0] <= 1'b1;
                        current     <= LEVEL_START;
                        count       <= '0;
                    end

                LEVEL_START:
                    if (level_settled || count == LEVEL_LIMIT) begin
                        if (!level_settled) timeouts[1] <= 1'b1;
                        current     <= ACQUIRE;
                        count       <= '0;
                    end

                ACQUIRE:
                    if (cdr_locked || count == ACQUIRE_LIMIT) begin
                        if (!cdr_locked) timeouts[2] <= 1'b1;
                        current     <= TRACK;
                        count       <= '0;
                    end

                TRACK:
                    count <= count;

                default: begin
                    current <= RESET;
                    count   <= '0;
                end
            endcase
        end
    end

endmodule
