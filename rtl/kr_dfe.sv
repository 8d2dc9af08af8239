// Speculative one-tap DFE from per-quarter decision tables, resolved across the word by a parallel prefix.
module kr_dfe (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               in_valid,
    input  logic               in_freeze,
    input  logic [776:0]       in_codes,
    input  logic [27:0]        in_phi,
    input  logic [7:0]         in_first,
    input  logic [8:0]         in_crossings,
    input  logic [143:0]       alpha,           // bin b in bits 18b+17..18b, Q.14

    output logic               out_valid,
    output logic               out_freeze,
    output logic [776:0]       out_codes,
    output logic [27:0]        out_phi,
    output logic [7:0]         out_first,
    output logic [143:0]       out_alpha,       // coefficients the word was decided with
    output logic [131:0]       out_slots,       // resolved decision of slot 33q+j, 1 for +1
    output logic               out_carry,       // decision ahead of slot 0
    output logic [8:0]         out_crossings,
    output logic               next_valid,      // a word waits between the two stages
    output logic [143:0]       next_alpha,      // coefficients that word read
    output logic [776:0]       table_codes,     // the word in the table stage
    output logic [27:0]        table_phi,
    output logic [7:0]         table_first,
    output logic [7:0]         table_offset,    // m0 = 2n + offset of quarter q in bits 2q+1..2q
    output logic [128:0]       decision,        // packed, bit k is the word's k-th decision
    output logic [7:0]         decision_count
);

    localparam int SLOTS = 132;

    // samples m0 and m0 + 1 of slot j, with m0 = 2n + step; the one unused case of base -1 reads sample 0
    function automatic logic [2:0] pick(input logic [776:0] codes, input int base, input logic [1:0] step);
        case (step)
            2'd0:    pick = codes[3 * (base < 0 ? 0 : base) +: 3];
            2'd1:    pick = codes[3 * (base + 1) +: 3];
            default: pick = codes[3 * (base + 2) +: 3];
        endcase
    endfunction

    // STAGE 1 TABLES
    logic [1:0]         offset [0:3];
    logic [31:0]        plus_row [0:3];

    for (genvar q = 0; q < 4; q++) begin : builders
        kr_dfe_table table_builder (
            .phi(in_phi[7 * q +: 7]), .alpha,
            .offset(offset[q]), .plus_row(plus_row[q]));
    end

    logic               valid_1, freeze_1;
    logic [776:0]       codes_1;
    logic [27:0]        phi_1;
    logic [7:0]         first_1;
    logic [8:0]         crossings_1;
    logic [143:0]       alpha_1;
    logic [1:0]         offset_1 [0:3];
    logic [31:0]        plus_1 [0:3];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_1 <= 1'b0;
            freeze_1 <= 1'b0;
            codes_1 <= '0;
            phi_1 <= '0;
            first_1 <= '0;
            crossings_1 <= '0;
            alpha_1 <= '0;
            for (int q = 0; q < 4; q++) begin
                offset_1[q] <= '0;
                plus_1[q] <= '0;
            end
        end else begin
            valid_1 <= in_valid;
            if (in_valid) begin
                freeze_1 <= in_freeze;
                codes_1 <= in_codes;
                phi_1 <= in_phi;
                first_1 <= in_first;
                crossings_1 <= in_crossings;
                alpha_1 <= alpha;
                for (int q = 0; q < 4; q++) begin
                    offset_1[q] <= offset[q];
                    plus_1[q] <= plus_row[q];
                end
            end
        end
    end

    assign next_valid = valid_1;
    assign next_alpha = alpha_1;
    assign table_codes = codes_1;
    assign table_phi = phi_1;
    assign table_first = first_1;
    assign table_offset = {offset_1[3], offset_1[2], offset_1[1], offset_1[0]};

    // MIRRORED ROWS
    // d-(c0, c1) is taken as the inverse of d+(7 - c0, 7 - c1), so a u exactly at -A decides -1.
    logic [31:0] minus_1 [0:3];

    always_comb
        for (int q = 0; q < 4; q++)
            for (int early = 0; early < 8; early++)
                minus_1[q][4 * early +: 4] = 4'd8 - plus_1[q][4 * (7 - early) +: 4];

    // STAGE 2 SPECULATIVE DECISIONS
    // Bit 1 of a map is the decision after a +1 (d+), bit 0 after a -1 (d-).
    logic [1:0] slot_map [0:SLOTS-1];

    always_comb begin : decisions
        logic [2:0] early, late;
        logic [3:0] plus_bound, minus_bound;
        for (int q = 0; q < 4; q++) begin
            for (int j = 0; j < 33; j++) begin
                early = pick(codes_1, 64 * q - 1 + 2 * j, offset_1[q]);
                late = pick(codes_1, 64 * q + 2 * j, offset_1[q]);
                plus_bound = plus_1[q][4 * early +: 4];
                minus_bound = minus_1[q][4 * early +: 4];
                // an unused slot passes its predecessor through unchanged
                if (j < first_1[2 * q +: 2])
                    slot_map[33 * q + j] = 2'b10;
                else
                    slot_map[33 * q + j] = {{1'b0, late} >= plus_bound, {1'b0, late} >= minus_bound};
            end
        end
    end

    // RESOLUTION
    // Sklansky prefix over the slots, with the last decision of the word before as carry-in.
    logic       carry;
    logic [1:0] scan [0:8][0:SLOTS-1];
    logic [SLOTS-1:0] resolved;

    always_comb begin : prefix
        int source;
        for (int n = 0; n < SLOTS; n++)
            scan[0][n] = slot_map[n];
        for (int level = 0; level < 8; level++) begin
            for (int n = 0; n < SLOTS; n++) begin
                source = ((n >> level) << level) - 1;
                if ((n >> level) % 2 == 1)
                    scan[level + 1][n] = {scan[level][n][scan[level][source][1] ? 1 : 0],
                                          scan[level][n][scan[level][source][0] ? 1 : 0]};
                else
                    scan[level + 1][n] = scan[level][n];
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
        shift[0] = {2'd0, first_1[1:0]};
        for (int q = 1; q < 4; q++)
            shift[q] = shift[q - 1] + {2'd0, first_1[2 * q +: 2]};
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
            out_crossings <= '0;
            decision <= '0;
            decision_count <= '0;
        end else begin
            out_valid <= valid_1;
            if (valid_1) begin
                carry <= resolved[SLOTS - 1];
                out_freeze <= freeze_1;
                out_codes <= codes_1;
                out_phi <= phi_1;
                out_first <= first_1;
                out_alpha <= alpha_1;
                out_slots <= resolved;
                out_carry <= carry;
                out_crossings <= crossings_1;
                decision <= packed_bits;
                decision_count <= count;
            end
        end
    end

endmodule

// Decision table of one quarter: for each early code, the lowest late code that decides +1 after a +1.
module kr_dfe_table (
    input  logic [6:0]   phi,
    input  logic [143:0] alpha,

    output logic [1:0]   offset,            // m0 = 2n + offset
    output logic [31:0]  plus_row           // bound of early code c in bits 4c+3..4c, 0..8
);

    logic [6:0]         fraction;        // weight of the later sample, 1..64
    logic [6:0]         lead;
    logic [1:0]         early_bin;
    logic signed [25:0] level;
    logic signed [10:0] above;           // lowest u that decides +1 after a +1

    always_comb begin : quarter_settings
        logic signed [18:0] alpha_early, alpha_late;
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
        alpha_early = 19'($signed(alpha[18 * early_bin +: 18]));
        alpha_late = 19'($signed(alpha[18 * (early_bin + 4) +: 18]));
        level = (26'(alpha_early) <<< 6) + 26'((alpha_late - alpha_early) * $signed({1'b0, fraction}));
        above = 11'((level + 26'sd16383) >>> 14);
    end

    // u = 64 x0 + f (x1 - x0) rises with the late code, so the bound is the count of late codes below it
    always_comb begin : plus_table
        logic signed [10:0] u;
        logic [3:0] bound;
        for (int early = 0; early < 8; early++) begin
            bound = '0;
            for (int late = 0; late < 8; late++) begin
                u = 11'(64 * (2 * early - 7)) + 11'($signed({1'b0, fraction}) * 11'(2 * (late - early)));
                if (u < above)
                    bound = bound + 4'd1;
            end
            plus_row[4 * early +: 4] = bound;
        end
    end

endmodule
