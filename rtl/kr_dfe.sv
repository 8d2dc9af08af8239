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
    output logic [131:0]       out_slots,       // resolved decision of slot 33q+j, 1 for +1
    output logic [7:0]         out_count,       // decisions the word carries, beside out_slots
    output logic [8:0]         out_crossings,
    output logic               next_valid,      // a word waits between the two stages
    output logic [143:0]       next_alpha,      // coefficients that word read
    output logic [776:0]       table_codes,     // the word in the table stage
    output logic [27:0]        table_phi,
    output logic [7:0]         table_first,
    output logic [7:0]         table_offset,    // m0 = 2n + offset of quarter q in bits 2q+1..2q
    output logic               decision_valid,  // one clock after out_valid
    output logic [128:0]       decision,        // packed, bit k is the word's k-th decision
    output logic [7:0]         decision_count
);

    localparam int SLOTS = 132;

    // BIN LEVELS
    // A quarter in bin i has a lead of 16i + r, so its level is 64 alpha[i+4] - 16i slope[i] - r slope[i],
    // and only the last product depends on the quarter.
    logic [75:0]  bin_slope;                 // alpha[i+4] - alpha[i] in bits 19i+18..19i
    logic [83:0]  bin_triple;                // three times the slope, 21 bits a bin
    logic [103:0] bin_level;                 // at a lead of 16i, rounding constant included, 26 bits a bin

    always_comb
        for (int i = 0; i < 4; i++) begin : bin_terms
            logic signed [18:0] slope;
            slope = 19'($signed(alpha[18 * (i + 4) +: 18])) - 19'($signed(alpha[18 * i +: 18]));
            bin_slope[19 * i +: 19] = slope;
            bin_triple[21 * i +: 21] = 21'(slope) + (21'(slope) <<< 1);
            bin_level[26 * i +: 26] = (26'($signed(alpha[18 * (i + 4) +: 18])) <<< 6) - 26'(slope) * 26'(16 * i)
                                      + 26'sd16383;
        end

    // STAGE 1 TABLES
    logic [1:0]         offset [0:3];
    logic [31:0]        bounds [0:3];

    for (genvar q = 0; q < 4; q++) begin : builders
        kr_dfe_table table_builder (
            .phi(in_phi[7 * q +: 7]), .bin_level, .bin_slope, .bin_triple,
            .offset(offset[q]), .bounds(bounds[q]));
    end

    // Everything below that only travels with the word loads on every clock; readers look at it only while
    // the stage's valid is set.
    localparam int GROUPS = 4;                  // offset copies a quarter

    logic               valid_1, freeze_1;
    logic [776:0]       codes_1;
    logic [27:0]        phi_1;
    logic [7:0]         first_1;
    logic [8:0]         crossings_1;
    logic [143:0]       alpha_1;
    logic [1:0]         offset_1 [0:3];
    logic [31:0]        bounds_1 [0:3];
    logic [1:0]         offset_copy [0:3][0:GROUPS-1];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid_1 <= 1'b0;
        else
            valid_1 <= in_valid;

    always_ff @(posedge clk) begin
        freeze_1 <= in_freeze;
        codes_1 <= in_codes;
        phi_1 <= in_phi;
        first_1 <= in_first;
        crossings_1 <= in_crossings;
        alpha_1 <= alpha;
        for (int q = 0; q < 4; q++) begin
            offset_1[q] <= offset[q];
            bounds_1[q] <= bounds[q];
        end
    end

    // Each group of units reads its own copy of the offset, so that no register drives every unit of a
    // quarter. The attribute stops synthesis from merging the copies back into one, and it only holds on a
    // process that writes a variable of its own.
    for (genvar q = 0; q < 4; q++) begin : offset_copies
        for (genvar g = 0; g < GROUPS; g++) begin : group
            logic [1:0] copy;

            (* keep *)
            always_ff @(posedge clk)
                copy <= offset[q];

            assign offset_copy[q][g] = copy;
        end
    end

    assign next_valid = valid_1;
    assign next_alpha = alpha_1;
    assign table_codes = codes_1;
    assign table_phi = phi_1;
    assign table_first = first_1;
    assign table_offset = {offset_1[3], offset_1[2], offset_1[1], offset_1[0]};

    // STAGE 2 SPECULATIVE DECISIONS
    // Bit 1 of a map is the decision after a +1 (d+), bit 0 after a -1 (d-). d-(c0, c1) is taken as the
    // inverse of d+(7 - c0, 7 - c1), so a u exactly at -A decides -1.
    // Unit j of a quarter holds samples 2j - 1 to 2j + 1 of it. Its middle sample selects the bound, and the
    // sample beside it is compared with it. The middle sample is the late one for offsets 0 and 2 (column
    // bounds) and the early one for offset 1 (row bounds). Offset 2 takes unit j + 1 for slot j, so the
    // samples are never shifted by the offset.
    logic [1:0] slot_map [0:SLOTS-1];

    always_comb begin : decisions
        logic [203:0] span;
        logic [2:0]   middle, side;
        logic [3:0]   plus_bound, mirror_bound;
        logic [1:0]   unit_map [0:33];
        logic [1:0]   step;
        for (int q = 0; q < 4; q++) begin
            // samples 64q - 1 to 64q + 66, where sample -1 is never used and reads as sample 0
            for (int m = 0; m < 68; m++)
                span[3 * m +: 3] = codes_1[3 * (64 * q + m - 1 < 0 ? 0 : 64 * q + m - 1) +: 3];
            for (int j = 0; j < 34; j++) begin
                step = offset_copy[q][j * GROUPS / 34];
                middle = span[6 * j + 3 +: 3];
                side = step[0] && j < 33 ? span[6 * j + 6 +: 3] : span[6 * j +: 3];
                plus_bound = bounds_1[q][4 * middle +: 4];
                mirror_bound = bounds_1[q][4 * (3'd7 - middle) +: 4];
                unit_map[j] = {{1'b0, side} >= plus_bound, {1'b0, 3'd7 - side} < mirror_bound};
            end
            for (int j = 0; j < 33; j++) begin
                step = offset_copy[q][j * GROUPS / 34];
                // an unused slot passes its predecessor through unchanged
                if (j < first_1[2 * q +: 2])
                    slot_map[33 * q + j] = 2'b10;
                else
                    slot_map[33 * q + j] = step[1] ? unit_map[j + 1] : unit_map[j];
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

    // STAGE 2 REGISTERS
    logic [7:0] first_2;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            carry <= 1'b1;
            out_valid <= 1'b0;
        end else begin
            out_valid <= valid_1;
            if (valid_1)
                carry <= resolved[SLOTS - 1];
        end

    always_ff @(posedge clk) begin
        out_freeze <= freeze_1;
        out_slots <= resolved;
        out_count <= 8'(SLOTS) - 8'(first_1[1:0]) - 8'(first_1[3:2]) - 8'(first_1[5:4]) - 8'(first_1[7:6]);
        out_crossings <= crossings_1;
        first_2 <= first_1;
    end

    // PACKING
    // Slot 33q + j holds bit 33q + j - shift[q], where shift[q] sums the first slots of quarters 0 to q.
    logic [128:0] packed_bits;

    always_comb begin : packing
        logic [3:0] shift [0:3];
        logic [7:0] start [1:3];
        logic [3:0] offset_k;
        int quarter;
        shift[0] = {2'd0, first_2[1:0]};
        for (int q = 1; q < 4; q++)
            shift[q] = shift[q - 1] + {2'd0, first_2[2 * q +: 2]};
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
                    packed_bits[k] = out_slots[k + d];
        end
    end

    // STAGE 3 REGISTERS
    // The decision bus and its count leave the logic, so they keep their reset and load only with a word.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            decision_valid <= 1'b0;
            decision <= '0;
            decision_count <= '0;
        end else begin
            decision_valid <= out_valid;
            if (out_valid) begin
                decision <= packed_bits;
                decision_count <= out_count;
            end
        end

endmodule

// Decision table of one quarter: for each middle sample code, the two bounds that the sample beside it must reach.
module kr_dfe_table (
    input  logic [6:0]          phi,
    input  logic [103:0]        bin_level,
    input  logic [75:0]         bin_slope,
    input  logic [83:0]         bin_triple,

    output logic [1:0]          offset,         // m0 = 2n + offset
    output logic [31:0]         bounds          // d+ bound of code c in bits 4c+3..4c, 0..8
);

    logic [5:0]          lead;               // 64 - f, f the weight of the later sample
    logic [6:0]          fraction;
    logic signed [10:0]  above;              // lowest u that decides +1 after a +1
    logic signed [25:0]  level;
    logic signed [20:0]  slope, triple;
    logic signed [20:0]  low_part, high_part;

    // slope times a two-bit digit of the lead
    function automatic logic signed [20:0] multiple(input logic signed [20:0] slope, input logic signed [20:0] triple,
                                                    input logic [1:0] digit);
        case (digit)
            2'd0:    multiple = '0;
            2'd1:    multiple = slope;
            2'd2:    multiple = slope <<< 1;
            default: multiple = triple;
        endcase
    endfunction

    // QUARTER SETTINGS
    always_comb begin
        lead = 6'(-phi);
        fraction = 7'd64 - 7'(lead);
        offset = phi == 7'd0 ? 2'd0 : phi <= 7'd64 ? 2'd1 : 2'd2;
        level = $signed(bin_level[26 * lead[5:4] +: 26]);
        slope = 21'($signed(bin_slope[19 * lead[5:4] +: 19]));
        triple = $signed(bin_triple[21 * lead[5:4] +: 21]);
        low_part = multiple(slope, triple, lead[1:0]);
        high_part = multiple(slope, triple, lead[3:2]);
        above = 11'((level - 26'(low_part) - (26'(high_part) <<< 2)) >>> 14);
    end

    // ROW AND COLUMN BOUNDS
    // u = 128 c0 - 448 + 2 f d with d = c1 - c0, so u < above exactly when (2 f d - above - 64) >>> 7 is
    // below 3 - c0. Each diagonal d needs one subtraction. u rises with both codes, so the cells below the
    // level form a run from code 0 in every row and every column, and a bound is the length of its run.
    function automatic logic [3:0] run_length(input logic [7:0] below);
        run_length = {below[7], below[3] & !below[7], below[1] & !below[3] | below[5] & !below[7],
                      below[0] & !below[1] | below[2] & !below[3] | below[4] & !below[5] | below[6] & !below[7]};
    endfunction

    always_comb begin : plus_table
        logic signed [11:0] shifted [-7:7];
        logic [7:0] row_below [0:7];
        logic [7:0] column_below [0:7];
        logic [3:0] row_bound [0:7];
        logic [3:0] column_bound [0:7];
        for (int d = -7; d <= 7; d++)
            shifted[d] = 12'((12'sd2 * 12'(d) * $signed({5'd0, fraction}) - 12'(above) - 12'sd64) >>> 7);
        for (int early = 0; early < 8; early++)
            for (int late = 0; late < 8; late++) begin
                row_below[early][late] = shifted[late - early] < 12'(3 - early);
                column_below[late][early] = row_below[early][late];
            end
        for (int code = 0; code < 8; code++) begin
            row_bound[code] = run_length(row_below[code]);
            column_bound[code] = run_length(column_below[code]);
        end

        for (int code = 0; code < 8; code++)
            bounds[4 * code +: 4] = offset == 2'd1 ? row_bound[code] : column_bound[code];
    end

endmodule
