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
    input  logic [15:0]  eye_limit,         // eye measure bits, in a window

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
    // One bin a word is checked, in turn, and its verdict held until its next turn. The check is formed over two
    // words (the bin's count and coefficient step first, then the comparisons), so a verdict is at most eight
    // words old, which the windows of hundreds of words allow. The update counters saturate at 255 and the
    // snapshot keeps alpha to 1/256 of a unit, so min_updates above 255 is never reached and the low six
    // bits of step_limit are not used.
    localparam int COUNT_BITS = 8;
    logic [15:0]           timer, window_count;
    logic [COUNT_BITS-1:0] updates [0:7];
    logic [15:0]           eye_total;
    logic [11:0]           snapshot [0:7];
    logic [2:0]            check_bin, checked_bin;
    logic [COUNT_BITS-1:0] checked_total;
    logic signed [12:0]    checked_step;
    logic                  checked_valid;
    logic [7:0]            trained_bins, short_bins, moved_bins;   // held verdicts
    logic [7:0]            trained_next, short_next, moved_next;   // with the last checked bin

    always_comb begin : window_checks
        trained_next = trained_bins;
        short_next = short_bins;
        moved_next = moved_bins;
        if (checked_valid) begin
            trained_next[checked_bin] = 16'(checked_total) >= min_updates;
            short_next[checked_bin] = checked_total != '0 && 16'(checked_total) < min_updates;
            moved_next[checked_bin] = 14'(checked_step) > $signed({2'b0, step_limit[17:6]}) ||
                                      -14'(checked_step) > $signed({2'b0, step_limit[17:6]});
        end
    end

    function automatic logic [COUNT_BITS-1:0] saturating(input logic [COUNT_BITS-1:0] count, input logic [5:0] step);
        logic [COUNT_BITS:0] total;
        total = (COUNT_BITS + 1)'(count) + (COUNT_BITS + 1)'(step);
        saturating = total[COUNT_BITS] ? '1 : total[COUNT_BITS-1:0];
    endfunction

    logic                  window_end;
    logic [COUNT_BITS-1:0] updates_next [0:7];

    assign window_end = window_count + 16'd1 >= window;

    always_comb
        for (int b = 0; b < 8; b++)
            updates_next[b] = saturating(updates[b], bin_updates[6 * b +: 6]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            good_run <= '0;
            bad_run <= '0;
            timer <= '0;
            window_count <= '0;
            eye_total <= '0;
            for (int b = 0; b < 8; b++)
                snapshot[b] <= '0;
            trained <= '0;
            check_bin <= '0;
            checked_bin <= '0;
            checked_total <= '0;
            checked_step <= '0;
            checked_valid <= 1'b0;
            trained_bins <= '0;
            short_bins <= '0;
            moved_bins <= '0;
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
            check_bin <= check_bin + 3'd1;
            checked_bin <= check_bin;
            checked_total <= updates_next[check_bin];
            checked_step <= 13'($signed(alpha[18 * check_bin + 6 +: 12])) - 13'($signed(snapshot[check_bin]));
            checked_valid <= 1'b1;
            trained_bins <= trained_next;
            short_bins <= short_next;
            moved_bins <= moved_next;

            // per-window sums restart on every state change and window end
            window_count <= window_count + 16'd1;
            // no saturation is needed, since a word counts at most one eye bit and a window ends by 65,535 words
            eye_total <= eye_total + 16'(eye_count);
            for (int b = 0; b < 8; b++)
                updates[b] <= updates_next[b];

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
                        for (int b = 0; b < 8; b++)
                            snapshot[b] <= alpha[18 * b + 6 +: 12];
                        checked_valid <= 1'b0;
                        trained_bins <= '0;
                        short_bins <= '0;
                        moved_bins <= '0;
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
                        trained <= trained_next;
                        if (short_next == '0 && moved_next == '0 && eye_total + 16'(eye_count) <= eye_limit)
                            state <= LOCKED;
                        else if (timer + 16'd1 >= adapt_timeout)
                            state <= ADAPT_FAIL;
                        window_count <= '0;
                        eye_total <= '0;
                        for (int b = 0; b < 8; b++)
                            snapshot[b] <= alpha[18 * b + 6 +: 12];
                        checked_valid <= 1'b0;
                        trained_bins <= '0;
                        short_bins <= '0;
                        moved_bins <= '0;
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
