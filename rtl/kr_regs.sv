// APB3 register block of the back end.
module kr_regs (
    input  logic         pclk,
    input  logic         presetn,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    // CONTROL
    output logic         enable,
    output logic         freeze,
    output logic         prbs_polarity,
    output logic         override_load,
    output logic         restart,
    output logic         counter_clear,
    output logic [3:0]   mu_shift,
    output logic [3:0]   save_shift,
    output logic [9:0]   phase_offset,
    output logic [8:0]   min_crossings,
    output logic [143:0] override_alpha,
    output logic [16:0]  override_s_ave,
    output logic [15:0]  acquire_timeout,
    output logic [15:0]  adapt_timeout,
    output logic [8:0]   crossing_floor,
    output logic [8:0]   crossing_ceiling,
    output logic [15:0]  window,
    output logic [15:0]  min_updates,
    output logic [17:0]  step_limit,
    output logic [15:0]  eye_limit,

    // STATUS
    input  logic [2:0]   state,
    input  logic [7:0]   trained,
    input  logic         prbs_lock,
    input  logic [6:0]   phi,
    input  logic [9:0]   slow_phase,
    input  logic [13:0]  slow_crossings,
    input  logic [16:0]  s_ave,
    input  logic [143:0] alpha,
    input  logic [31:0]  prbs_errors,
    input  logic [47:0]  prbs_bits
);

    localparam logic [7:0] CONTROL = 8'h00, COMMAND = 8'h04, STATUS = 8'h08, PHASE = 8'h0C,
                           S_AVE = 8'h10, SHIFTS = 8'h14, PHASE_OFFSET = 8'h18, MIN_CROSSINGS = 8'h1C,
                           ALPHA = 8'h20, PRBS_ERRORS = 8'h40, PRBS_BITS_LOW = 8'h44,
                           PRBS_BITS_HIGH = 8'h48, ACQUIRE_TIMEOUT = 8'h4C, ADAPT_TIMEOUT = 8'h50,
                           CROSSING_LIMITS = 8'h54, ADAPT_WINDOW = 8'h58, STEP_LIMIT = 8'h5C,
                           EYE_LIMIT = 8'h60, SLOW_CROSSINGS = 8'h64;

    logic write, known;

    assign pready = 1'b1;
    assign write = psel && penable && pwrite;

    always_comb begin
        known = 1'b1;
        prdata = '0;
        case (paddr)
            CONTROL:         prdata = {29'd0, prbs_polarity, freeze, enable};
            COMMAND:         prdata = '0;
            STATUS:          prdata = {16'd0, trained, 4'd0, prbs_lock, state};
            PHASE:           prdata = {6'd0, slow_phase, 9'd0, phi};
            S_AVE:           prdata = {15'd0, s_ave};
            SHIFTS:          prdata = {20'd0, save_shift, 4'd0, mu_shift};
            PHASE_OFFSET:    prdata = {{22{phase_offset[9]}}, phase_offset};
            MIN_CROSSINGS:   prdata = {23'd0, min_crossings};
            PRBS_ERRORS:     prdata = prbs_errors;
            PRBS_BITS_LOW:   prdata = prbs_bits[31:0];
            PRBS_BITS_HIGH:  prdata = {16'd0, prbs_bits[47:32]};
            ACQUIRE_TIMEOUT: prdata = {16'd0, acquire_timeout};
            ADAPT_TIMEOUT:   prdata = {16'd0, adapt_timeout};
            CROSSING_LIMITS: prdata = {7'd0, crossing_ceiling, 7'd0, crossing_floor};
            ADAPT_WINDOW:    prdata = {min_updates, window};
            STEP_LIMIT:      prdata = {14'd0, step_limit};
            EYE_LIMIT:       prdata = {16'd0, eye_limit};
            SLOW_CROSSINGS:  prdata = {18'd0, slow_crossings};
            default: begin
                if (paddr >= ALPHA && paddr < ALPHA + 8'h20 && paddr[1:0] == 2'd0)
                    prdata = {{14{alpha[18 * paddr[4:2] + 17]}}, alpha[18 * paddr[4:2] +: 18]};
                else
                    known = 1'b0;
            end
        endcase
    end

    assign pslverr = psel && penable && !known;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            enable <= 1'b0;
            freeze <= 1'b0;
            prbs_polarity <= 1'b0;
            override_load <= 1'b0;
            restart <= 1'b0;
            counter_clear <= 1'b0;
            mu_shift <= 4'd8;
            save_shift <= 4'd10;
            phase_offset <= '0;
            min_crossings <= 9'd8;
            override_alpha <= '0;
            override_s_ave <= 17'(4 << 14);
            acquire_timeout <= 16'd2048;
            adapt_timeout <= 16'd4096;
            crossing_floor <= 9'd24;
            crossing_ceiling <= 9'd100;
            window <= 16'd256;
            min_updates <= 16'd8;
            step_limit <= 18'd6144;
            eye_limit <= 16'd8;
        end else begin
            override_load <= 1'b0;
            restart <= 1'b0;
            counter_clear <= 1'b0;
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        enable <= pwdata[0];
                        freeze <= pwdata[1];
                        prbs_polarity <= pwdata[2];
                    end
                    COMMAND: begin
                        override_load <= pwdata[0];
                        restart <= pwdata[1];
                        counter_clear <= pwdata[2];
                    end
                    S_AVE:           override_s_ave <= pwdata[16:0];
                    SHIFTS: begin
                        // out-of-range shifts are ignored, as the model rejects them
                        if (pwdata[3:0] != 4'd0)
                            mu_shift <= pwdata[3:0];
                        if (pwdata[11:8] >= 4'd8)
                            save_shift <= pwdata[11:8];
                    end
                    PHASE_OFFSET:    phase_offset <= pwdata[9:0];
                    MIN_CROSSINGS:   if (pwdata[8:0] != 9'd0) min_crossings <= pwdata[8:0];
                    ACQUIRE_TIMEOUT: acquire_timeout <= pwdata[15:0];
                    ADAPT_TIMEOUT:   adapt_timeout <= pwdata[15:0];
                    CROSSING_LIMITS: begin
                        crossing_floor <= pwdata[8:0];
                        crossing_ceiling <= pwdata[24:16];
                    end
                    ADAPT_WINDOW: begin
                        window <= pwdata[15:0];
                        min_updates <= pwdata[31:16];
                    end
                    STEP_LIMIT:      step_limit <= pwdata[17:0];
                    EYE_LIMIT:       eye_limit <= pwdata[15:0];
                    default: begin
                        if (paddr >= ALPHA && paddr < ALPHA + 8'h20 && paddr[1:0] == 2'd0)
                            override_alpha[18 * paddr[4:2] +: 18] <= pwdata[17:0];
                    end
                endcase
            end
        end
    end

endmodule
