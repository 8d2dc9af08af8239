// Self-synchronising PRBS7 checker on the decided bits.
module kr_prbs (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         in_valid,
    input  logic [128:0] decision,
    input  logic [7:0]   count,
    input  logic         polarity,       // 1 inverts every decision
    input  logic         clear,

    output logic         lock,
    output logic [31:0]  errors,
    output logic [47:0]  bits
);

    localparam logic [5:0] LOSS_ERRORS = 6'd16;  // a word with more errors drops the lock

    logic [6:0] history;                         // bit 0 is the latest decided bit
    logic       history_valid;

    logic [7:0] word_errors;
    logic       transition;
    logic [6:0] history_next;

    // COUNT STAGE
    // The word's error count, transition flag and bit count are registered before the lock and the counters,
    // because the count tree and the lock update together missed 8 ns at the slow corner.
    logic       count_valid;
    logic       count_history;               // the word had a history to be checked against
    logic [7:0] count_errors;
    logic       count_transition;
    logic [7:0] count_bits;

    // The errors are summed as a balanced tree, because a running count over 129 bits maps to a chain of 129
    // incrementers that takes about 30 ns at the slow corner before placement.
    function automatic logic [7:0] count_ones(input logic [128:0] flags);
        logic [7:0] sums [256];
        for (int i = 0; i < 256; i++)
            sums[i] = i < 129 ? 8'(flags[i]) : 8'd0;
        for (int width = 128; width >= 1; width /= 2)
            for (int i = 0; i < width; i++)
                sums[i] = sums[2 * i] + sums[2 * i + 1];
        return sums[0];
    endfunction

    always_comb begin : check
        logic [135:0] stream;                    // history in bits 6..0, the word from bit 7 on
        logic [128:0] error_bits, ones, zeros;
        logic active;
        stream = '0;
        for (int i = 0; i < 7; i++)
            stream[6 - i] = history[i];
        for (int k = 0; k < 129; k++)
            stream[7 + k] = decision[k] ^ polarity;

        history_next = '0;
        for (int k = 0; k < 129; k++) begin
            active = k < 127 || (k == 127 && count >= 8'd128) || (k == 128 && count >= 8'd129);
            error_bits[k] = active && (stream[7 + k] ^ stream[1 + k] ^ stream[k]);
            // the word has a transition unless its bits are all ones or all zeros
            ones[k] = !active || decision[k];
            zeros[k] = !active || !decision[k];
        end
        word_errors = count_ones(error_bits);
        transition = !(&ones) && !(&zeros);

        // a word carries 127, 128 or 129 bits
        for (int i = 0; i < 7; i++)
            history_next[i] = count[1:0] == 2'b01 ? stream[135 - i] : count[1:0] == 2'b00 ? stream[134 - i]
                                                                    : stream[133 - i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            history_valid <= 1'b0;
            count_valid <= 1'b0;
            count_history <= 1'b0;
            count_errors <= '0;
            count_transition <= 1'b0;
            count_bits <= '0;
        end else begin
            count_valid <= in_valid;
            if (in_valid) begin
                history <= history_next;
                history_valid <= 1'b1;
                count_history <= history_valid;
                count_errors <= word_errors;
                count_transition <= transition;
                count_bits <= count;
            end
        end
    end

    // LOCK AND COUNTERS
    logic [32:0] error_total;

    assign error_total = 33'(errors) + 33'(count_errors);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            errors <= '0;
            bits <= '0;
        end else begin
            if (count_valid) begin
                // the all-zero state satisfies x^7 + x^6 + 1, so a word without a transition cannot hold lock
                if (!count_transition)
                    lock <= 1'b0;
                else if (!lock)
                    lock <= count_history && count_errors == 8'd0;
                else if (count_errors > 8'(LOSS_ERRORS))
                    lock <= 1'b0;
            end
            if (clear) begin
                errors <= '0;
                bits <= '0;
            end else if (count_valid && lock && count_transition) begin
                errors <= error_total[32] ? '1 : error_total[31:0];
                bits <= bits + 48'(count_bits);
            end
        end
    end

endmodule
