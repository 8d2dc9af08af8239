// Back end of the receiver, from the 250 MHz demultiplexer outputs to decisions, PRBS check and registers.
module kr_top (
    input  logic         clk_250,
    input  logic         clk_125,
    input  logic         rst_n,

    input  logic [383:0] din,               // 128 codes, sample m in bits 3m+2..3m

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    output logic         decision_valid,
    output logic [128:0] decision,
    output logic [7:0]   decision_count,
    output logic [2:0]   state,
    output logic         prbs_lock
);

    // RESET SYNCHRONISERS
    logic [1:0] reset_250, reset_125;
    logic       rst_250_n, rst_125_n;

    always_ff @(negedge clk_250 or negedge rst_n)
        if (!rst_n)
            reset_250 <= '0;
        else
            reset_250 <= {reset_250[0], 1'b1};

    always_ff @(posedge clk_125 or negedge rst_n)
        if (!rst_n)
            reset_125 <= '0;
        else
            reset_125 <= {reset_125[0], 1'b1};

    assign rst_250_n = reset_250[1];
    assign rst_125_n = reset_125[1];

    // CAPTURE AND LAST 2:1
    // The demultiplexer outputs change just after the rising edge of clk_250, so they are taken on its falling
    // edge, half a period from either change.
    logic [383:0] beat, beat_early;

    always_ff @(negedge clk_250 or negedge rst_250_n)
        if (!rst_250_n) begin
            beat <= {128{3'd4}};
            beat_early <= {128{3'd4}};
        end else begin
            beat <= din;
            beat_early <= beat;
        end

    // REGISTERS
    logic         enable, freeze, prbs_polarity, override_load, restart, counter_clear;
    logic [3:0]   mu_shift, save_shift;
    logic [9:0]   phase_offset;
    logic [8:0]   min_crossings;
    logic [143:0] override_alpha;
    logic [16:0]  override_s_ave;
    logic [15:0]  acquire_timeout, adapt_timeout, window, min_updates, eye_limit;
    logic [8:0]   crossing_floor, crossing_ceiling;
    logic [17:0]  step_limit;
    logic [7:0]   trained /* verilator public_flat_rd */;
    logic [31:0]  prbs_errors;
    logic [47:0]  prbs_bits;

    logic               word_valid, word_freeze;
    logic [767:0]       word_codes;

    always_ff @(posedge clk_125 or negedge rst_125_n)
        if (!rst_125_n) begin
            word_valid <= 1'b0;
            word_freeze <= 1'b0;
            word_codes <= {256{3'd4}};
        end else begin
            word_valid <= enable;
            word_freeze <= freeze;
            word_codes <= {beat, beat_early};
        end

    // PHASE
    logic               phase_valid /* verilator public_flat_rd */;
    logic               phase_freeze;
    logic [776:0]       phase_codes;
    logic [27:0]        phase_phi /* verilator public_flat_rd */;
    logic [7:0]         phase_first;
    logic [9:0]         mean /* verilator public_flat_rd */;
    logic signed [9:0]  slope /* verilator public_flat_rd */;
    logic [8:0]         crossings /* verilator public_flat_rd */;
    logic [13:0]        slow_crossings;
    logic [9:0]         slow_phase;

    kr_phase phase (
        .clk(clk_125), .rst_n(rst_125_n),
        .word_valid, .word_freeze, .word_codes,
        .phase_offset($signed(phase_offset)), .min_crossings,
        .out_valid(phase_valid), .out_freeze(phase_freeze), .out_codes(phase_codes),
        .out_phi(phase_phi), .out_first(phase_first), .out_mean(mean), .out_slope(slope),
        .out_crossings(crossings), .slow_crossings, .slow_phase);

    // DECISIONS
    // A word reads alpha as it enters the table stage, two word registers ahead of kr_adapt.
    localparam int DECISION_STAGES = 2;
    localparam int LATENCY = DECISION_STAGES + 5;
    localparam int ADAPT_POSITION = 16;

    logic [143:0] alpha /* verilator public_flat_rd */;
    logic [16:0]  s_ave /* verilator public_flat_rd */;
    logic         dfe_valid, dfe_freeze;
    logic [131:0] dfe_slots;
    logic [7:0]   dfe_count;
    logic [8:0]   dfe_crossings;
    logic         next_valid;
    logic [143:0] next_alpha;
    logic [776:0] table_codes;
    logic [27:0]  table_phi;
    logic [7:0]   table_first, table_offset;

    kr_dfe dfe (
        .clk(clk_125), .rst_n(rst_125_n),
        .in_valid(phase_valid), .in_freeze(phase_freeze), .in_codes(phase_codes), .in_phi(phase_phi),
        .in_first(phase_first), .in_crossings(crossings), .alpha,
        .out_valid(dfe_valid), .out_freeze(dfe_freeze), .out_slots(dfe_slots), .out_count(dfe_count),
        .out_crossings(dfe_crossings), .next_valid, .next_alpha,
        .table_codes, .table_phi, .table_first, .table_offset, .decision_valid, .decision, .decision_count);

    // ADAPTATION
    logic         report_valid /* verilator public_flat_rd */;
    logic [143:0] report_alpha /* verilator public_flat_rd */;
    logic [16:0]  report_s_ave /* verilator public_flat_rd */;
    logic [5:0]   early_updates /* verilator public_flat_rd */;
    logic [5:0]   late_updates /* verilator public_flat_rd */;
    logic [5:0]   report_eye /* verilator public_flat_rd */;
    logic [47:0]  bin_updates /* verilator public_flat_rd */;
    logic [8:0]   report_crossings;

    kr_adapt #(.LATENCY(LATENCY), .DECISION_STAGES(DECISION_STAGES), .ADAPT_POSITION(ADAPT_POSITION)) adapt (
        .clk(clk_125), .rst_n(rst_125_n),
        .enter_valid(phase_valid), .enter_freeze(phase_freeze),
        .table_codes, .table_phi, .table_first, .table_offset, .table_alpha(next_alpha),
        .in_valid(dfe_valid), .in_freeze(dfe_freeze), .in_slots(dfe_slots), .in_count(dfe_count),
        .mu_shift, .save_shift, .override_load, .override_alpha, .override_s_ave,
        .alpha, .s_ave,
        .out_valid(report_valid), .out_s_ave(report_s_ave),
        .early_updates, .late_updates, .bin_updates, .eye_count(report_eye));

    // The coefficients after word k are those that word k + 1 read as it entered the table stage, since
    // kr_adapt's own register may already hold a later update by the time word k is reported.
    always_ff @(posedge clk_125 or negedge rst_125_n)
        if (!rst_125_n) begin
            report_crossings <= '0;
            report_alpha <= '0;
        end else if (dfe_valid) begin
            report_crossings <= dfe_crossings;
            report_alpha <= next_valid ? next_alpha : alpha;
        end

    // SEQUENCER
    kr_seq seq (
        .clk(clk_125), .rst_n(rst_125_n), .enable, .restart,
        .in_valid(report_valid), .crossings(report_crossings), .s_ave(report_s_ave), .eye_count(report_eye),
        .bin_updates, .alpha(report_alpha),
        .acquire_timeout, .adapt_timeout, .crossing_floor, .crossing_ceiling, .window, .min_updates,
        .step_limit, .eye_limit, .state, .trained);

    // PRBS CHECK
    kr_prbs prbs (
        .clk(clk_125), .rst_n(rst_125_n),
        .in_valid(decision_valid), .decision, .count(decision_count), .polarity(prbs_polarity),
        .clear(counter_clear), .lock(prbs_lock), .errors(prbs_errors), .bits(prbs_bits));

    // REGISTER BLOCK
    kr_regs regs (
        .pclk(clk_125), .presetn(rst_125_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .freeze, .prbs_polarity, .override_load, .restart, .counter_clear,
        .mu_shift, .save_shift, .phase_offset, .min_crossings, .override_alpha, .override_s_ave,
        .acquire_timeout, .adapt_timeout, .crossing_floor, .crossing_ceiling, .window, .min_updates,
        .step_limit, .eye_limit,
        .state, .trained, .prbs_lock, .phi(phase_phi[6:0]), .slow_phase, .slow_crossings,
        .s_ave, .alpha, .prbs_errors, .prbs_bits);

endmodule
