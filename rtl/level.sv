// Error slicer level tracking
`timescale 1ps/1ps

module level (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word_data,
    input  logic [7:0]  word_error,
    input  logic        start,
    input  logic        run,
    input  logic [6:0]  start_level,
    input  logic [2:0]  gain_shift,
    input  logic        calibrating,
    input  logic [7:0]  error_trim,
    output logic [6:0]  level_code,
    output logic [7:0]  error_code,
    output logic        settled
);

    localparam int FRACTION = 10;

    // vote with bit-0 samples of ones
    logic signed [4:0] votes;

    always_comb begin
        votes = '0;
        for (int p = 0; p < 8; p++)
            if (word_data[4*p])
                votes = word_error[p] ? votes + 5'sd1 : votes - 5'sd1;
    end

    // accumulate a fraction of a code a vote
    logic [16:0]        accumulator;
    logic signed [17:0] sum;
    logic [16:0]        accumulator_next;

    assign sum = signed'({1'b0, accumulator}) + (18'(votes) <<< (3'd7 - gain_shift));

    assign accumulator_next = (sum < 0) ? '0 : (sum > 18'sh1ffff) ? 17'h1ffff : sum[16:0];

    assign level_code = accumulator[FRACTION +: 7];

    // Count direction reversals of the level code. A level still slewing makes none, and a settled
    // level dithers about its code.
    logic       moved;
    logic       last_rise;
    logic [2:0] reversals;
    logic [6:0] code_next;

    assign code_next = accumulator_next[FRACTION +: 7];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= {7'd16, 10'h200};
            moved       <= 1'b0;
            last_rise   <= 1'b0;
            reversals   <= '0;
        end else if (start) begin
            accumulator <= {start_level, 10'h200};
            moved       <= 1'b0;
            last_rise   <= 1'b0;
            reversals   <= '0;
        end else if (run) begin
            accumulator <= accumulator_next;
            if (code_next != level_code) begin
                moved     <= 1'b1;
                last_rise <= code_next > level_code;
                if (moved && reversals != 3'd7 && last_rise != (code_next > level_code))
                    reversals <= reversals + 3'd1;
            end
        end
    end

    assign settled = reversals >= 3'd4;

    // add the level to the error slicer's trim, except while calibrating
    logic [8:0] error_sum;

    assign error_sum  = {1'b0, error_trim} + {2'b0, level_code};
    assign error_code = calibrating ? error_trim : (error_sum[8] ? 8'd255 : error_sum[7:0]);

endmodule
