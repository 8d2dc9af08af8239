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
    // round(512 atan(t / 128) / pi) in 1/1024 UI, listed from t = 128 down to 0
    localparam logic [1031:0] ATAN = {
        8'd128, 8'd127, 8'd127, 8'd126, 8'd125, 8'd125, 8'd124, 8'd123, 8'd123, 8'd122, 8'd121, 8'd121, 8'd120, 8'd119, 8'd119, 8'd118,
        8'd117, 8'd116, 8'd116, 8'd115, 8'd114, 8'd113, 8'd113, 8'd112, 8'd111, 8'd110, 8'd110, 8'd109, 8'd108, 8'd107, 8'd106, 8'd106,
        8'd105, 8'd104, 8'd103, 8'd102, 8'd102, 8'd101, 8'd100, 8'd99, 8'd98, 8'd97, 8'd96, 8'd96, 8'd95, 8'd94, 8'd93, 8'd92,
        8'd91, 8'd90, 8'd89, 8'd88, 8'd87, 8'd86, 8'd85, 8'd84, 8'd84, 8'd83, 8'd82, 8'd81, 8'd80, 8'd79, 8'd78, 8'd77,
        8'd76, 8'd75, 8'd74, 8'd72, 8'd71, 8'd70, 8'd69, 8'd68, 8'd67, 8'd66, 8'd65, 8'd64, 8'd63, 8'd62, 8'd61, 8'd60,
        8'd58, 8'd57, 8'd56, 8'd55, 8'd54, 8'd53, 8'd52, 8'd51, 8'd49, 8'd48, 8'd47, 8'd46, 8'd45, 8'd44, 8'd42, 8'd41,
        8'd40, 8'd39, 8'd38, 8'd36, 8'd35, 8'd34, 8'd33, 8'd31, 8'd30, 8'd29, 8'd28, 8'd27, 8'd25, 8'd24, 8'd23, 8'd22,
        8'd20, 8'd19, 8'd18, 8'd16, 8'd15, 8'd14, 8'd13, 8'd11, 8'd10, 8'd9, 8'd8, 8'd6, 8'd5, 8'd4, 8'd3, 8'd1,
        8'd0};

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

    // round(2^14 / n) for the larger phasor component
    logic [14:0] reciprocal [0:256];

    assign reciprocal[0] = '0;
    for (genvar n = 1; n <= 256; n++) begin : reciprocal_entries
        assign reciprocal[n] = 15'(((1 << 14) + n / 2) / n);
    end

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

    // STAGE 2 PHASOR ANGLE
    logic [9:0]         mean, mean_2;
    logic signed [9:0]  slope, slope_2;
    logic [8:0]         crossings;

    always_comb begin : word_mean
        logic signed [9:0] u, v;
        logic [8:0]        magnitude_u, magnitude_v, larger, smaller;
        logic              swap;
        logic [23:0]       product;
        logic [16:0]       ratio;
        logic [9:0]        angle;
        crossings = counts_1[0] + counts_1[1] + counts_1[2] + counts_1[3];
        u = $signed({1'b0, counts_1[0]}) - $signed({1'b0, counts_1[2]});
        v = $signed({1'b0, counts_1[1]}) - $signed({1'b0, counts_1[3]});
        magnitude_u = 9'(u < 0 ? -u : u);
        magnitude_v = 9'(v < 0 ? -v : v);
        swap = magnitude_v > magnitude_u;
        larger = swap ? magnitude_v : magnitude_u;
        smaller = swap ? magnitude_u : magnitude_v;
        product = smaller * reciprocal[larger];
        ratio = 17'((product + 24'd64) >> 7);
        angle = {2'b0, ATAN[8 * (ratio > 17'd128 ? 128 : int'(ratio[7:0])) +: 8]};
        if (swap)
            angle = 10'd256 - angle;
        if (u < 0)
            angle = 10'd512 - angle;
        if (v < 0)
            angle = -angle;
        if (crossings >= min_crossings && crossings != 0 && larger != 0) begin
            mean = angle + 10'd128;
            slope = primed_1 ? $signed(mean - mean_2) : 10'sd0;
        end else begin
            mean = mean_2;
            slope = 10'sd0;
        end
    end

    logic        valid_2, freeze_2, primed_2;
    logic [776:0] samples_2;
    logic [8:0]  crossings_2;
    logic [13:0] slow_mean;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_2 <= 1'b0;
            mean_2 <= '0;
            slow_mean <= '0;
            slow_crossings <= '0;
        end else begin
            valid_2 <= valid_1;
            if (valid_1) begin
                mean_2 <= mean;
                slow_mean <= slow_mean + 14'($signed(14'({mean, 4'd0} - slow_mean)) >>> 4);
                slow_crossings <= 14'($signed({1'b0, slow_crossings}) +
                                      (($signed({1'b0, crossings, 4'd0}) - $signed({1'b0, slow_crossings})) >>> 4));
            end
        end
    end

    always_ff @(posedge clk) begin
        freeze_2 <= freeze_1;
        primed_2 <= primed_1;
        samples_2 <= samples_1;
        crossings_2 <= crossings;
        slope_2 <= slope;
    end

    assign slow_phase = 10'((slow_mean + 14'd8) >> 4);

    // STAGE 3 QUARTERS
    logic [6:0] previous_phi;
    logic [6:0] phi [0:3];
    logic [1:0] first [0:3];

    always_comb begin : quarter_phase
        logic signed [13:0] fine;
        logic signed [12:0] tilt;
        logic signed [7:0] step;
        logic [6:0] last;
        last = primed_2 ? previous_phi : 7'd0;
        for (int q = 0; q < 4; q++) begin
            tilt = 13'(slope_2) * 13'(2 * q - 3);
            fine = 14'($signed({1'b0, mean_2})) + 14'(phase_offset) + 14'((tilt + 13'sd4) >>> 3);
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
                out_freeze <= freeze_2;
                out_phi <= {phi[3], phi[2], phi[1], phi[0]};
                out_first <= {first[3], first[2], first[1], first[0]};
                out_mean <= mean_2;
                out_slope <= slope_2;
                out_crossings <= crossings_2;
            end
        end
    end

    always_ff @(posedge clk)
        out_codes <= samples_2;

endmodule
