// Crossing phase of each word from four quarter-UI bins, and the phase of its four quarters.
module kr_phase (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               word_valid,
    input  logic               word_freeze,
    input  logic [767:0]       word_codes,      // sample m in bits 3m+2..3m
    input  logic signed [9:0]  phase_offset,    // 1/1024 UI
    input  logic [8:0]         min_crossings,

    output logic               out_valid,
    output logic               out_freeze,
    output logic [776:0]       out_codes,       // x[-3..255], three history samples first
    output logic [27:0]        out_phi,         // PHI of quarter q in bits 7q+6..7q
    output logic [7:0]         out_first,       // first slot of quarter q in bits 2q+1..2q
    output logic [9:0]         out_mean,
    output logic signed [9:0]  out_slope,
    output logic [8:0]         out_crossings,

    output logic [13:0]        slow_crossings,  // Q.4 crossings a word
    output logic [9:0]         slow_phase
);

    // TABLES
    // floor(1024 atan((r + 1/2) / 16) / 2 pi) in 1/1024 UI
    function automatic logic [6:0] slice_angle(input logic [3:0] slice);
        case (slice)
            4'd0: slice_angle = 7'd5;
            4'd1: slice_angle = 7'd15;
            4'd2: slice_angle = 7'd25;
            4'd3: slice_angle = 7'd35;
            4'd4: slice_angle = 7'd44;
            4'd5: slice_angle = 7'd53;
            4'd6: slice_angle = 7'd62;
            4'd7: slice_angle = 7'd71;
            4'd8: slice_angle = 7'd79;
            4'd9: slice_angle = 7'd87;
            4'd10: slice_angle = 7'd94;
            4'd11: slice_angle = 7'd101;
            4'd12: slice_angle = 7'd108;
            4'd13: slice_angle = 7'd114;
            4'd14: slice_angle = 7'd119;
            default: slice_angle = 7'd125;
        endcase
    endfunction

    // bin lines of pair m move by -12, -4, 4 or 12 of 1/128 UI with bits 2..1 of m
    function automatic logic signed [5:0] line_shift(input logic [1:0] select);
        case (select)
            2'd0: line_shift = -6'sd12;
            2'd1: line_shift = -6'sd4;
            2'd2: line_shift = 6'sd4;
            default: line_shift = 6'sd12;
        endcase
    endfunction

    // one-hot bin of a crossing pair; a tau = 64 A / (A + B) at or after a line goes to its later side
    function automatic logic [3:0] crossing_bin(input logic [2:0] a, input logic [2:0] b, input int m);
        int magnitude_a, magnitude_b, shift, early, bin;
        magnitude_a = a[2] ? 2 * int'(a) - 7 : 7 - 2 * int'(a);
        magnitude_b = b[2] ? 2 * int'(b) - 7 : 7 - 2 * int'(b);
        shift = int'(line_shift(2'(m >> 1)));
        early = 2 * (m & 1);
        if (64 * magnitude_a < shift * (magnitude_a + magnitude_b))
            bin = early + 3;
        else if (64 * magnitude_a >= (64 + shift) * (magnitude_a + magnitude_b))
            bin = early + 2;
        else if (64 * magnitude_a >= (32 + shift) * (magnitude_a + magnitude_b))
            bin = early + 1;
        else
            bin = early;
        crossing_bin = a[2] != b[2] ? 4'(1 << (bin & 3)) : 4'd0;
    endfunction

    // STAGE 1 BIN COUNTS
    logic [8:0]   history;                // x[-3..-1] as codes
    logic         primed;
    logic [776:0] samples;
    logic [3:0][8:0] counts;

    assign samples = {word_codes, history};

    always_comb begin : bin_counts
        logic [3:0] hot;
        for (int c = 0; c < 4; c++)
            counts[c] = '0;
        for (int m = -1; m < 255; m++) begin
            hot = crossing_bin(samples[3 * (m + 3) +: 3], samples[3 * (m + 4) +: 3], m);
            if (m < 0)
                hot = hot & {4{primed}};
            for (int c = 0; c < 4; c++)
                counts[c] = counts[c] + 9'(hot[c]);
        end
    end

    logic         valid_1, freeze_1, primed_1;
    logic [776:0] samples_1;
    logic [3:0][8:0] counts_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= {3{3'd4}};
            primed <= 1'b0;
            valid_1 <= 1'b0;
        end else begin
            valid_1 <= word_valid;
            if (word_valid) begin
                history <= word_codes[767 -: 9];
                primed <= 1'b1;
            end
        end
    end

    // Word data loads on every clock and is read only where its valid bit is set.
    always_ff @(posedge clk) begin
        freeze_1 <= word_freeze;
        primed_1 <= primed;
        samples_1 <= samples;
        counts_1 <= counts;
    end

    // STAGE 2 PHASOR OCTANT AND SLICE
    logic [3:0] slice, slice_2;
    logic       swap, negative_u, negative_v;
    logic       swap_2, negative_u_2, negative_v_2;
    logic       phase_found, phase_found_2;
    logic [8:0] crossings;

    always_comb begin : phasor_slice
        logic [9:0]  difference_u, difference_v;
        logic [8:0]  magnitude_u, magnitude_v;
        logic [15:1] above_u, above_v, above;
        crossings = counts_1[0] + counts_1[1] + counts_1[2] + counts_1[3];

        // both differences at once, so that the magnitude waits for one subtraction only
        difference_u = {1'b0, counts_1[0]} - {1'b0, counts_1[2]};
        difference_v = {1'b0, counts_1[1]} - {1'b0, counts_1[3]};
        negative_u = difference_u[9];
        negative_v = difference_v[9];
        magnitude_u = negative_u ? counts_1[2] - counts_1[0] : difference_u[8:0];
        magnitude_v = negative_v ? counts_1[3] - counts_1[1] : difference_v[8:0];
        swap = magnitude_v > magnitude_u;

        // The slice is taken for both orders of the magnitudes and picked by swap afterwards, which
        // keeps the comparison of the two magnitudes out of the longest path.
        for (int i = 1; i < 16; i++) begin
            above_u[i] = {magnitude_v, 4'd0} >= 13'(i) * 13'(magnitude_u);
            above_v[i] = {magnitude_u, 4'd0} >= 13'(i) * 13'(magnitude_v);
        end
        above = swap ? above_v : above_u;

        // above[i] holds for i up to the slice and not beyond, so the slice is read off the edge
        slice[3] = above[8];
        slice[2] = above[12] | above[4] & ~above[8];
        slice[1] = above[14] | above[10] & ~above[12] | above[6] & ~above[8] | above[2] & ~above[4];
        slice[0] = above[15] | above[13] & ~above[14] | above[11] & ~above[12] | above[9] & ~above[10] |
                   above[7] & ~above[8] | above[5] & ~above[6] | above[3] & ~above[4] | above[1] & ~above[2];

        phase_found = crossings >= min_crossings && crossings != 0 && (magnitude_u != 0 || magnitude_v != 0);
    end

    logic        valid_2, freeze_2, primed_2;
    logic [776:0] samples_2;
    logic [8:0]  crossings_2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_2 <= 1'b0;
            slow_crossings <= '0;
        end else begin
            valid_2 <= valid_1;
            if (valid_1)
                slow_crossings <= 14'($signed({1'b0, slow_crossings}) +
                                      (($signed({1'b0, crossings, 4'd0}) - $signed({1'b0, slow_crossings})) >>> 4));
        end
    end

    always_ff @(posedge clk) begin
        freeze_2 <= freeze_1;
        primed_2 <= primed_1;
        phase_found_2 <= phase_found;
        slice_2 <= slice;
        swap_2 <= swap;
        negative_u_2 <= negative_u;
        negative_v_2 <= negative_v;
        samples_2 <= samples_1;
        crossings_2 <= crossings;
    end

    // STAGE 3 MEAN, SLOPE AND QUARTERS
    logic [9:0]        angle, mean, last_mean;
    logic              last_found;          // the word before found a phase of its own
    logic signed [9:0] slope;
    logic [13:0]       slow_mean;
    logic [6:0]        previous_phi;
    logic [6:0]        phi [0:3];
    logic [1:0]        first [0:3];

    // Every angle stands for the middle of its step, so each reflection is a bit inversion.
    always_comb begin : octant_angle
        angle = {3'd0, slice_angle(slice_2)};
        if (swap_2)
            angle[7:0] = ~angle[7:0];
        if (negative_u_2)
            angle[8:0] = ~angle[8:0];
        if (negative_v_2)
            angle = ~angle;
    end

    // a word without a phase keeps the mean of the word before
    assign mean = phase_found_2 ? angle + 10'd128 : last_mean;
    // A slope against a held or reset mean would tilt the quarters by up to half a UI, so it is taken as zero.
    assign slope = phase_found_2 && last_found ? $signed(mean - last_mean) : 10'sd0;
    assign slow_phase = 10'((slow_mean + 14'd8) >> 4);

    always_comb begin : quarter_phase
        logic signed [13:0] fine;
        logic signed [12:0] tilt;
        logic signed [7:0] step;
        logic [6:0] last;
        last = primed_2 ? previous_phi : 7'd0;
        for (int q = 0; q < 4; q++) begin
            tilt = 13'(slope) * 13'(2 * q - 3);
            fine = 14'($signed({1'b0, mean})) + 14'(phase_offset) + 14'((tilt + 13'sd4) >>> 3);
            phi[q] = 7'((fine + 14'sd4) >>> 3);
            if (q == 0 && !primed_2)
                last = phi[0];
            step = $signed({1'b0, phi[q]}) - $signed({1'b0, last});
            if (step < -8'sd64)
                first[q] = 2'd2;
            else if (step >= 8'sd64)
                first[q] = 2'd0;
            else
                first[q] = 2'd1;
            last = phi[q];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_phi <= '0;
            last_mean <= '0;
            last_found <= 1'b0;
            slow_mean <= '0;
            out_valid <= 1'b0;
            out_freeze <= 1'b0;
            out_phi <= '0;
            out_first <= '0;
            out_mean <= '0;
            out_slope <= '0;
            out_crossings <= '0;
        end else begin
            out_valid <= valid_2;
            if (valid_2) begin
                previous_phi <= phi[3];
                last_mean <= mean;
                last_found <= phase_found_2;
                slow_mean <= slow_mean + 14'($signed(14'({mean, 4'd0} - slow_mean)) >>> 4);
                out_freeze <= freeze_2;
                out_phi <= {phi[3], phi[2], phi[1], phi[0]};
                out_first <= {first[3], first[2], first[1], first[0]};
                out_mean <= mean;
                out_slope <= slope;
                out_crossings <= crossings_2;
            end
        end
    end

    always_ff @(posedge clk)
        out_codes <= samples_2;

endmodule
