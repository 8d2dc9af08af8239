// Speculative one-tap DFE on interpolated samples, resolved across the word by a parallel prefix.
module kr_dfe (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               in_valid,
    input  logic               in_freeze,
    input  logic [776:0]       in_codes,
    input  logic [27:0]        in_phi,
    input  logic [7:0]         in_first,
    input  logic [143:0]       alpha,           // bin b in bits 18b+17..18b, Q.14
    input  logic [16:0]        s_ave,           // Q.14

    output logic               out_valid,
    output logic               out_freeze,
    output logic [776:0]       out_codes,
    output logic [27:0]        out_phi,
    output logic [7:0]         out_first,
    output logic [143:0]       out_alpha,       // coefficients the word was decided with
    output logic [131:0]       out_slots,       // resolved decision of slot 33q+j, 1 for +1
    output logic               out_carry,       // decision ahead of slot 0
    output logic [128:0]       decision,        // packed, bit k is the word's k-th decision
    output logic [7:0]         decision_count,
    output logic [5:0]         eye_count        // candidate bits near_threshold S_AVE/4 of the threshold
);

    localparam int SLOTS = 132;

    function automatic logic signed [4:0] sample_value(input logic [2:0] code);
        sample_value = $signed({~code[2], ~code[2], code[1:0], 1'b1});
    endfunction

    // QUARTER SETTINGS
    logic [6:0]          fraction [0:3];     // weight of the later sample, 1..64
    logic [1:0]          offset [0:3];       // m0 = 2n + offset
    logic [1:0]          early_bin [0:3];
    logic signed [25:0]  level [0:3] /* verilator public_flat_rd */;
    logic signed [12:0]  above_plus [0:3];   // d+ when u reaches this
    logic signed [12:0]  above_minus [0:3];  // d- when u reaches this
    logic signed [12:0]  eye_low [0:3][0:1];
    logic signed [12:0]  eye_high [0:3][0:1];

    always_comb begin : quarter_settings
        logic [6:0] phi;
        logic [6:0] lead;
        logic signed [18:0] alpha_early, alpha_late;
        logic signed [26:0] spread, low, high;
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
            lead = 7'd64 - fraction[q];
            early_bin[q] = lead[5:4];
            alpha_early = 19'($signed(alpha[18 * early_bin[q] +: 18]));
            alpha_late = 19'($signed(alpha[18 * (early_bin[q] + 4) +: 18]));
            level[q] = (26'(alpha_early) <<< 6) + 26'((alpha_late - alpha_early) * $signed({1'b0, fraction[q]}));
            above_plus[q] = 13'((27'(level[q]) + 27'sd16383) >>> 14);
            above_minus[q] = 13'((-27'(level[q]) + 27'sd16383) >>> 14);

            // |u 2^14 - p A| < 16 S_AVE for previous decision p, as bounds on u
            spread = 27'($signed({1'b0, s_ave, 4'd0}));
            for (int p = 0; p < 2; p++) begin
                low = (p == 1 ? 27'(level[q]) : -27'(level[q])) - spread;
                high = (p == 1 ? 27'(level[q]) : -27'(level[q])) + spread;
                eye_low[q][p] = 13'(low >>> 14);
                eye_high[q][p] = 13'((high + 27'sd16383) >>> 14);
            end
        end
    end

    // SPECULATIVE DECISIONS
    logic signed [12:0]  slot_u [0:SLOTS-1] /* verilator public_flat_rd */;
    logic [SLOTS-1:0]    slot_valid /* verilator public_flat_rd */;
    logic [1:0]          slot_map [0:SLOTS-1];

    // samples m0 and m0 + 1 of slot j, with m0 = 2n + step; the one unused case of base -1 reads sample 0
    function automatic logic [2:0] pick(input logic [776:0] codes, input int base, input logic [1:0] step);
        case (step)
            2'd0:    pick = codes[3 * (base < 0 ? 0 : base) +: 3];
            2'd1:    pick = codes[3 * (base + 1) +: 3];
            default: pick = codes[3 * (base + 2) +: 3];
        endcase
    endfunction

    always_comb begin : decisions
        logic signed [4:0] early, late;
        for (int q = 0; q < 4; q++) begin
            for (int j = 0; j < 33; j++) begin
                early = sample_value(pick(in_codes, 64 * q - 1 + 2 * j, offset[q]));
                late = sample_value(pick(in_codes, 64 * q + 2 * j, offset[q]));
                // (64 - f) x0 + f x1 with a single product
                slot_u[33 * q + j] = (13'(early) <<< 6) + 13'((late - early) * $signed({1'b0, fraction[q]}));
                slot_valid[33 * q + j] = j >= in_first[2 * q +: 2];
                // an unused slot passes its predecessor through unchanged
                if (!slot_valid[33 * q + j])
                    slot_map[33 * q + j] = 2'b10;
                else
                    slot_map[33 * q + j] = {slot_u[33 * q + j] >= above_plus[q],
                                            slot_u[33 * q + j] >= above_minus[q]};
            end
        end
    end

    // RESOLUTION
    // Kogge-Stone over the slots; bit 1 of a map is the output after a +1, bit 0 after a -1.
    logic       carry;
    logic [1:0] scan [0:8][0:SLOTS-1];
    logic [SLOTS-1:0] resolved;

    always_comb begin : prefix
        for (int n = 0; n < SLOTS; n++)
            scan[0][n] = slot_map[n];
        for (int level_index = 0; level_index < 8; level_index++) begin
            for (int n = 0; n < SLOTS; n++) begin
                if (n >= (1 << level_index))
                    scan[level_index + 1][n] = {scan[level_index][n][scan[level_index][n - (1 << level_index)][1] ? 1 : 0],
                                                scan[level_index][n][scan[level_index][n - (1 << level_index)][0] ? 1 : 0]};
                else
                    scan[level_index + 1][n] = scan[level_index][n];
            end
        end
        for (int n = 0; n < SLOTS; n++)
            resolved[n] = carry ? scan[8][n][1] : scan[8][n][0];
    end

    // PACKING
    // Slot 33q + j holds bit 33q + j - shift[q], where shift[q] sums the first slots of quarters 0 to q.
    logic [128:0] packed_bits;
    logic [7:0]   count;

    always_comb begin : packing
        logic [3:0] shift [0:3];
        logic [7:0] start [1:3];
        logic [3:0] offset_k;
        int quarter;
        shift[0] = {2'd0, in_first[1:0]};
        for (int q = 1; q < 4; q++)
            shift[q] = shift[q - 1] + {2'd0, in_first[2 * q +: 2]};
        for (int q = 1; q < 4; q++)
            start[q] = 8'(33 * q) - {4'd0, shift[q - 1]};
        for (int k = 0; k < 129; k++) begin
            quarter = 0;
            for (int q = 1; q < 4; q++)
                if (8'(k) >= start[q])
                    quarter = q;
            offset_k = shift[quarter];
            packed_bits[k] = 1'b0;
            for (int d = 0; d <= 8; d++)
                if (offset_k == 4'(d) && k + d < SLOTS)
                    packed_bits[k] = resolved[k + d];
        end
        count = 8'(SLOTS) - {4'd0, shift[3]};
    end

    // EYE MEASURE
    logic [5:0] near_threshold;

    always_comb begin : eye_measure
        logic previous;
        near_threshold = '0;
        for (int q = 0; q < 4; q++) begin
            for (int j = 2; j < 33; j += 4) begin
                previous = resolved[33 * q + j - 1];
                if (slot_u[33 * q + j] > eye_low[q][previous] && slot_u[33 * q + j] < eye_high[q][previous])
                    near_threshold = near_threshold + 6'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carry <= 1'b1;
            out_valid <= 1'b0;
            out_freeze <= 1'b0;
            out_codes <= '0;
            out_phi <= '0;
            out_first <= '0;
            out_alpha <= '0;
            out_slots <= '0;
            out_carry <= 1'b1;
            decision <= '0;
            decision_count <= '0;
            eye_count <= '0;
        end else begin
            out_valid <= in_valid;
            if (in_valid) begin
                carry <= resolved[SLOTS - 1];
                out_freeze <= in_freeze;
                out_codes <= in_codes;
                out_phi <= in_phi;
                out_first <= in_first;
                out_alpha <= alpha;
                out_slots <= resolved;
                out_carry <= carry;
                decision <= packed_bits;
                decision_count <= count;
                eye_count <= near_threshold;
            end
        end
    end

endmodule
