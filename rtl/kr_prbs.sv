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

    always_comb begin : check
        logic [135:0] stream;                    // history in bits 6..0, the word from bit 7 on
        logic current, last;
        stream = '0;
        for (int i = 0; i < 7; i++)
            stream[6 - i] = history[i];
        for (int k = 0; k < 129; k++)
            stream[7 + k] = decision[k] ^ polarity;

        word_errors = '0;
        transition = 1'b0;
        current = 1'b0;
        last = 1'b0;
        history_next = '0;
        for (int k = 0; k < 129; k++) begin
            if (k < 127 || (k == 127 && count >= 8'd128) || (k == 128 && count >= 8'd129)) begin
                current = stream[7 + k];
                if (current ^ stream[1 + k] ^ stream[k])
                    word_errors = word_errors + 8'd1;
                if (k > 0) begin
                    last = stream[6 + k];
                    if (current != last)
                        transition = 1'b1;
                end
            end
        end

        // a word carries 127, 128 or 129 bits
        for (int i = 0; i < 7; i++)
            history_next[i] = count[1:0] == 2'b01 ? stream[135 - i] : count[1:0] == 2'b00 ? stream[134 - i]
                                                                    : stream[133 - i];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            history_valid <= 1'b0;
            lock <= 1'b0;
            errors <= '0;
            bits <= '0;
        end else begin
            if (in_valid) begin
                history <= history_next;
                history_valid <= 1'b1;
                // the all-zero state satisfies x^7 + x^6 + 1, so a word without a transition cannot hold lock
                if (!transition)
                    lock <= 1'b0;
                else if (!lock)
                    lock <= history_valid && word_errors == 8'd0;
                else if (word_errors > 8'(LOSS_ERRORS))
                    lock <= 1'b0;
            end
            if (clear) begin
                errors <= '0;
                bits <= '0;
            end else if (in_valid && lock && transition) begin
                errors <= (errors + 32'(word_errors) < errors) ? '1 : errors + 32'(word_errors);
                bits <= bits + 48'(count);
            end
        end
    end

endmodule
