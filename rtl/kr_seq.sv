// Bring-up sequencer of the back end, stepped once a word.
module kr_seq (
    input  logic         clk,
    input  logic         rst_n,

    input  logic         enable,
    input  logic         restart,

    input  logic         in_valid,
    input  logic [8:0]   crossings,
    input  logic [16:0]  s_ave,
    input  logic [5:0]   eye_count,
    input  logic [47:0]  bin_updates,
    input  logic [143:0] alpha,

    input  logic [15:0]  acquire_timeout,   // words
    input  logic [15:0]  adapt_timeout,     // words
    input  logic [8:0]   crossing_floor,
    input  logic [8:0]   crossing_ceiling,
    input  logic [15:0]  window,            // words
    input  logic [15:0]  min_updates,       // a bin, in a window
    input  logic [17:0]  step_limit,        // Q.14
    input  logic [15:0]  eye_limit,         // inside decisions, in a window

    output logic [2:0]   state,
    output logic [7:0]   trained            // bins with min_updates in the last window
);

    localparam logic [2:0] RESET = 3'd0, ACQUIRE = 3'd1, ADAPT = 3'd2, LOCKED = 3'd3,
                           NO_SIGNAL = 3'd4, ADAPT_FAIL = 3'd5;
    localparam logic [16:0] SIGNAL_FLOOR = 17'd32768;  // S_AVE of 2 units, 50 mV
    localparam logic [3:0] RUN = 4'd8;                  // words in a row to find or lose the signal

    // SIGNAL DETECTION
    logic       good;
    logic [3:0] good_run, bad_run;

    assign good = s_ave >= SIGNAL_FLOOR && crossings >= crossing_floor && crossings <= crossing_ceiling;

    // WINDOW CHECKS
    logic [15:0] timer, window_count;
    logic [15:0] updates [0:7];
    logic [15:0] eye_total;
    logic [143:0] snapshot;
    logic [7:0]  bins_trained;
    logic        bins_ok, steps_ok;

    always_comb begin : window_checks
        logic signed [18:0] step;
        logic [15:0] total;
        bins_ok = 1'b1;
        steps_ok = 1'b1;
        for (int b = 0; b < 8; b++) begin
            total = updates[b] + 16'(bin_updates[6 * b +: 6]);
            if (total < updates[b])
                total = '1;
            bins_trained[b] = total >= min_updates;
            if (total != 0 && !bins_trained[b])
                bins_ok = 1'b0;
            step = $signed({alpha[18 * b + 17], alpha[18 * b +: 18]}) -
                   $signed({snapshot[18 * b + 17], snapshot[18 * b +: 18]});
            if (step > $signed({1'b0, step_limit}) || -step > $signed({1'b0, step_limit}))
                steps_ok = 1'b0;
        end
    end

    logic window_end;
    assign window_end = window_count + 16'd1 >= window;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            good_run <= '0;
            bad_run <= '0;
            timer <= '0;
            window_count <= '0;
            eye_total <= '0;
            snapshot <= '0;
            trained <= '0;
            for (int b = 0; b < 8; b++)
                updates[b] <= '0;
        end else if (!enable || restart) begin
            state <= RESET;
            good_run <= '0;
            bad_run <= '0;
            timer <= '0;
        end else if (in_valid) begin
            good_run <= good ? (good_run == RUN ? RUN : good_run + 4'd1) : 4'd0;
            bad_run <= good ? 4'd0 : (bad_run == RUN ? RUN : bad_run + 4'd1);
            timer <= timer == 16'hFFFF ? timer : timer + 16'd1;

            // per-window sums restart on every state change and window end
            window_count <= window_count + 16'd1;
            eye_total <= (eye_total + 16'(eye_count) < eye_total) ? '1 : eye_total + 16'(eye_count);
            for (int b = 0; b < 8; b++)
                updates[b] <= (updates[b] + 16'(bin_updates[6 * b +: 6]) < updates[b]) ? '1
                              : updates[b] + 16'(bin_updates[6 * b +: 6]);

            case (state)
                RESET: begin
                    state <= ACQUIRE;
                    timer <= '0;
                end
                ACQUIRE, NO_SIGNAL: begin
                    if (good && good_run + 4'd1 >= RUN) begin
                        state <= ADAPT;
                        timer <= '0;
                        window_count <= '0;
                        eye_total <= '0;
                        snapshot <= alpha;
                        for (int b = 0; b < 8; b++)
                            updates[b] <= '0;
                    end else if (state == ACQUIRE && timer + 16'd1 >= acquire_timeout) begin
                        state <= NO_SIGNAL;
                    end
                end
                ADAPT, LOCKED: begin
                    if (!good && bad_run + 4'd1 >= RUN) begin
                        state <= ACQUIRE;
                        timer <= '0;
                    end else if (state == ADAPT && window_end) begin
                        trained <= bins_trained;
                        if (bins_ok && steps_ok && eye_total + 16'(eye_count) <= eye_limit)
                            state <= LOCKED;
                        else if (timer + 16'd1 >= adapt_timeout)
                            state <= ADAPT_FAIL;
                        window_count <= '0;
                        eye_total <= '0;
                        snapshot <= alpha;
                        for (int b = 0; b < 8; b++)
                            updates[b] <= '0;
                    end else if (state == ADAPT && timer + 16'd1 >= adapt_timeout) begin
                        state <= ADAPT_FAIL;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
