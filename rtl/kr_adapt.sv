// Desired-waveform adaptation of the eight phase-binned DFE coefficients and of S_AVE.
module kr_adapt #(
    parameter int LATENCY = 7,           // words from a word's accumulation to the first word that uses it
    parameter int DECISION_STAGES = 2,   // word registers from the stage that reads alpha to this one
    parameter int ADAPT_POSITION = 16    // bit 32q + ADAPT_POSITION adapts in quarter q
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               enter_valid,     // a word enters the stage that reads alpha
    input  logic               enter_freeze,

    input  logic [776:0]       table_codes,     // the word in kr_dfe's table stage
    input  logic [27:0]        table_phi,
    input  logic [7:0]         table_first,
    input  logic [7:0]         table_offset,
    input  logic [143:0]       table_alpha,     // coefficients that word read

    input  logic               in_valid,        // a decided word
    input  logic               in_freeze,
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
    output logic [16:0]        out_s_ave,
    output logic [5:0]         early_updates,
    output logic [5:0]         late_updates,
    output logic [47:0]        bin_updates,     // updates of bin b in bits 6b+5..6b
    output logic [5:0]         eye_count        // 1 when the eye measure's bit is within S_AVE/4 of its threshold
);

    localparam int SLOT = ADAPT_POSITION + 2;   // slot 33q + j holds bit 32q + j - 2
    localparam logic signed [18:0] ALPHA_MAX = 19'sd131071;

    // A bin's sums are copied as word k reads alpha and reach alpha four words later. The copy holds exactly
    // words up to k - 2, however the words are spaced, which is written for two decision stages.
    if (DECISION_STAGES != 2 || LATENCY != DECISION_STAGES + 5 || ADAPT_POSITION < 1 || ADAPT_POSITION > 29)
    begin : bad_settings
        $error("kr_adapt supports DECISION_STAGES = 2, LATENCY = 7 and ADAPT_POSITION from 1 to 29");
    end

    function automatic logic signed [4:0] sample_value(input logic [2:0] code);
        sample_value = $signed({~code[2], ~code[2], code[1:0], 1'b1});
    endfunction

    // (|x| - 1) / 2
    function automatic logic [1:0] magnitude(input logic [2:0] code);
        magnitude = code[2] ? code[1:0] : ~code[1:0];
    endfunction

    // far over near reference in 1/256
    function automatic logic [8:0] far_ratio(input logic [5:0] index);
        case (index)
            6'd0:  far_ratio = 9'd0;   6'd1:  far_ratio = 9'd4;   6'd2:  far_ratio = 9'd8;
            6'd3:  far_ratio = 9'd13;  6'd4:  far_ratio = 9'd17;  6'd5:  far_ratio = 9'd22;
            6'd6:  far_ratio = 9'd26;  6'd7:  far_ratio = 9'd31;  6'd8:  far_ratio = 9'd37;
            6'd9:  far_ratio = 9'd42;  6'd10: far_ratio = 9'd47;  6'd11: far_ratio = 9'd53;
            6'd12: far_ratio = 9'd59;  6'd13: far_ratio = 9'd65;  6'd14: far_ratio = 9'd72;
            6'd15: far_ratio = 9'd78;  6'd16: far_ratio = 9'd85;  6'd17: far_ratio = 9'd93;
            6'd18: far_ratio = 9'd100; 6'd19: far_ratio = 9'd108; 6'd20: far_ratio = 9'd116;
            6'd21: far_ratio = 9'd125; 6'd22: far_ratio = 9'd134; 6'd23: far_ratio = 9'd144;
            6'd24: far_ratio = 9'd154; 6'd25: far_ratio = 9'd164; 6'd26: far_ratio = 9'd175;
            6'd27: far_ratio = 9'd187; 6'd28: far_ratio = 9'd199; 6'd29: far_ratio = 9'd212;
            6'd30: far_ratio = 9'd226; 6'd31: far_ratio = 9'd240; default: far_ratio = 9'd256;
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

    // (4 - w) early + w late, for w from 0 to 4
    function automatic logic signed [9:0] weighted(input logic [2:0] weight, input logic signed [9:0] early,
                                                   input logic signed [9:0] late);
        case (weight)
            3'd0: weighted = early <<< 2;
            3'd1: weighted = (early <<< 1) + early + late;
            3'd2: weighted = (early + late) <<< 1;
            3'd3: weighted = (late <<< 1) + early + late;
            default: weighted = late <<< 2;
        endcase
    endfunction

    // TABLE STAGE PICKS
    // What the adaptation needs of a word's samples is taken while the word sits in kr_dfe's table stage and
    // registered beside its decision stage. These registers load on every clock, so they hold the decided
    // word's values whenever in_valid is set.
    logic [2:0]         pick_code0 [0:3];      // samples m0 and m0 + 1 of the adapting bit
    logic [2:0]         pick_code1 [0:3];
    logic [1:0]         pick_bin [0:3];        // early bin of the quarter
    logic [8:0]         pick_ratio [0:3];      // far reference ratio in 1/256
    logic [6:0]         pick_magnitude [0:3];  // sum of (|x| - 1) / 2 over the quarter's slots 4 to 32
    logic [3:0]         pick_edge [0:3];       // the same over the quarter's other slots
    logic signed [9:0]  pick_eye_sample;       // eye measure's u and A in 1/64 unit
    logic signed [9:0]  pick_eye_level;

    logic [2:0]         code0_next [0:3];
    logic [2:0]         code1_next [0:3];
    logic [1:0]         bin_next [0:3];
    logic [8:0]         ratio_next [0:3];
    logic [6:0]         magnitude_next [0:3];
    logic [3:0]         edge_next [0:3];
    logic signed [9:0]  eye_sample_next;
    logic signed [9:0]  eye_level_next;
    logic [1:0]         eye_quarter;           // the quarter whose adapting bit the eye measure takes

    always_comb begin : picks
        logic [6:0]         phi, fraction;
        logic [6:0]         fractions [0:3];
        logic [1:0]         offset, shift, first, eye_select, eye_bin;
        logic [2:0]         weight;
        logic [6:0]         parity_sum [0:1];

        for (int q = 0; q < 4; q++) begin
            phi = table_phi[7 * q +: 7];
            offset = table_offset[2 * q +: 2];
            first = table_first[2 * q +: 2];
            if (phi == 7'd0)
                fraction = 7'd64;
            else if (phi <= 7'd64)
                fraction = phi;
            else
                fraction = phi - 7'd64;
            fractions[q] = fraction;

            code0_next[q] = table_codes[3 * (64 * q + 2 * SLOT - 1 + offset) +: 3];
            code1_next[q] = table_codes[3 * (64 * q + 2 * SLOT + offset) +: 3];
            bin_next[q] = 2'((7'd64 - fraction) >> 4);
            ratio_next[q] = far_ratio(fraction < 7'd32 ? fraction[5:0] : 6'(7'd64 - fraction));

            // The nearer sample of slot j is sample 64q + 2j + shift, so with shift = 2h + p the quarter sums
            // samples 64q + 2i + p for i from first + h to 32 + h. Both parities of i = 4 to 32 are summed
            // from the codes alone, and the five edge terms are kept apart, so that the phase reaches no adder.
            shift = fraction >= 7'd32 ? offset : offset - 2'd1;
            for (int p = 0; p < 2; p++) begin
                parity_sum[p] = '0;
                for (int i = 4; i < 33; i++)
                    parity_sum[p] = parity_sum[p] + 7'(magnitude(table_codes[3 * (64 * q + 2 * i + p) +: 3]));
            end
            magnitude_next[q] = shift[0] ? parity_sum[1] : parity_sum[0];

            edge_next[q] = shift[1] ? 4'(magnitude(table_codes[3 * (64 * q + 66 + shift[0]) +: 3])) : 4'd0;
            for (int i = 0; i < 4; i++)
                edge_next[q] = edge_next[q] + (3'(i) >= 3'(first) + 3'(shift[1])
                    ? 4'(magnitude(table_codes[3 * (64 * q + 2 * i + shift[0]) +: 3])) : 4'd0);
        end

        // eye measure on one quarter a word, u = (4 - w) x0 + w x1 with w in 1/4 sample and A from alpha in
        // 1/16 unit, both in 1/64 unit
        eye_select = eye_quarter + 2'(in_valid);
        eye_bin = bin_next[eye_select];
        weight = 3'((fractions[eye_select] + 7'd8) >> 4);
        eye_sample_next = (weighted(weight, 10'(sample_value(code0_next[eye_select])) <<< 4,
                                       10'(sample_value(code1_next[eye_select])) <<< 4));
        eye_level_next = weighted(weight, $signed(table_alpha[18 * eye_bin + 10 +: 8]),
                                  $signed(table_alpha[18 * (int'(eye_bin) + 4) + 10 +: 8]));
    end

    always_ff @(posedge clk) begin
        for (int q = 0; q < 4; q++) begin
            pick_code0[q] <= code0_next[q];
            pick_code1[q] <= code1_next[q];
            pick_bin[q] <= bin_next[q];
            pick_ratio[q] <= ratio_next[q];
            pick_magnitude[q] <= magnitude_next[q];
            pick_edge[q] <= edge_next[q];
        end
        pick_eye_sample <= eye_sample_next;
        pick_eye_level <= eye_level_next;
    end

    // ERROR TERMS
    // Bins 0 and 1 take far early references and bins 6 and 7 far late ones. The near reference of bins 2 and 3
    // is S_AVE for every term, and that of bins 4 and 5 S_AVE with the term's sign, so those bins keep no ratio
    // sum (bins 4 and 5 count signs in its place).
    logic [4:0]         word_codes [0:7];
    logic [2:0]         word_count [0:7];
    logic signed [11:0] word_ratios [0:7];
    logic [2:0]         early_total, late_total, near_total;

    always_comb begin : error_terms
        logic [3:0]         previous, current, next, early, late, hit;
        logic [2:0]         signed_code0 [0:3];
        logic [2:0]         signed_code1 [0:3];
        logic signed [12:0] distance;

        for (int q = 0; q < 4; q++) begin
            previous[q] = in_slots[33 * q + SLOT - 1];
            current[q] = in_slots[33 * q + SLOT];
            next[q] = in_slots[33 * q + SLOT + 1];
            early[q] = current[q] != previous[q];
            late[q] = next[q] != current[q];
            // the code of d[n-1] x is the code or its complement
            signed_code0[q] = previous[q] ? pick_code0[q] : ~pick_code0[q];
            signed_code1[q] = previous[q] ? pick_code1[q] : ~pick_code1[q];
        end

        for (int b = 0; b < 8; b++) begin
            for (int q = 0; q < 4; q++)
                hit[q] = (b < 4 ? early[q] : late[q]) && pick_bin[q] == 2'(b);
            word_codes[b] = '0;
            word_count[b] = '0;
            word_ratios[b] = '0;
            for (int q = 0; q < 4; q++) begin
                word_codes[b] = word_codes[b] + (hit[q] ? 5'(b < 4 ? signed_code0[q] : signed_code1[q]) : 5'd0);
                word_count[b] = word_count[b] + 3'(hit[q]);
                if (b == 0 || b == 1)
                    word_ratios[b] = word_ratios[b] + (hit[q] ? 12'(pick_ratio[q]) : 12'sd0);
                else if (b == 6 || b == 7)
                    word_ratios[b] = word_ratios[b]
                        + (hit[q] ? (current[q] == previous[q] ? -12'(pick_ratio[q]) : 12'(pick_ratio[q])) : 12'sd0);
                else if (b == 4 || b == 5)
                    word_ratios[b] = word_ratios[b]
                        + (hit[q] ? (current[q] == previous[q] ? -12'sd1 : 12'sd1) : 12'sd0);
            end
        end
        early_total = 3'(early[0]) + 3'(early[1]) + 3'(early[2]) + 3'(early[3]);
        late_total = 3'(late[0]) + 3'(late[1]) + 3'(late[2]) + 3'(late[3]);

        distance = previous[eye_quarter] ? 13'(pick_eye_sample) - 13'(pick_eye_level)
                                         : 13'(pick_eye_sample) + 13'(pick_eye_level);
        near_total = 3'(distance < $signed({6'd0, s_ave[16:10]}) && distance > -$signed({6'd0, s_ave[16:10]}));
    end

    // S_AVE STEP
    // S_AVE takes every decided bit at its nearer sample, so |x| is summed over the whole word. The sum, its
    // difference from count times S_AVE and the update are one word apart, to keep them in separate paths.
    logic [9:0]         magnitude_sum;
    logic [9:0]         pending_sum;
    logic               pending_long, pending_short;   // count of 129 or 127
    logic               sum_valid;
    logic signed [25:0] difference;
    logic               difference_valid;
    logic signed [25:0] difference_next;
    logic [16:0]        s_ave_next;
    logic [3:0]         save_step;

    // The register map holds save_shift within 8 to 15, so bit 3 is taken as set to drop a level of both
    // shifters.
    assign save_step = {1'b1, save_shift[2:0]};

    // The quarter sums are added here rather than in the table stage, which has no time left for it.
    assign magnitude_sum = 10'(in_count) + {9'(pick_magnitude[0]) + 9'(pick_magnitude[1])
                                            + 9'(pick_magnitude[2]) + 9'(pick_magnitude[3]) + 9'(pick_edge[0])
                                            + 9'(pick_edge[1]) + 9'(pick_edge[2]) + 9'(pick_edge[3]), 1'b0};

    // The difference fits 26 bits, because the magnitude sum is at most 903 and count times S_AVE under 2^25.
    always_comb begin : s_ave_step
        logic signed [25:0] count_product;
        logic signed [18:0] updated;

        // count is 127, 128 or 129
        count_product = $signed(26'(s_ave) <<< 7);
        if (pending_long)
            count_product = count_product + $signed(26'(s_ave));
        else if (pending_short)
            count_product = count_product - $signed(26'(s_ave));
        difference_next = ($signed(26'(pending_sum)) <<< 14) - count_product + (26'sd1 <<< (save_step - 4'd1));

        updated = $signed(19'(s_ave)) + 19'(difference >>> save_step);
        if (!difference_valid)
            s_ave_next = s_ave;
        else if (updated[18])
            s_ave_next = '0;
        else if (updated[17])
            s_ave_next = 17'd131071;
        else
            s_ave_next = 17'(updated);
    end

    // ACCUMULATORS
    // Each word's sums are added as it arrives. At every word k that reads alpha one bin, in turn, is copied
    // out and cleared. Word k - 1 may arrive before word k reads alpha, or with it, when the words are not back
    // to back. Its terms of the bin in turn are then held apart (or taken straight into the cleared bin), so
    // that they wait for the bin's next turn as in the model.
    logic [7:0]          sum_codes [0:7];
    logic [5:0]          sum_count [0:7];
    logic signed [14:0]  sum_ratios [0:7];
    logic [2:0]          update_bin;
    logic                take;
    logic                collect;           // the word's terms enter the sums
    logic                last_arrival;      // the arriving word is the last that read alpha
    logic                due;               // the arriving word belongs in this turn's copy
    logic [1:0]          in_flight;         // words that read alpha and have not arrived
    logic [1:0]          drop;              // words still to arrive from before a freeze or an override
    logic                held;
    logic [4:0]          held_codes;
    logic [2:0]          held_count;
    logic signed [11:0]  held_ratios;
    logic [8:0]          held_s_ave;        // S_AVE/256 before the held word

    assign take = in_valid && !in_freeze;
    assign collect = take && drop == 2'd0;
    assign last_arrival = in_valid && in_flight == 2'd1;
    assign due = collect && !last_arrival;

    // TURN PIPELINE
    // The copy, its products, its update and the update's shift take one word each, so the update reaches alpha
    // four words after the copy. The signed factors enter the products offset by half their range and the
    // offsets are taken off in the update, so the products are unsigned. Each product is kept as two partial
    // products.
    logic [7:0]          turn_codes;
    logic [5:0]          turn_count;
    logic signed [14:0]  turn_ratios;
    logic [4:0]          word_turn_codes;     // terms of the word that arrives with the copy
    logic [5:0]          count_next [0:7];
    logic signed [14:0]  ratios_next [0:7];
    logic [17:0]         turn_alpha;
    logic [8:0]          turn_s_ave;          // S_AVE/256 after the last word in the copy
    logic [2:0]          turn_bin, product_bin, value_bin, step_bin;
    logic [16:0]         partial [0:1];       // S_AVE/256 times each byte of the offset ratio sum
    logic [20:0]         alpha_partial [0:1]; // each three bits of the count times the offset alpha
    logic signed [25:0]  product_bias;
    logic signed [25:0]  value;
    logic signed [17:0]  product_alpha, value_alpha, step_alpha;   // alpha of the bin, as copied
    logic signed [19:0]  step;
    logic signed [19:0]  step_next;
    logic [16:0]         partial_next [0:1];
    logic [20:0]         alpha_next [0:1];
    logic signed [25:0]  bias_next;
    logic signed [25:0]  value_next;
    logic signed [17:0]  alpha_landed;
    logic [3:0]          live;                // turn, product, value and step stages hold an update

    always_comb
        for (int b = 0; b < 8; b++) begin
            count_next[b] = sum_count[b] + (collect ? 6'(word_count[b]) : 6'd0);
            ratios_next[b] = sum_ratios[b] + (collect ? 15'(word_ratios[b]) : 15'sd0);

            // bins 2 and 3 keep no ratio sum, and bins 4 and 5 count at most 32 signs
            if (b == 2 || b == 3)
                ratios_next[b] = '0;
            else if (b == 4 || b == 5)
                ratios_next[b] = 15'($signed(ratios_next[b][6:0]));
        end

    always_comb begin : products
        logic [7:0]         codes;
        logic [5:0]         count;
        logic signed [15:0] ratios;
        logic [15:0]        ratio_offset;

        codes = turn_codes + 8'(word_turn_codes);
        count = turn_count;
        case (turn_bin)
            3'd2, 3'd3: ratios = $signed({2'd0, count, 8'd0});
            3'd4, 3'd5: ratios = 16'(turn_ratios) <<< 8;
            default:    ratios = 16'(turn_ratios);
        endcase
        ratio_offset = {~ratios[15], ratios[14:0]};
        for (int k = 0; k < 2; k++) begin
            partial_next[k] = 17'(turn_s_ave * ratio_offset[8 * k +: 8]);
            alpha_next[k] = 21'(count[3 * k +: 3] * {~turn_alpha[17], turn_alpha[16:0]});
        end
        bias_next = (26'($signed({1'b0, codes, 1'b0}) - 26'(7 * count)) <<< 14)
                    + 26'({count, 17'd0}) - 26'({turn_s_ave, 15'd0});
    end

    always_comb begin : update_value
        value_next = product_bias - 26'(alpha_partial[0]) - (26'(alpha_partial[1]) << 3) + 26'(partial[0])
                     + (26'(partial[1]) << 8);
    end

    // alpha + round(value / 2^mu_shift) is formed as alpha + (step + 1) / 2 with step = value / 2^(mu_shift - 1),
    // and step is held to 20 bits, which still drives alpha to either limit
    always_comb begin : step_shift
        logic signed [25:0] shifted;
        shifted = value >>> (mu_shift - 4'd1);
        if (shifted[25:19] != {7{shifted[19]}})
            step_next = shifted[25] ? -20'sd524288 : 20'sd524287;
        else
            step_next = shifted[19:0];
    end

    always_comb begin : landing
        logic signed [20:0] sum;
        logic [10:0]        low;
        logic [10:0]        high, high_carry;

        // carry select, to shorten the add
        low = 11'(step_alpha[9:0]) + 11'(step[10:1]) + 11'(step[0]);
        high = 11'($signed(step_alpha[17:10])) + 11'($signed(step[19:11]));
        high_carry = high + 11'd1;
        sum = {low[10] ? high_carry : high, low[9:0]};
        if (sum[20:17] == 4'b0000 || (sum[20:17] == 4'b1111 && sum[16:0] != '0))
            alpha_landed = sum[17:0];
        else
            alpha_landed = sum[20] ? -18'sd131071 : 18'sd131071;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha <= '0;
            s_ave <= 17'(4 << 14);
            pending_sum <= '0;
            pending_long <= 1'b0;
            pending_short <= 1'b0;
            sum_valid <= 1'b0;
            difference <= '0;
            difference_valid <= 1'b0;
            update_bin <= '0;
            turn_bin <= '0;
            product_bin <= '0;
            value_bin <= '0;
            turn_codes <= '0;
            turn_count <= '0;
            turn_ratios <= '0;
            word_turn_codes <= '0;
            turn_alpha <= '0;
            product_alpha <= '0;
            value_alpha <= '0;
            step_alpha <= '0;
            step_bin <= '0;
            turn_s_ave <= '0;
            for (int k = 0; k < 2; k++) begin
                partial[k] <= '0;
                alpha_partial[k] <= '0;
            end
            product_bias <= '0;
            value <= '0;
            step <= '0;
            live <= '0;
            for (int b = 0; b < 8; b++) begin
                sum_codes[b] <= '0;
                sum_count[b] <= '0;
                sum_ratios[b] <= '0;
            end
            held <= 1'b0;
            held_codes <= '0;
            held_count <= '0;
            held_ratios <= '0;
            held_s_ave <= '0;
        end else if (override_load) begin
            for (int b = 0; b < 8; b++) begin
                alpha[18 * b +: 18] <= clamp_alpha(27'($signed(override_alpha[18 * b +: 18])));
                sum_codes[b] <= '0;
                sum_count[b] <= '0;
                sum_ratios[b] <= '0;
            end
            s_ave <= override_s_ave;
            held <= 1'b0;
            sum_valid <= 1'b0;
            difference_valid <= 1'b0;
            turn_codes <= '0;
            turn_count <= '0;
            turn_ratios <= '0;
            word_turn_codes <= '0;
            turn_s_ave <= '0;
            for (int k = 0; k < 2; k++) begin
                partial[k] <= '0;
                alpha_partial[k] <= '0;
            end
            product_bias <= '0;
            value <= '0;
            step <= '0;
            live <= '0;
        end else begin
            if (enter_valid && enter_freeze) begin
                for (int b = 0; b < 8; b++) begin
                    sum_codes[b] <= '0;
                    sum_count[b] <= '0;
                    sum_ratios[b] <= '0;
                end
                turn_codes <= '0;
                turn_count <= '0;
                turn_ratios <= '0;
                word_turn_codes <= '0;
                turn_s_ave <= '0;
                for (int k = 0; k < 2; k++) begin
                    partial[k] <= '0;
                    alpha_partial[k] <= '0;
                end
                product_bias <= '0;
                value <= '0;
                step <= '0;
                live <= '0;
                held <= 1'b0;
            end else begin
                for (int b = 0; b < 8; b++) begin
                    if (enter_valid && 3'(b) == update_bin) begin
                        if (collect && last_arrival) begin
                            sum_codes[b] <= 8'(word_codes[b]);
                            sum_count[b] <= 6'(word_count[b]);
                            sum_ratios[b] <= 15'(word_ratios[b]);
                        end else if (held) begin
                            sum_codes[b] <= 8'(held_codes);
                            sum_count[b] <= 6'(held_count);
                            sum_ratios[b] <= 15'(held_ratios);
                        end else begin
                            sum_codes[b] <= '0;
                            sum_count[b] <= '0;
                            sum_ratios[b] <= '0;
                        end
                    end else if (collect && !(last_arrival && 3'(b) == update_bin)) begin
                        sum_codes[b] <= sum_codes[b] + 8'(word_codes[b]);
                        sum_count[b] <= count_next[b];
                        sum_ratios[b] <= ratios_next[b];
                    end
                end
                if (enter_valid)
                    held <= 1'b0;
                else if (collect && last_arrival) begin
                    held <= 1'b1;
                    held_codes <= word_codes[update_bin];
                    held_count <= word_count[update_bin];
                    held_ratios <= word_ratios[update_bin];
                    held_s_ave <= s_ave[16:8];
                end
                if (enter_valid) begin
                    turn_codes <= sum_codes[update_bin];
                    turn_count <= last_arrival ? sum_count[update_bin] : count_next[update_bin];
                    turn_ratios <= last_arrival ? sum_ratios[update_bin] : ratios_next[update_bin];
                    word_turn_codes <= due ? word_codes[update_bin] : '0;
                    turn_alpha <= alpha[18 * update_bin +: 18];
                    if (due)
                        turn_s_ave <= s_ave_next[16:8];
                    else if (held)
                        turn_s_ave <= held_s_ave;
                    else
                        turn_s_ave <= s_ave[16:8];
                    turn_bin <= update_bin;
                    update_bin <= update_bin + 3'd1;
                    for (int k = 0; k < 2; k++) begin
                        partial[k] <= partial_next[k];
                        alpha_partial[k] <= alpha_next[k];
                    end
                    product_bias <= bias_next;
                    product_bin <= turn_bin;
                    value <= value_next;
                    product_alpha <= turn_alpha;
                    value_alpha <= product_alpha;
                    value_bin <= product_bin;
                    step <= step_next;
                    step_alpha <= value_alpha;
                    step_bin <= value_bin;
                    live <= {live[2:0], 1'b1};
                    if (live[3])
                        alpha[18 * step_bin +: 18] <= alpha_landed;
                end
            end
            if (take) begin
                s_ave <= s_ave_next;
                difference <= difference_next;
                difference_valid <= sum_valid;
                pending_sum <= magnitude_sum;
                pending_long <= in_count == 8'd129;
                pending_short <= in_count == 8'd127;
                sum_valid <= 1'b1;
            end else if (in_valid) begin
                sum_valid <= 1'b0;
                difference_valid <= 1'b0;
            end
        end
    end

    // WORDS IN FLIGHT
    // A freeze or an override drops the words that read alpha before it, as the model clears the words it
    // has not yet taken.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            in_flight <= '0;
            drop <= '0;
        end else begin
            in_flight <= in_flight + 2'(enter_valid) - 2'(in_valid);
            if (override_load)
                drop <= in_flight + 2'(enter_valid) - 2'(in_valid);
            else if (enter_valid && enter_freeze)
                drop <= in_flight - 2'(in_valid);
            else if (in_valid && drop != 2'd0)
                drop <= drop - 2'd1;
        end

    // WORD REPORT
    // The report is read only with out_valid, so it loads on every clock.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            out_valid <= 1'b0;
            eye_quarter <= '0;
        end else begin
            out_valid <= in_valid;
            if (in_valid)
                eye_quarter <= eye_quarter + 2'd1;
        end

    always_ff @(posedge clk) begin
        out_s_ave <= in_freeze ? s_ave : s_ave_next;
        early_updates <= 6'(early_total);
        late_updates <= 6'(late_total);
        eye_count <= 6'(near_total);
        for (int b = 0; b < 8; b++)
            bin_updates[6 * b +: 6] <= 6'(word_count[b]);
    end

endmodule
