// Training sequencer that runs CAL, COARSE, FINE, CHECK and TRACK, or stops in FAIL with a reason.
// CAL first trims each detector's DC code on the data slicer and then its error
// slicer zero. Each trim steps by half a code until its counters have reversed four
// times, then by a sixteenth until they have reversed eight more times. COARSE and
// FINE run for a set number of words, CHECK waits for the PRBS checker to lock and
// then needs 1024 clean words. Force pauses the sequencer with the codes and keeps the
// summer in mission mode, and a release in CAL moves on to FINE with the loaded codes.
`timescale 1ns / 1ps

module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        force_codes,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] coarse_words,
    input  logic [15:0] fine_words,
    input  logic [15:0] check_timeout,
    input  logic [1:0]  dc_reversed,
    input  logic [1:0]  zero_reversed,
    input  logic [9:0]  railed,
    input  logic        check_locked,
    input  logic        check_error,
    output logic [2:0]  state,
    output logic        cal,
    output logic        cal_zero,
    output logic        cal_fine,
    output logic        adapt,
    output logic        coarse,
    output logic        check_enable,
    output logic        trained,
    output logic        failed,
    output logic [3:0]  reason,
    output logic        fail_detector,
    output logic        track_range
);

    localparam logic [2:0] CAL = 3'd0, COARSE = 3'd1, FINE = 3'd2, CHECK = 3'd3, TRACK = 3'd4, FAIL = 3'd5;

    localparam logic [3:0] NONE = 4'd0, CAL_TIMEOUT = 4'd1, RANGE_H2 = 4'd2, CHECK_TIMEOUT = 4'd7,
                           CHECK_ERRORS = 4'd8;

    localparam int COARSE_REVERSALS = 4;
    localparam int REVERSALS = 8;
    localparam logic [10:0] CLEAN_WORDS = 11'd1024;

    logic [15:0] words;
    logic [3:0]  reversals_a, reversals_b;
    logic [10:0] clean_words;
    logic        any_railed;
    logic [3:0]  railed_reason;
    logic        railed_detector;
    logic        bracketed, calibrated;
    logic        forced;

    // first railed counter, h2 of A first
    always_comb begin
        any_railed      = |railed;
        railed_reason   = NONE;
        railed_detector = 1'b0;
        for (int index = 9; index >= 0; index--) begin
            if (railed[index]) begin
                railed_reason   = RANGE_H2 + 4'(index % 5);
                railed_detector = index >= 5;
            end
        end
    end

    assign bracketed  = reversals_a >= 4'(COARSE_REVERSALS) && reversals_b >= 4'(COARSE_REVERSALS);
    assign calibrated = reversals_a >= 4'(REVERSALS) && reversals_b >= 4'(REVERSALS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= CAL;
            cal_zero      <= 1'b0;
            cal_fine      <= 1'b0;
            words         <= '0;
            reversals_a   <= '0;
            reversals_b   <= '0;
            clean_words   <= '0;
            trained       <= 1'b0;
            failed        <= 1'b0;
            reason        <= NONE;
            fail_detector <= 1'b0;
            track_range   <= 1'b0;
            forced        <= 1'b0;
        end else if (force_codes) begin
            forced <= 1'b1;
        end else if (forced && state == CAL) begin
            // Codes loaded under force would be trimmed over in CAL, so adaptation resumes
            // on them in FINE.
            forced      <= 1'b0;
            state       <= FINE;
            words       <= '0;
            cal_zero    <= 1'b0;
            cal_fine    <= 1'b0;
            reversals_a <= '0;
            reversals_b <= '0;
        end else begin
            forced <= 1'b0;
            if (words != 16'hffff)
                words <= words + 16'd1;

            case (state)
                CAL: begin
                    if (words >= cal_timeout) begin
                        state  <= FAIL;
                        failed <= 1'b1;
                        reason <= CAL_TIMEOUT;
                    end else if (cal_fine ? calibrated : bracketed) begin
                        reversals_a <= '0;
                        reversals_b <= '0;
                        if (cal_fine && cal_zero) begin
                            state <= COARSE;
                            words <= '0;
                        end
                        if (cal_fine)
                            cal_zero <= !cal_zero;
                        cal_fine <= !cal_fine;
                    end else begin
                        if ((cal_zero ? zero_reversed[0] : dc_reversed[0]) && reversals_a < 4'(REVERSALS))
                            reversals_a <= reversals_a + 4'd1;
                        if ((cal_zero ? zero_reversed[1] : dc_reversed[1]) && reversals_b < 4'(REVERSALS))
                            reversals_b <= reversals_b + 4'd1;
                    end
                end

                COARSE, FINE, CHECK: begin
                    if (any_railed) begin
                        state         <= FAIL;
                        failed        <= 1'b1;
                        reason        <= railed_reason;
                        fail_detector <= railed_detector;
                    end else if (state == COARSE && words >= coarse_words) begin
                        state <= FINE;
                        words <= '0;
                    end else if (state == FINE && words >= fine_words) begin
                        state <= CHECK;
                        words <= '0;
                    end else if (state == CHECK) begin
                        if (check_locked && check_error) begin
                            state  <= FAIL;
                            failed <= 1'b1;
                            reason <= CHECK_ERRORS;
                        end else if (check_locked && clean_words == CLEAN_WORDS - 11'd1) begin
                            state   <= TRACK;
                            trained <= 1'b1;
                        end else if (words >= check_timeout) begin
                            state  <= FAIL;
                            failed <= 1'b1;
                            reason <= CHECK_TIMEOUT;
                        end
                        if (check_locked)
                            clean_words <= clean_words + 11'd1;
                    end
                end

                // codes keep running, so a rail is reported and nothing stops
                TRACK: begin
                    if (any_railed && !track_range) begin
                        track_range   <= 1'b1;
                        reason        <= railed_reason;
                        fail_detector <= railed_detector;
                    end
                end

                default: ;
            endcase
        end
    end

    // The summer stays in mission mode from the edge that sets force until the edge after
    // the release, so a receiver can run on stored codes and cal never pulses on release.
    assign cal          = state == CAL && !force_codes && !forced;
    assign adapt        = !force_codes && (state == COARSE || state == FINE || state == CHECK || state == TRACK);
    assign coarse       = state == COARSE || (state == CAL && !cal_fine);
    assign check_enable = state == CHECK || state == TRACK || force_codes;

endmodule
