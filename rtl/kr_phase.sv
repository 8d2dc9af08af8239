// Crossing phase of each word as a linear mean, and the phase of its four quarters.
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
    // 64 a / (a + b) rounded to a multiple of 4, so the crossing sums need four bits a term
    function automatic logic [5:0] tau_table(input logic [1:0] early, input logic [1:0] late);
        case ({early, late})
            4'h0: tau_table = 6'd32; 4'h1: tau_table = 6'd16; 4'h2: tau_table = 6'd12; 4'h3: tau_table = 6'd8;
            4'h4: tau_table = 6'd48; 4'h5: tau_table = 6'd32; 4'h6: tau_table = 6'd24; 4'h7: tau_table = 6'd20;
            4'h8: tau_table = 6'd52; 4'h9: tau_table = 6'd40; 4'hA: tau_table = 6'd32; 4'hB: tau_table = 6'd28;
            4'hC: tau_table = 6'd56; 4'hD: tau_table = 6'd44; 4'hE: tau_table = 6'd36; default: tau_table = 6'd32;
        endcase
    endfunction

    function automatic logic [1:0] magnitude_index(input logic [2:0] code);
        magnitude_index = code[2] ? code[1:0] : ~code[1:0];
    endfunction

    // round(2^(10+e) / n) and 7 + e for n of e bits
    logic [11:0] reciprocal [0:256];
    logic [3:0]  reciprocal_shift [0:256];

    assign reciprocal[0] = '0;
    assign reciprocal_shift[0] = 4'd8;
    for (genvar n = 1; n <= 256; n++) begin : reciprocal_entries
        localparam int BITS = $clog2(n + 1);
        assign reciprocal[n] = 12'(((1 << (10 + BITS)) + n / 2) / n);
        assign reciprocal_shift[n] = 4'(7 + BITS);
    end

    // PREDICTION
    // Word k is unwrapped about word k-2's mean plus twice its slope. That word left stage 2 either last
    // cycle (words back to back) or before the one now in stage 2, so the register pair is picked by valid_1.
    logic               valid_1, freeze_1, primed_1;
    logic [9:0]         mean_2, history_mean;
    logic signed [9:0]  slope_2, history_slope;
    logic [9:0]         prediction;
    logic               unwrap_up;
    logic [7:0]         unwrap_bound;
    logic [15:0]        unwrap_even, unwrap_odd;

    always_comb begin : unwrap_masks
        logic [7:0] phase;
        prediction = valid_1 ? mean_2 + 10'(slope_2 <<< 1) : history_mean + 10'(history_slope <<< 1);
        unwrap_up = prediction[9];
        // up: phases below P - 64 of 1/128 UI gain a UI, else phases from P + 64 lose one
        unwrap_bound = unwrap_up ? 8'((11'(prediction) - 11'd512 + 11'd7) >> 3)
                                 : 8'((11'(prediction) + 11'd512 + 11'd7) >> 3);
        for (int k = 0; k < 16; k++) begin
            phase = {2'b0, tau_table(2'(k >> 2), 2'(k))};
            unwrap_even[k] = unwrap_up ? phase < unwrap_bound : phase >= unwrap_bound;
            phase = phase + 8'd64;
            unwrap_odd[k] = unwrap_up ? phase < unwrap_bound : phase >= unwrap_bound;
        end
    end

    // STAGE 1 CROSSING SUMS
    logic [8:0]   history;                // x[-3..-1] as codes
    logic         primed;
    logic [776:0] samples;
    logic [14:0]  phase_sum;
    logic [8:0]   crossings, unwraps;

    assign samples = {word_codes, history};

    always_comb begin : crossing_sums
        logic [2:0] a, b;
        logic [3:0] index;
        logic       crossing;
        phase_sum = '0;
        crossings = '0;
        unwraps = '0;
        for (int m = -1; m < 255; m++) begin
            a = samples[3 * (m + 3) +: 3];
            b = samples[3 * (m + 4) +: 3];
            index = {magnitude_index(a), magnitude_index(b)};
            crossing = a[2] != b[2] && (m >= 0 || primed);
            phase_sum = phase_sum + ({15{crossing}} & 15'({m[0], tau_table(index[3:2], index[1:0])}));
            crossings = crossings + 9'(crossing);
            unwraps = unwraps + 9'(crossing & (m[0] ? unwrap_odd[index] : unwrap_even[index]));
        end
    end

    logic [14:0] phase_sum_1;
    logic [8:0]  crossings_1, unwraps_1;
    logic        unwrap_up_1;
    logic [776:0] samples_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= {3{3'd4}};
            primed <= 1'b0;
            valid_1 <= 1'b0;
            freeze_1 <= 1'b0;
            primed_1 <= 1'b0;
            samples_1 <= '0;
            phase_sum_1 <= '0;
            crossings_1 <= '0;
            unwraps_1 <= '0;
            unwrap_up_1 <= 1'b0;
        end else begin
            valid_1 <= word_valid;
            if (word_valid) begin
                history <= word_codes[767 -: 9];
                primed <= 1'b1;
                freeze_1 <= word_freeze;
                primed_1 <= primed;
                samples_1 <= samples;
                phase_sum_1 <= phase_sum;
                crossings_1 <= crossings;
                unwraps_1 <= unwraps;
                unwrap_up_1 <= unwrap_up;
            end
        end
    end

    // STAGE 2 MEAN AND SLOPE
    logic [9:0]         mean;
    logic signed [9:0]  slope;

    always_comb begin : word_mean
        logic signed [16:0] numerator;
        logic signed [29:0] product;
        logic [3:0]         shift;
        numerator = $signed({2'b0, phase_sum_1}) + (unwrap_up_1 ? $signed({1'b0, unwraps_1, 7'd0})
                                                                  : -$signed({1'b0, unwraps_1, 7'd0}));
        product = 30'(numerator) * $signed({18'd0, reciprocal[crossings_1]});
        shift = reciprocal_shift[crossings_1];
        product = (product + (30'sd1 <<< (shift - 4'd1))) >>> shift;
        if (crossings_1 >= min_crossings && crossings_1 != 0) begin
            mean = product[9:0];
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
            freeze_2 <= 1'b0;
            primed_2 <= 1'b0;
            samples_2 <= '0;
            crossings_2 <= '0;
            mean_2 <= '0;
            slope_2 <= '0;
            history_mean <= '0;
            history_slope <= '0;
            slow_mean <= '0;
            slow_crossings <= '0;
        end else begin
            valid_2 <= valid_1;
            if (valid_1) begin
                freeze_2 <= freeze_1;
                primed_2 <= primed_1;
                samples_2 <= samples_1;
                crossings_2 <= crossings_1;
                mean_2 <= mean;
                slope_2 <= slope;
                history_mean <= mean_2;
                history_slope <= slope_2;
                slow_mean <= slow_mean + 14'($signed(14'({mean, 4'd0} - slow_mean)) >>> 4);
                slow_crossings <= 14'($signed({1'b0, slow_crossings}) +
                                      (($signed({1'b0, crossings_1, 4'd0}) - $signed({1'b0, slow_crossings})) >>> 4));
            end
        end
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
            out_codes <= '0;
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
                out_codes <= samples_2;
                out_phi <= {phi[3], phi[2], phi[1], phi[0]};
                out_first <= {first[3], first[2], first[1], first[0]};
                out_mean <= mean_2;
                out_slope <= slope_2;
                out_crossings <= crossings_2;
            end
        end
    end

endmodule
