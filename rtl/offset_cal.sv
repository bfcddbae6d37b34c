// Slicer offset calibration
`timescale 1ps/1ps

module offset_cal (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [31:0]     word_data,
    input  logic [7:0]      word_error,
    input  logic            start,
    input  logic            enable,
    input  logic [2:0]      words_shift,
    output logic [4:0][7:0] trims,
    output logic [4:0]      cal_timeout,
    output logic            done
);

    // Wait four words after a code change. The new threshold reaches the word domain two words later
    // through the demux and the deserialiser, and two more words are margin.
    localparam logic [10:0] SETTLE_WORDS = 11'd4;

    // Each decision counts 8 samples a word for every slicer over 2^(4 + words_shift) words, 1024
    // samples at the default of 3. With the idle input's noise at sigma of about 9 trim steps (16 mV
    // over 1.9 mV), a trial code x steps from the one that cancels the offset reads ones with a
    // probability that differs from 1/2 by about x / (sigma * sqrt(2 pi)). A count of N samples has a
    // standard deviation of sqrt(N) / 2, so the count blurs the decision point by
    // sigma * sqrt(2 pi) / (2 sqrt(N)) = 0.35 steps at N = 1024. A trial one step from that code is
    // then misjudged with a probability of about 0.2% (2.8 sigma), which keeps the final code within
    // one step of it.
    logic [2:0]  shift;
    logic [10:0] words;

    assign shift = (words_shift == 3'd7) ? 3'd6 : words_shift;
    assign words = 11'd16 << shift;

    // count each slicer's ones in this word
    logic [3:0] word_ones [5];

    always_comb begin
        for (int s = 0; s < 5; s++) word_ones[s] = '0;
        for (int p = 0; p < 8; p++) begin
            for (int s = 0; s < 4; s++) word_ones[s] = word_ones[s] + 4'(word_data[4*p+s]);
            word_ones[4] = word_ones[4] + 4'(word_error[p]);
        end
    end

    // search one bit a decision
    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

    phase_t      phase;
    logic [7:0]  trial;
    logic        checking;
    logic [10:0] count;
    logic [13:0] ones      [5];
    logic [13:0] ones_next [5];
    logic [13:0] half;
    logic        last_word;

    always_comb
        for (int s = 0; s < 5; s++) ones_next[s] = ones[s] + 14'(word_ones[s]);

    assign half      = 14'd64 << shift;
    assign last_word = (phase == COUNT) && (count == words - 11'd1);

    // Fewer than 1/4 or more than 3/4 ones after the search, at a rail, means the offset lies beyond the
    // trim range. Inside the range the search ends up to a step below the balancing code, and the error
    // slicer's doubled step can then read more than 3/4 ones on low noise, so only a rail is judged.
    function automatic logic far_from_half(input logic [13:0] value, input logic [13:0] half_count);
        far_from_half = (value < (half_count >> 1)) || (value > half_count + (half_count >> 1));
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            trial       <= '0;
            checking    <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
            cal_timeout <= '0;
            for (int s = 0; s < 5; s++) begin
                trims[s]   <= 8'd128;
                ones[s]  <= '0;
            end
        end else if (start) begin
            phase       <= SETTLE;
            trial       <= 8'h80;
            checking    <= 1'b0;
            count       <= '0;
            done        <= 1'b0;
            cal_timeout <= '0;
            for (int s = 0; s < 5; s++) trims[s] <= 8'h80;
        end else if (!enable) begin
            phase <= IDLE;
        end else begin
            case (phase)
                SETTLE: begin
                    count <= count + 11'd1;
                    if (count == SETTLE_WORDS - 11'd1) begin
                        phase <= COUNT;
                        count <= '0;
                        for (int s = 0; s < 5; s++) ones[s] <= '0;
                    end
                end

                COUNT: begin
                    count <= count + 11'd1;
                    for (int s = 0; s < 5; s++) ones[s] <= ones_next[s];
                    if (last_word) begin
                        count <= '0;
                        if (checking) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            for (int s = 0; s < 5; s++)
                                cal_timeout[s] <= far_from_half(ones_next[s], half)
                                                  && (trims[s] == 8'd0 || trims[s] == 8'd255);
                        end else begin
                            // keep the trial bit where the slicer still reads mostly ones
                            phase <= SETTLE;
                            trial <= trial >> 1;
                            for (int s = 0; s < 5; s++)
                                trims[s] <= (ones_next[s] > half ? trims[s] : trims[s] & ~trial)
                                            | (trial >> 1);
                            if (trial == 8'h01) checking <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
