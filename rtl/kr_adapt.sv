// Desired-waveform adaptation of the eight phase-binned DFE coefficients and of S_AVE.
module kr_adapt #(
    parameter int LATENCY = 3,           // words from a word's accumulation to the first word that uses it
    parameter int DECISION_STAGES = 1,   // word registers from the stage that reads alpha to this one
    parameter int ADAPT_POSITION = 16    // bit 32q + ADAPT_POSITION adapts in quarter q
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               enter_valid,     // a word enters the stage that reads alpha
    input  logic               enter_freeze,

    input  logic               in_valid,        // a decided word
    input  logic               in_freeze,
    input  logic [776:0]       in_codes,
    input  logic [27:0]        in_phi,
    input  logic [7:0]         in_first,
    input  logic [143:0]       in_alpha,
    input  logic [131:0]       in_slots,
    input  logic [7:0]         in_count,

    input  logic [3:0]         mu_shift,
    input  logic [3:0]         save_shift,
    input  logic               override_load,
    input  logic [143:0]       override_alpha,
    input  logic [16:0]        override_s_ave,

    output logic [143:0]       alpha,
    output logic [16:0]        s_ave,

    output logic               out_valid,
    output logic [143:0]       out_alpha,       // after the word, as the model reports it
    output logic [16:0]        out_s_ave,
    output logic [5:0]         early_updates,
    output logic [5:0]         late_updates,
    output logic [47:0]        bin_updates,     // updates of bin b in bits 6b+5..6b
    output logic [5:0]         eye_count        // adapting bits within S_AVE/4 of their threshold
);

    localparam int SLOT = ADAPT_POSITION + 2;   // slot 33q + j holds bit 32q + j - 2
    localparam logic signed [18:0] ALPHA_MAX = 19'sd131071;

    // The accumulators take a word's terms in the cycle after its decisions, so an update can reach alpha no
    // sooner than two words after the word that reads alpha has passed this stage.
    if (LATENCY != DECISION_STAGES + 2 || ADAPT_POSITION < 1 || ADAPT_POSITION > 29) begin : bad_settings
        $error("kr_adapt supports LATENCY = DECISION_STAGES + 2 and ADAPT_POSITION from 1 to 29");
    end

    function automatic logic signed [4:0] sample_value(input logic [2:0] code);
        sample_value = $signed({~code[2], ~code[2], code[1:0], 1'b1});
    endfunction

    // (|x| - 1) / 2
    function automatic logic [1:0] magnitude(input logic [2:0] code);
        magnitude = code[2] ? code[1:0] : ~code[1:0];
    endfunction

    function automatic logic [10:0] tri_ratio(input logic [5:0] index);
        case (index)
            6'd0:  tri_ratio = 11'd0;   6'd1:  tri_ratio = 11'd16;  6'd2:  tri_ratio = 11'd33;
            6'd3:  tri_ratio = 11'd50;  6'd4:  tri_ratio = 11'd68;  6'd5:  tri_ratio = 11'd87;
            6'd6:  tri_ratio = 11'd106; 6'd7:  tri_ratio = 11'd126; 6'd8:  tri_ratio = 11'd146;
            6'd9:  tri_ratio = 11'd168; 6'd10: tri_ratio = 11'd190; 6'd11: tri_ratio = 11'd213;
            6'd12: tri_ratio = 11'd236; 6'd13: tri_ratio = 11'd261; 6'd14: tri_ratio = 11'd287;
            6'd15: tri_ratio = 11'd313; 6'd16: tri_ratio = 11'd341; 6'd17: tri_ratio = 11'd370;
            6'd18: tri_ratio = 11'd401; 6'd19: tri_ratio = 11'd432; 6'd20: tri_ratio = 11'd465;
            6'd21: tri_ratio = 11'd500; 6'd22: tri_ratio = 11'd536; 6'd23: tri_ratio = 11'd574;
            6'd24: tri_ratio = 11'd614; 6'd25: tri_ratio = 11'd656; 6'd26: tri_ratio = 11'd701;
            6'd27: tri_ratio = 11'd747; 6'd28: tri_ratio = 11'd796; 6'd29: tri_ratio = 11'd848;
            6'd30: tri_ratio = 11'd904; 6'd31: tri_ratio = 11'd962; default: tri_ratio = 11'd1024;
        endcase
    endfunction

    function automatic logic signed [17:0] clamp_alpha(input logic signed [26:0] value);
        if (value > 27'(ALPHA_MAX))
            clamp_alpha = 18'(ALPHA_MAX);
        else if (value < -27'(ALPHA_MAX))
            clamp_alpha = 18'(-ALPHA_MAX);
        else
            clamp_alpha = 18'(value);
    endfunction

    // QUARTER SETTINGS
    logic [6:0] fraction [0:3];   // weight of the later sample, 1..64
    logic [1:0] offset [0:3];     // m0 = 2n + offset - 1
    logic [1:0] early_bin [0:3];

    always_comb begin : quarter_settings
        logic [6:0] phi;
        for (int q = 0; q < 4; q++) begin
            phi = in_phi[7 * q +: 7];
            if (phi == 7'd0) begin
                fraction[q] = 7'd64;
                offset[q] = 2'd0;
            end else if (phi <= 7'd64) begin
                fraction[q] = phi;
                offset[q] = 2'd1;
            end else begin
                fraction[q] = phi - 7'd64;
                offset[q] = 2'd2;
            end
            early_bin[q] = 2'((7'd64 - fraction[q]) >> 4);
        end
    end

    // ERROR TERMS
    logic signed [21:0] word_terms [0:7];
    logic [2:0]         bin_count [0:7];
    logic [2:0]         early_total, late_total, near_total;

    always_comb begin : error_terms
        logic signed [4:0]  x0, x1;
        logic               previous, current, next;
        logic [16:0]        reference_far, reference_early, reference_late;
        logic signed [18:0] alpha_early, alpha_late;
        logic signed [19:0] early_term, late_term;
        logic signed [25:0] distance;
        logic signed [12:0] u;
        logic signed [25:0] level;
        int base;

        for (int b = 0; b < 8; b++) begin
            word_terms[b] = '0;
            bin_count[b] = '0;
        end
        early_total = '0;
        late_total = '0;
        near_total = '0;

        for (int q = 0; q < 4; q++) begin
            base = 64 * q + 2 * SLOT - 1;
            x0 = sample_value(in_codes[3 * (base + offset[q]) +: 3]);
            x1 = sample_value(in_codes[3 * (base + 1 + offset[q]) +: 3]);
            previous = in_slots[33 * q + SLOT - 1];
            current = in_slots[33 * q + SLOT];
            next = in_slots[33 * q + SLOT + 1];

            reference_far = 17'((28'(s_ave) * 28'(tri_ratio(fraction[q] < 7'd32 ? fraction[q][5:0]
                                                                               : 6'(7'd64 - fraction[q])))
                                 + 28'd512) >> 10);
            reference_early = fraction[q] >= 7'd32 ? reference_far : s_ave;
            reference_late = fraction[q] >= 7'd32 ? s_ave : reference_far;
            alpha_early = 19'($signed(in_alpha[18 * early_bin[q] +: 18]));
            alpha_late = 19'($signed(in_alpha[18 * (int'(early_bin[q]) + 4) +: 18]));

            // the early sample adapts when d[n] differs from d[n-1], the late one when d[n+1] differs from d[n]
            early_term = ((previous ? 20'(x0) : -20'(x0)) <<< 14) - 20'(alpha_early) +
                         $signed({3'd0, reference_early});
            late_term = ((previous ? 20'(x1) : -20'(x1)) <<< 14) - 20'(alpha_late) +
                        (current == previous ? -$signed({3'd0, reference_late}) : $signed({3'd0, reference_late}));
            if (current != previous) begin
                word_terms[early_bin[q]] = word_terms[early_bin[q]] + 22'(early_term);
                bin_count[early_bin[q]] = bin_count[early_bin[q]] + 3'd1;
                early_total = early_total + 3'd1;
            end
            if (next != current) begin
                word_terms[early_bin[q] + 4] = word_terms[early_bin[q] + 4] + 22'(late_term);
                bin_count[early_bin[q] + 4] = bin_count[early_bin[q] + 4] + 3'd1;
                late_total = late_total + 3'd1;
            end

            // eye measure, |u 2^14 - d[n-1] A| < 16 S_AVE with u and A scaled by 64
            u = (13'(x0) <<< 6) + 13'((x1 - x0) * $signed({1'b0, fraction[q]}));
            level = (26'(alpha_early) <<< 6) + 26'((alpha_late - alpha_early) * $signed({1'b0, fraction[q]}));
            distance = (26'(u) <<< 14) - (previous ? level : -level);
            if (distance < $signed({5'd0, s_ave, 4'd0}) && distance > -$signed({5'd0, s_ave, 4'd0}))
                near_total = near_total + 3'd1;
        end
    end

    // S_AVE STEP
    // S_AVE takes every decided bit at its nearer sample, so |x| is summed over the whole word.
    logic [16:0] s_ave_next;

    always_comb begin : s_ave_step
        logic [8:0]  pair_sum;
        logic [1:0]  shift;
        logic [9:0]  magnitude_sum;
        logic signed [29:0] count_product, difference, updated;

        magnitude_sum = 10'(in_count);
        for (int q = 0; q < 4; q++) begin
            // nearer sample of slot j is sample 64q + 2j + shift
            shift = fraction[q] >= 7'd32 ? offset[q] : offset[q] - 2'd1;
            if (offset[q] == 2'd0)
                shift = 2'd0;
            pair_sum = '0;
            for (int j = 0; j < 33; j++)
                if (j >= in_first[2 * q +: 2])
                    pair_sum = pair_sum + 9'(magnitude(in_codes[3 * (64 * q + 2 * j + shift) +: 3]));
            magnitude_sum = magnitude_sum + {pair_sum, 1'b0};
        end

        // count is 127, 128 or 129
        count_product = $signed(30'(s_ave) <<< 7);
        if (in_count == 8'd129)
            count_product = count_product + $signed(30'(s_ave));
        else if (in_count == 8'd127)
            count_product = count_product - $signed(30'(s_ave));

        difference = ($signed(30'(magnitude_sum)) <<< 14) - count_product + (30'sd1 <<< (save_shift - 4'd1));
        updated = $signed(30'(s_ave)) + (difference >>> save_shift);
        if (updated < 0)
            s_ave_next = '0;
        else if (updated > 30'sd131071)
            s_ave_next = 17'd131071;
        else
            s_ave_next = 17'(updated);
    end

    // ACCUMULATORS
    // Every word's terms go into eight accumulators. Each word that reads alpha is preceded by the update of one
    // bin, in turn, which adds its rounded accumulator to alpha and clears it.
    logic signed [24:0] accumulator [0:7];
    logic signed [21:0] held [0:7];
    logic               held_valid;
    logic [2:0]         update_bin;
    logic signed [17:0] alpha_updated;

    always_comb begin : bin_update
        logic signed [24:0] rounded;
        rounded = (accumulator[update_bin] + (25'sd1 <<< (mu_shift - 4'd1))) >>> mu_shift;
        alpha_updated = clamp_alpha(27'($signed(alpha[18 * update_bin +: 18])) + 27'(rounded));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha <= '0;
            s_ave <= 17'(4 << 14);
            held_valid <= 1'b0;
            update_bin <= '0;
            for (int b = 0; b < 8; b++) begin
                held[b] <= '0;
                accumulator[b] <= '0;
            end
        end else if (override_load) begin
            for (int b = 0; b < 8; b++) begin
                alpha[18 * b +: 18] <= clamp_alpha(27'($signed(override_alpha[18 * b +: 18])));
                accumulator[b] <= '0;
            end
            s_ave <= override_s_ave;
            held_valid <= 1'b0;
        end else begin
            if (enter_valid) begin
                if (enter_freeze) begin
                    for (int b = 0; b < 8; b++)
                        accumulator[b] <= '0;
                end else begin
                    alpha[18 * update_bin +: 18] <= alpha_updated;
                    update_bin <= update_bin + 3'd1;
                    for (int b = 0; b < 8; b++) begin
                        if (in_valid ? !in_freeze : held_valid)
                            accumulator[b] <= (3'(b) == update_bin ? 25'sd0 : accumulator[b]) +
                                              25'(in_valid ? word_terms[b] : held[b]);
                        else if (3'(b) == update_bin)
                            accumulator[b] <= '0;
                    end
                end
                held_valid <= 1'b0;
            end else if (in_valid) begin
                held_valid <= !in_freeze;
                for (int b = 0; b < 8; b++)
                    held[b] <= word_terms[b];
            end
            if (in_valid && !in_freeze)
                s_ave <= s_ave_next;
        end
    end

    // WORD REPORT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_valid <= 1'b0;
            out_alpha <= '0;
            out_s_ave <= '0;
            early_updates <= '0;
            late_updates <= '0;
            bin_updates <= '0;
            eye_count <= '0;
        end else begin
            out_valid <= in_valid;
            if (in_valid) begin
                out_alpha <= alpha;
                out_s_ave <= in_freeze ? s_ave : s_ave_next;
                early_updates <= 6'(early_total);
                late_updates <= 6'(late_total);
                eye_count <= 6'(near_total);
                for (int b = 0; b < 8; b++)
                    bin_updates[6 * b +: 6] <= 6'(bin_count[b]);
            end
        end
    end

endmodule
