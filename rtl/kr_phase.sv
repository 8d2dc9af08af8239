// Crossing phase of each word and the phase of its four quarters.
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

    output logic signed [23:0] slow_x,
    output logic signed [23:0] slow_y,
    output logic [13:0]        slow_crossings,  // Q.4 crossings a word
    output logic [9:0]         slow_phase
);

    // TABLES
    function automatic logic [8:0] sine_quarter(input logic [5:0] index);
        case (index)
            6'd0:  sine_quarter = 9'd0;   6'd1:  sine_quarter = 9'd25;  6'd2:  sine_quarter = 9'd50;
            6'd3:  sine_quarter = 9'd75;  6'd4:  sine_quarter = 9'd100; 6'd5:  sine_quarter = 9'd124;
            6'd6:  sine_quarter = 9'd148; 6'd7:  sine_quarter = 9'd172; 6'd8:  sine_quarter = 9'd196;
            6'd9:  sine_quarter = 9'd218; 6'd10: sine_quarter = 9'd241; 6'd11: sine_quarter = 9'd263;
            6'd12: sine_quarter = 9'd284; 6'd13: sine_quarter = 9'd304; 6'd14: sine_quarter = 9'd324;
            6'd15: sine_quarter = 9'd343; 6'd16: sine_quarter = 9'd361; 6'd17: sine_quarter = 9'd379;
            6'd18: sine_quarter = 9'd395; 6'd19: sine_quarter = 9'd410; 6'd20: sine_quarter = 9'd425;
            6'd21: sine_quarter = 9'd438; 6'd22: sine_quarter = 9'd451; 6'd23: sine_quarter = 9'd462;
            6'd24: sine_quarter = 9'd472; 6'd25: sine_quarter = 9'd481; 6'd26: sine_quarter = 9'd489;
            6'd27: sine_quarter = 9'd496; 6'd28: sine_quarter = 9'd501; 6'd29: sine_quarter = 9'd505;
            6'd30: sine_quarter = 9'd509; 6'd31: sine_quarter = 9'd510; default: sine_quarter = 9'd511;
        endcase
    endfunction

    function automatic logic [5:0] tau_table(input logic [1:0] early, input logic [1:0] late);
        case ({early, late})
            4'h0: tau_table = 6'd32; 4'h1: tau_table = 6'd16; 4'h2: tau_table = 6'd11; 4'h3: tau_table = 6'd8;
            4'h4: tau_table = 6'd48; 4'h5: tau_table = 6'd32; 4'h6: tau_table = 6'd24; 4'h7: tau_table = 6'd19;
            4'h8: tau_table = 6'd53; 4'h9: tau_table = 6'd40; 4'hA: tau_table = 6'd32; 4'hB: tau_table = 6'd27;
            4'hC: tau_table = 6'd56; 4'hD: tau_table = 6'd45; 4'hE: tau_table = 6'd37; default: tau_table = 6'd32;
        endcase
    endfunction

    function automatic logic [1:0] magnitude_index(input logic [2:0] code);
        magnitude_index = code[2] ? code[1:0] : ~code[1:0];
    endfunction

    // CORDIC vectoring, angle in 1/65536 UI
    function automatic logic [15:0] cordic(input logic signed [23:0] y_in, input logic signed [23:0] x_in);
        logic signed [33:0] x, y, x_next, y_next;
        logic [15:0] angle;
        logic [15:0] step;
        x = 34'(x_in);
        y = 34'(y_in);
        angle = 16'd0;
        if (x < 0) begin
            x = -x;
            y = -y;
            angle = 16'd32768;
        end
        x = x <<< 12;
        y = y <<< 12;
        for (int k = 0; k < 14; k++) begin
            case (k)
                0: step = 16'd8192;  1: step = 16'd4836; 2: step = 16'd2555; 3: step = 16'd1297;
                4: step = 16'd651;   5: step = 16'd326;  6: step = 16'd163;  7: step = 16'd81;
                8: step = 16'd41;    9: step = 16'd20;   10: step = 16'd10;  11: step = 16'd5;
                12: step = 16'd3;    default: step = 16'd1;
            endcase
            if (y >= 0) begin
                x_next = x + (y >>> k);
                y_next = y - (x >>> k);
                angle = angle + step;
            end else begin
                x_next = x - (y >>> k);
                y_next = y + (x >>> k);
                angle = angle - step;
            end
            x = x_next;
            y = y_next;
        end
        cordic = angle;
    endfunction

    // STAGE 1 CROSSINGS
    logic [8:0]  history;                // x[-3..-1] as codes
    logic        primed;
    logic [776:0] samples;

    logic signed [18:0] sum_cos, sum_sin;
    logic [8:0]         crossings;

    assign samples = {word_codes, history};

    // one term per pair m = -1..254, summed as balanced trees
    logic signed [10:0] cos_0 [0:255], sin_0 [0:255];
    logic               cross_0 [0:255];

    always_comb begin : crossing_terms
        logic [2:0] a, b;
        logic [5:0] tau;
        for (int m = -1; m < 255; m++) begin
            a = samples[3 * (m + 3) +: 3];
            b = samples[3 * (m + 4) +: 3];
            tau = tau_table(magnitude_index(a), magnitude_index(b));
            cross_0[m + 1] = a[2] != b[2] && (m >= 0 || primed);
            cos_0[m + 1] = '0;
            sin_0[m + 1] = '0;
            if (cross_0[m + 1]) begin
                cos_0[m + 1] = (tau < 6'd32) ? $signed({2'b0, sine_quarter(6'd32 - tau)})
                                             : -$signed({2'b0, sine_quarter(tau - 6'd32)});
                sin_0[m + 1] = (tau < 6'd32) ? $signed({2'b0, sine_quarter(tau)})
                                             : $signed({2'b0, sine_quarter(6'(7'd64 - {1'b0, tau}))});
                // an odd pair sits half a UI on, which turns the phasor round
                if (m[0]) begin
                    cos_0[m + 1] = -cos_0[m + 1];
                    sin_0[m + 1] = -sin_0[m + 1];
                end
            end
        end
    end

    logic signed [11:0] cos_1 [0:127], sin_1 [0:127];
    logic signed [12:0] cos_2 [0:63],  sin_2 [0:63];
    logic signed [13:0] cos_3 [0:31],  sin_3 [0:31];
    logic signed [14:0] cos_4 [0:15],  sin_4 [0:15];
    logic signed [15:0] cos_5 [0:7],   sin_5 [0:7];
    logic signed [16:0] cos_6 [0:3],   sin_6 [0:3];
    logic signed [17:0] cos_7 [0:1],   sin_7 [0:1];
    logic [1:0] count_1 [0:127];
    logic [2:0] count_2 [0:63];
    logic [3:0] count_3 [0:31];
    logic [4:0] count_4 [0:15];
    logic [5:0] count_5 [0:7];
    logic [6:0] count_6 [0:3];
    logic [7:0] count_7 [0:1];

    always_comb begin : crossing_trees
        for (int i = 0; i < 128; i++) begin
            cos_1[i] = 12'(cos_0[2 * i]) + 12'(cos_0[2 * i + 1]);
            sin_1[i] = 12'(sin_0[2 * i]) + 12'(sin_0[2 * i + 1]);
            count_1[i] = {1'b0, cross_0[2 * i]} + {1'b0, cross_0[2 * i + 1]};
        end
        for (int i = 0; i < 64; i++) begin
            cos_2[i] = 13'(cos_1[2 * i]) + 13'(cos_1[2 * i + 1]);
            sin_2[i] = 13'(sin_1[2 * i]) + 13'(sin_1[2 * i + 1]);
            count_2[i] = 3'(count_1[2 * i]) + 3'(count_1[2 * i + 1]);
        end
        for (int i = 0; i < 32; i++) begin
            cos_3[i] = 14'(cos_2[2 * i]) + 14'(cos_2[2 * i + 1]);
            sin_3[i] = 14'(sin_2[2 * i]) + 14'(sin_2[2 * i + 1]);
            count_3[i] = 4'(count_2[2 * i]) + 4'(count_2[2 * i + 1]);
        end
        for (int i = 0; i < 16; i++) begin
            cos_4[i] = 15'(cos_3[2 * i]) + 15'(cos_3[2 * i + 1]);
            sin_4[i] = 15'(sin_3[2 * i]) + 15'(sin_3[2 * i + 1]);
            count_4[i] = 5'(count_3[2 * i]) + 5'(count_3[2 * i + 1]);
        end
        for (int i = 0; i < 8; i++) begin
            cos_5[i] = 16'(cos_4[2 * i]) + 16'(cos_4[2 * i + 1]);
            sin_5[i] = 16'(sin_4[2 * i]) + 16'(sin_4[2 * i + 1]);
            count_5[i] = 6'(count_4[2 * i]) + 6'(count_4[2 * i + 1]);
        end
        for (int i = 0; i < 4; i++) begin
            cos_6[i] = 17'(cos_5[2 * i]) + 17'(cos_5[2 * i + 1]);
            sin_6[i] = 17'(sin_5[2 * i]) + 17'(sin_5[2 * i + 1]);
            count_6[i] = 7'(count_5[2 * i]) + 7'(count_5[2 * i + 1]);
        end
        for (int i = 0; i < 2; i++) begin
            cos_7[i] = 18'(cos_6[2 * i]) + 18'(cos_6[2 * i + 1]);
            sin_7[i] = 18'(sin_6[2 * i]) + 18'(sin_6[2 * i + 1]);
            count_7[i] = 8'(count_6[2 * i]) + 8'(count_6[2 * i + 1]);
        end
        sum_cos = 19'(cos_7[0]) + 19'(cos_7[1]);
        sum_sin = 19'(sin_7[0]) + 19'(sin_7[1]);
        crossings = 9'(count_7[0]) + 9'(count_7[1]);
    end

    logic               valid_1, freeze_1, primed_1;
    logic [776:0]       samples_1;
    logic signed [18:0] sum_cos_1, sum_sin_1;
    logic [8:0]         crossings_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= {3{3'd4}};
            primed <= 1'b0;
            valid_1 <= 1'b0;
            freeze_1 <= 1'b0;
            primed_1 <= 1'b0;
            samples_1 <= '0;
            sum_cos_1 <= '0;
            sum_sin_1 <= '0;
            crossings_1 <= '0;
        end else begin
            valid_1 <= word_valid;
            if (word_valid) begin
                history <= word_codes[767 -: 9];
                primed <= 1'b1;
                freeze_1 <= word_freeze;
                primed_1 <= primed;
                samples_1 <= samples;
                sum_cos_1 <= sum_cos;
                sum_sin_1 <= sum_sin;
                crossings_1 <= crossings;
            end
        end
    end

    // STAGE 2 MEAN, SLOPE AND QUARTERS
    logic [9:0]         previous_mean;
    logic [6:0]         previous_phi;
    logic [9:0]         mean;
    logic signed [9:0]  slope;
    logic [6:0]         phi [0:3];
    logic [1:0]         first [0:3];

    always_comb begin : quarter_phase
        logic [15:0] angle;
        logic [16:0] rounded;
        logic signed [13:0] fine;
        logic signed [12:0] tilt;
        logic signed [7:0] step;
        logic [6:0] last;
        angle = cordic(24'(sum_sin_1), 24'(sum_cos_1));
        rounded = {1'b0, angle} + 17'd32;
        if (crossings_1 >= min_crossings && (sum_cos_1 != 0 || sum_sin_1 != 0)) begin
            mean = rounded[15:6];
            slope = primed_1 ? $signed(mean - previous_mean) : 10'sd0;
        end else begin
            mean = previous_mean;
            slope = 10'sd0;
        end

        last = primed_1 ? previous_phi : 7'd0;
        for (int q = 0; q < 4; q++) begin
            tilt = 13'(slope) * 13'(2 * q - 3);
            fine = 14'($signed({1'b0, mean})) + 14'(phase_offset) + 14'((tilt + 13'sd4) >>> 3);
            phi[q] = 7'((fine + 14'sd4) >>> 3);
            if (q == 0 && !primed_1)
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
            previous_mean <= '0;
            previous_phi <= '0;
            out_valid <= 1'b0;
            out_freeze <= 1'b0;
            out_codes <= '0;
            out_phi <= '0;
            out_first <= '0;
            out_mean <= '0;
            out_slope <= '0;
            out_crossings <= '0;
            slow_x <= '0;
            slow_y <= '0;
            slow_crossings <= '0;
        end else begin
            out_valid <= valid_1;
            if (valid_1) begin
                previous_mean <= mean;
                previous_phi <= phi[3];
                out_freeze <= freeze_1;
                out_codes <= samples_1;
                out_phi <= {phi[3], phi[2], phi[1], phi[0]};
                out_first <= {first[3], first[2], first[1], first[0]};
                out_mean <= mean;
                out_slope <= slope;
                out_crossings <= crossings_1;
                slow_x <= slow_x + ((24'(sum_cos_1) * 24'sd16 - slow_x) >>> 4);
                slow_y <= slow_y + ((24'(sum_sin_1) * 24'sd16 - slow_y) >>> 4);
                slow_crossings <= 14'($signed({1'b0, slow_crossings}) +
                                      (($signed({1'b0, crossings_1, 4'd0}) - $signed({1'b0, slow_crossings})) >>> 4));
            end
        end
    end

    // SLOW PHASE
    // One CORDIC step a clock on a snapshot of the slow averages, so the register lags by 16 words at most.
    logic signed [41:0] slow_cx, slow_cy;
    logic [15:0]        slow_angle;
    logic [4:0]         slow_step;
    logic [15:0]        slow_table;

    always_comb begin
        case (slow_step[3:0])
            4'd0: slow_table = 16'd8192;  4'd1: slow_table = 16'd4836; 4'd2: slow_table = 16'd2555;
            4'd3: slow_table = 16'd1297;  4'd4: slow_table = 16'd651;  4'd5: slow_table = 16'd326;
            4'd6: slow_table = 16'd163;   4'd7: slow_table = 16'd81;   4'd8: slow_table = 16'd41;
            4'd9: slow_table = 16'd20;    4'd10: slow_table = 16'd10;  4'd11: slow_table = 16'd5;
            4'd12: slow_table = 16'd3;    default: slow_table = 16'd1;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slow_cx <= '0;
            slow_cy <= '0;
            slow_angle <= '0;
            slow_step <= 5'd15;
            slow_phase <= '0;
        end else if (slow_step == 5'd15) begin
            if (slow_x < 0) begin
                slow_cx <= 42'(-slow_x) <<< 12;
                slow_cy <= 42'(-slow_y) <<< 12;
                slow_angle <= 16'd32768;
            end else begin
                slow_cx <= 42'(slow_x) <<< 12;
                slow_cy <= 42'(slow_y) <<< 12;
                slow_angle <= 16'd0;
            end
            slow_step <= 5'd0;
        end else if (slow_step == 5'd14) begin
            slow_phase <= (slow_x != 0 || slow_y != 0) ? 10'((17'(slow_angle) + 17'd32) >> 6) : 10'd0;
            slow_step <= 5'd15;
        end else begin
            if (slow_cy >= 0) begin
                slow_cx <= slow_cx + (slow_cy >>> slow_step);
                slow_cy <= slow_cy - (slow_cx >>> slow_step);
                slow_angle <= slow_angle + slow_table;
            end else begin
                slow_cx <= slow_cx - (slow_cy >>> slow_step);
                slow_cy <= slow_cy + (slow_cx >>> slow_step);
                slow_angle <= slow_angle - slow_table;
            end
            slow_step <= slow_step + 5'd1;
        end
    end

endmodule
