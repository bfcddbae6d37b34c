// Clock and data recovery loop
`timescale 1ps/1ps

module cdr (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word_data,
    input  logic [7:0]  word_error,
    input  logic        last_bit,
    input  logic        run,
    input  logic        hold,
    input  logic        freeze,
    input  logic [5:0]  start_code,
    input  logic [5:0]  skew,
    input  logic [2:0]  kp_shift,
    input  logic [2:0]  ki_shift,
    output logic        pi_i_si,
    output logic        pi_i_sq,
    output logic [15:0] pi_i_w,
    output logic        pi_q_si,
    output logic        pi_q_sq,
    output logic [15:0] pi_q_w,
    output logic [5:0]  code_i,
    output logic [5:0]  code_q,
    output logic [5:0]  code_mean,
    output logic        locked,
    output logic [15:0] frequency_reading
);

    localparam int FRACTION = 16;
    localparam logic signed [17:0] ONE_STEP = 18'sd65536;

    logic signed [17:0] frequency;

    assign frequency_reading = frequency[17:2];

    // Votes per word. A sample after the pulse peak sees more of the next bit than of the previous one,
    // so an error sample that agrees with the previous bit marks an early clock and raises the code.
    logic signed [4:0] votes;

    logic [32:0] bits;

    assign bits = {word_data, last_bit};

    always_comb begin
        votes = '0;
        for (int p = 0; p < 8; p++)
            if (bits[4*p+1] && bits[4*p] != bits[4*p+2])
                votes = (word_error[p] == bits[4*p]) ? votes + 5'sd1 : votes - 5'sd1;
    end

    // sum the proportional and integral paths
    logic [21:0]        phase;
    logic [21:0]        phase_next;
    logic signed [17:0] frequency_next;
    logic signed [17:0] proportional;
    logic signed [18:0] slew;
    logic signed [18:0] slew_clamped;
    logic signed [18:0] frequency_sum;

    assign proportional = 18'(votes) <<< (5'd12 - {2'b0, kp_shift});
    assign frequency_sum = 19'(frequency) + ((ki_shift == 3'd7) ? 19'sd0
                                                     : 19'(votes) <<< (3'd6 - ki_shift));

    assign frequency_next = (frequency_sum > 19'(ONE_STEP))  ? ONE_STEP
                          : (frequency_sum < -19'(ONE_STEP)) ? -ONE_STEP
                          : frequency_sum[17:0];

    // clamp the slew to one code step a word
    assign slew = 19'(proportional) + 19'(frequency);
    always_comb begin
        if (slew > 19'(ONE_STEP))       slew_clamped = 19'(ONE_STEP);
        else if (slew < -19'(ONE_STEP)) slew_clamped = -19'(ONE_STEP);
        else                            slew_clamped = slew;
    end

    always_comb begin
        if (!run || hold) phase_next = {start_code, 16'h8000};
        else if (freeze)  phase_next = phase;
        else              phase_next = phase + 22'(slew_clamped);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= {6'd0, 16'h8000};
            frequency <= '0;
        end else begin
            phase <= phase_next;
            if (!run || hold) frequency <= '0;
            else if (!freeze) frequency <= frequency_next;
        end
    end

    // drive both interpolators, Q a quarter period later plus skew
    logic [5:0] target_i;
    logic [5:0] target_q;

    assign target_i = phase_next[FRACTION +: 6];
    assign target_q = target_i + 6'd16 + skew;

    pi_drive #(.RESET_CODE(6'd0)) drive_i (
        .clk(clk), .rst_n(rst_n), .target(target_i),
        .code(code_i), .si(pi_i_si), .sq(pi_i_sq), .w(pi_i_w)
    );

    pi_drive #(.RESET_CODE(6'd16)) drive_q (
        .clk(clk), .rst_n(rst_n), .target(target_q),
        .code(code_q), .si(pi_q_si), .sq(pi_q_sq), .w(pi_q_w)
    );

    // Circular mean of the last 64 codes. The code moves one step a word at most, so the offsets from
    // the latest code are summed along the path of steps and need no wrap while the window spans
    // less than half a circle.
    logic [1:0]         steps [63];
    logic [5:0]         latest;
    logic signed [12:0] offset_sum;
    logic signed [6:0]  travel;
    logic signed [1:0]  step;
    logic [5:0]         code_change;

    assign code_change = code_i - latest;
    assign step        = (code_change == 6'd1) ? 2'sd1 : (code_change == 6'd63) ? -2'sd1 : 2'sd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            latest     <= 6'd0;
            offset_sum <= '0;
            travel     <= '0;
            for (int k = 0; k < 63; k++) steps[k] <= 2'b00;
        end else begin
            latest     <= code_i;
            offset_sum <= offset_sum + 13'(travel) - 13'(step) * 13'sd63;
            travel     <= travel + 7'(step) - 7'(signed'(steps[62]));
            steps[0]   <= step;
            for (int k = 1; k < 63; k++) steps[k] <= steps[k-1];
        end
    end

    assign code_mean = latest + 6'((offset_sum + 13'sd32) >>> 6);

    // Declare lock after two windows of 256 words in a row whose votes nearly cancel.
    logic [7:0]         window_count;
    logic signed [12:0] window_votes;
    logic signed [12:0] window_total;
    logic               quiet_before;

    assign window_total = window_votes + 13'(votes);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            window_votes <= '0;
            quiet_before <= 1'b0;
            locked       <= 1'b0;
        end else if (!run || hold) begin
            window_count <= '0;
            window_votes <= '0;
            quiet_before <= 1'b0;
            locked       <= 1'b0;
        end else if (!freeze) begin
            window_count <= window_count + 8'd1;
            if (window_count == 8'd255) begin
                window_votes <= '0;
                quiet_before <= (window_total <= 13'sd64) && (window_total >= -13'sd64);
                locked       <= quiet_before && (window_total <= 13'sd64) && (window_total >= -13'sd64);
            end else begin
                window_votes <= window_total;
            end
        end
    end

endmodule
