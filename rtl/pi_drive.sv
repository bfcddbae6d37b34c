// Interpolator controls
`timescale 1ps/1ps

module pi_drive #(
    parameter logic [5:0] RESET_CODE = 6'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  target,
    output logic [5:0]  code,
    output logic        si,
    output logic        sq,
    output logic [15:0] w
);

    /* verilator lint_off UNUSEDSIGNAL */
    // each helper reads only the bits of the code that it needs

    // cells on the Q axis count up in even quadrants and down in odd ones
    function automatic logic [15:0] cells_of(input logic [5:0] value);
        logic [4:0] on_q;
        on_q = value[4] ? 5'd16 - {1'b0, value[3:0]} : {1'b0, value[3:0]};
        for (int k = 0; k < 16; k++) cells_of[k] = (5'(k) < on_q);
    endfunction

    // si in quadrants 0 and 3, sq in quadrants 0 and 1
    function automatic logic [1:0] signs_of(input logic [5:0] value);
        signs_of = {value[5] == value[4], !value[5]};
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    logic [5:0]  distance;
    logic [5:0]  next_code;
    logic [1:0]  next_signs;
    logic [1:0]  signs_wanted;
    logic        axis_empty;
    logic        sign_first;
    logic        pending;
    logic [5:0]  pending_code;

    // one step along the shorter way round
    assign distance   = target - code;
    assign next_code  = distance[5] ? code - 6'd1 : code + 6'd1;
    assign next_signs = signs_of(next_code);

    // An axis whose sign must flip is empty either before the step (then the sign goes first)
    // or after it (then the cell goes first).
    assign axis_empty = (next_signs[1] != signs_wanted[1]) ? (w == 16'hffff) : (w == 16'h0000);
    assign sign_first = (next_signs != signs_wanted) && axis_empty;

    // cells and the requested signs on the rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code         <= RESET_CODE;
            w            <= cells_of(RESET_CODE);
            signs_wanted <= signs_of(RESET_CODE);
            pending      <= 1'b0;
            pending_code <= RESET_CODE;
        end else if (pending) begin
            code    <= pending_code;
            w       <= cells_of(pending_code);
            pending <= 1'b0;
        end else if (distance != 6'd0) begin
            signs_wanted <= next_signs;
            if (sign_first) begin
                pending      <= 1'b1;
                pending_code <= next_code;
            end else begin
                code <= next_code;
                w    <= cells_of(next_code);
            end
        end
    end

    // Change a sign on the falling edge, half a word clock away from any cell move, so that a skew
    // between the sign and cell lines never puts a cell on the wrong sign.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) {si, sq} <= signs_of(RESET_CODE);
        else        {si, sq} <= signs_wanted;
    end

endmodule
