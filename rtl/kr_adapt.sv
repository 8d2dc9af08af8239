// Desired-waveform adaptation of the eight phase-binned DFE coefficients and of S_AVE.
module kr_adapt (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               enter_valid,     // a word enters the decision stage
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
    output logic [47:0]        bin_updates      // updates of bin b in bits 6b+5..6b
);

    localparam logic signed [18:0] ALPHA_MAX = 19'sd131071;

    function automatic logic signed [4:0] sample_value(input logic [2:0] code);
        sample_value = $signed({~code[2], ~code[2], code[1:0], 1'b1});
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

    function automatic logic signed [17:0] clamp_alpha(input logic signed [29:0] value);
        if (value > 30'(ALPHA_MAX))
            clamp_alpha = 18'(ALPHA_MAX);
        else if (value < -30'(ALPHA_MAX))
            clamp_alpha = 18'(-ALPHA_MAX);
        else
            clamp_alpha = 18'(value);
    endfunction

    function automatic logic [2:0] pick(input logic [776:0] codes, input int base, input logic [1:0] step);
        case (step)
            2'd0:    pick = codes[3 * (base < 0 ? 0 : base) +: 3];
            2'd1:    pick = codes[3 * (base + 1) +: 3];
            default: pick = codes[3 * (base + 2) +: 3];
        endcase
    endfunction

    // ERROR SUMS
    // Only bits with n = 0 mod 4 adapt. They sit at slots j = 2 mod 4 of every quarter, so the last bit of a
    // word (n = 126) never adapts and no late term is carried into the next word.
    logic signed [27:0] accumulator [0:7];
    logic [5:0]         bin_count [0:7];
    logic [5:0]         early_total, late_total;
    logic [9:0]         magnitude_sum;

    always_comb begin : error_sums
        logic [6:0] fraction, lead;
        logic [1:0] offset, early_bin;
        logic [5:0] ratio_index;
        logic signed [17:0] reference_near, reference_far, reference_early, reference_late;
        logic signed [18:0] alpha_early, alpha_late;
        logic signed [8:0] early_sum, late_sum;
        logic [3:0] early_count, late_count;
        logic signed [4:0] late_sign;
        logic signed [4:0] x0, x1;
        logic previous, current, next;
        int slot;
        logic [6:0] phi;
        logic signed [27:0] early_term, late_term;

        for (int b = 0; b < 8; b++) begin
            accumulator[b] = '0;
            bin_count[b] = '0;
        end
        early_total = '0;
        late_total = '0;
        magnitude_sum = '0;

        for (int q = 0; q < 4; q++) begin
            phi = in_phi[7 * q +: 7];
            if (phi == 7'd0) begin
                fraction = 7'd64;
                offset = 2'd0;
            end else if (phi <= 7'd64) begin
                fraction = phi;
                offset = 2'd1;
            end else begin
                fraction = phi - 7'd64;
                offset = 2'd2;
            end
            lead = 7'd64 - fraction;
            early_bin = lead[5:4];
            ratio_index = fraction < 7'd32 ? fraction[5:0] : lead[5:0];
            reference_near = $signed({1'b0, s_ave});
            reference_far = 18'((29'(s_ave) * 29'(tri_ratio(ratio_index)) + 29'd512) >> 10);
            reference_early = fraction >= 7'd32 ? reference_far : reference_near;
            reference_late = fraction >= 7'd32 ? reference_near : reference_far;
            alpha_early = 19'($signed(in_alpha[18 * early_bin +: 18]));
            alpha_late = 19'($signed(in_alpha[18 * (early_bin + 4) +: 18]));

            early_sum = '0;
            late_sum = '0;
            early_count = '0;
            late_count = '0;
            late_sign = '0;
            for (int j = 2; j < 33; j += 4) begin
                slot = 33 * q + j;
                x0 = sample_value(pick(in_codes, 64 * q - 1 + 2 * j, offset));
                x1 = sample_value(pick(in_codes, 64 * q + 2 * j, offset));
                previous = in_slots[slot - 1];
                current = in_slots[slot];
                next = in_slots[slot + 1];
                if (current != previous) begin
                    early_sum = early_sum + (previous ? 9'(x0) : -9'(x0));
                    early_count = early_count + 4'd1;
                end
                if (next != current) begin
                    late_sum = late_sum + (previous ? 9'(x1) : -9'(x1));
                    late_count = late_count + 4'd1;
                    late_sign = late_sign + (current == previous ? 5'sd1 : -5'sd1);
                end
            end

            early_term = (28'(early_sum) <<< 14) +
                         28'($signed({1'b0, early_count})) * (28'(reference_early) - 28'(alpha_early));
            late_term = (28'(late_sum) <<< 14) - 28'($signed({1'b0, late_count})) * 28'(alpha_late) -
                        28'(late_sign) * 28'(reference_late);
            accumulator[early_bin] = accumulator[early_bin] + early_term;
            accumulator[early_bin + 4] = accumulator[early_bin + 4] + late_term;
            bin_count[early_bin] = bin_count[early_bin] + 6'(early_count);
            bin_count[early_bin + 4] = bin_count[early_bin + 4] + 6'(late_count);
            early_total = early_total + 6'(early_count);
            late_total = late_total + 6'(late_count);

            // S_AVE takes every decided bit, at its nearer sample
            for (int j = 0; j < 33; j++) begin
                if (j >= in_first[2 * q +: 2]) begin
                    x0 = sample_value(fraction >= 7'd32 ? pick(in_codes, 64 * q + 2 * j, offset)
                                                        : pick(in_codes, 64 * q - 1 + 2 * j, offset));
                    magnitude_sum = magnitude_sum + 10'(x0 < 0 ? -x0 : x0);
                end
            end
        end
    end

    // S_AVE STEP
    logic [16:0] s_ave_next;

    always_comb begin : s_ave_step
        logic signed [29:0] difference, updated;
        difference = ($signed(30'(magnitude_sum)) <<< 14) - $signed(30'(in_count)) * $signed(30'(s_ave)) +
                     (30'sd1 <<< (save_shift - 4'd1));
        updated = $signed(30'(s_ave)) + (difference >>> save_shift);
        if (updated < 0)
            s_ave_next = '0;
        else if (updated > 30'sd131071)
            s_ave_next = 17'd131071;
        else
            s_ave_next = 17'(updated);
    end

    // COEFFICIENT UPDATE
    // An update is added when the next word enters the decision stage, so word k is decided with the
    // updates of words up to k - 2 (latency L = 2) whether or not the words arrive back to back.
    logic signed [27:0] held [0:7];
    logic               held_valid;
    logic signed [27:0] source [0:7];
    logic               source_valid;
    logic [143:0]       alpha_next;

    always_comb begin : update
        logic signed [27:0] rounded;
        source_valid = in_valid ? !in_freeze : held_valid;
        for (int b = 0; b < 8; b++) begin
            source[b] = in_valid ? accumulator[b] : held[b];
            rounded = (source[b] + (28'sd1 <<< (mu_shift - 4'd1))) >>> mu_shift;
            alpha_next[18 * b +: 18] = clamp_alpha(30'($signed(alpha[18 * b +: 18])) + 30'(rounded));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alpha <= '0;
            s_ave <= 17'(4 << 14);
            held_valid <= 1'b0;
            for (int b = 0; b < 8; b++)
                held[b] <= '0;
        end else if (override_load) begin
            for (int b = 0; b < 8; b++)
                alpha[18 * b +: 18] <= clamp_alpha(30'($signed(override_alpha[18 * b +: 18])));
            s_ave <= override_s_ave;
            held_valid <= 1'b0;
        end else begin
            if (enter_valid) begin
                if (source_valid && !enter_freeze)
                    alpha <= alpha_next;
                held_valid <= 1'b0;
            end else if (in_valid) begin
                held_valid <= !in_freeze;
                for (int b = 0; b < 8; b++)
                    held[b] <= accumulator[b];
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
        end else begin
            out_valid <= in_valid;
            if (in_valid) begin
                out_alpha <= alpha;
                out_s_ave <= in_freeze ? s_ave : s_ave_next;
                early_updates <= early_total;
                late_updates <= late_total;
                for (int b = 0; b < 8; b++)
                    bin_updates[6 * b +: 6] <= bin_count[b];
            end
        end
    end

endmodule
