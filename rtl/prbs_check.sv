// PRBS7 checker
`timescale 1ps/1ps

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [31:0] word,
    output logic        locked,
    output logic [15:0] errors
);

    localparam logic [2:0] CONFIRM_WORDS = 3'd7;

    // The checker seeds from received bits, then runs free, so that a wrong bit is counted once
    // rather than three times as in a self-synchronising checker.
    typedef enum logic [1:0] {SEARCH, CONFIRM, LOCK} phase_t;

    // state bit k holds the bit k + 1 places before the next one
    function automatic logic [6:0] seed_of(input logic [31:0] bits);
        for (int k = 0; k < 7; k++) seed_of[k] = bits[31-k];
    endfunction

    phase_t     phase;
    logic [2:0] confirmed;
    logic [6:0] reference;
    logic [6:0] reference_next;
    logic [31:0] expected;
    logic [31:0] mismatch;
    logic [5:0]  mismatch_count;
    logic [16:0] errors_sum;

    // predict the word and the next state, x^7 + x^6 + 1
    function automatic logic [38:0] advance(input logic [6:0] from);
        logic [6:0]  lfsr;
        logic [31:0] bits;
        lfsr = from;
        for (int k = 0; k < 32; k++) begin
            bits[k] = lfsr[6] ^ lfsr[5];
            lfsr    = {lfsr[5:0], bits[k]};
        end
        advance = {lfsr, bits};
    endfunction

    assign {reference_next, expected} = advance(reference);

    assign mismatch = word ^ expected;

    always_comb begin
        mismatch_count = '0;
        for (int k = 0; k < 32; k++) mismatch_count = mismatch_count + 6'(mismatch[k]);
    end

    assign errors_sum = {1'b0, errors} + 17'(mismatch_count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= SEARCH;
            confirmed <= '0;
            reference <= '0;
            locked    <= 1'b0;
            errors    <= '0;
        end else if (restart) begin
            phase     <= SEARCH;
            confirmed <= '0;
            locked    <= 1'b0;
            errors    <= '0;
        end else begin
            case (phase)
                SEARCH:
                    // an all-zero state never occurs in the sequence
                    if (seed_of(word) != 7'd0) begin
                        reference <= seed_of(word);
                        confirmed <= '0;
                        phase     <= CONFIRM;
                    end

                CONFIRM:
                    if (mismatch != 32'd0) begin
                        reference <= seed_of(word);
                        confirmed <= '0;
                        if (seed_of(word) == 7'd0) phase <= SEARCH;
                    end else begin
                        reference <= reference_next;
                        confirmed <= confirmed + 3'd1;
                        if (confirmed == CONFIRM_WORDS) begin
                            phase  <= LOCK;
                            locked <= 1'b1;
                        end
                    end

                default: begin
                    reference <= reference_next;
                    errors    <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
                end
            endcase
        end
    end

endmodule
