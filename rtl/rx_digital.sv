// Receiver logic on clk250. It adapts both detectors' codes, trains and deserialises.
// Data and error bits are captured on the falling edge of clk250 and retimed on the
// rising edge, where every counter moves once a word. Detector A owns the even bits and
// B the odd bits, and each tap correlates a detector's errors with the decisions
// n bits earlier, reaching into the previous word where needed.
`timescale 1ns / 1ps

module rx_digital (
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    output logic [29:0] code_a,
    output logic [29:0] code_b,
    output logic        cal,
    output logic [15:0] word,
    output logic        word_clk,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        trained,
    output logic        failed
);

    localparam int H2 = 0, H3 = 1, H4 = 2, DC = 3, LEVEL = 4, ZERO = 5;

    // reset synchroniser
    logic reset_meta, reset_n;
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // capture on the falling edge, half a period clear of the demux output change
    // The words are retimed on the next rising edge before any logic sees them, since half a
    // period is too little for the counters' update logic at the slow corner. This costs
    // one word of latency in every loop.
    logic [7:0] data_capture, error_capture, data_word, error_word, previous_word;
    always_ff @(negedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            data_capture  <= '0;
            error_capture <= '0;
        end else begin
            data_capture  <= dout;
            error_capture <= eout;
        end
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n)
            {data_word, error_word} <= '0;
        else
            {data_word, error_word} <= {data_capture, error_capture};
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n)
            previous_word <= '0;
        else
            previous_word <= data_word;
    end

    // registers and sequencer
    logic        force_codes;
    logic [15:0] cal_timeout, coarse_words, fine_words, check_timeout;
    logic [15:0] status, check_errors;
    logic [9:0]  counters [12];
    logic [11:0] counter_load;
    logic [9:0]  load_value;
    logic [2:0]  state;
    logic        cal_zero, cal_fine, adapt, coarse, check_enable, check_locked, check_error;
    logic [3:0]  reason;
    logic        fail_detector, track_range;
    logic [1:0]  dc_reversed, zero_reversed;
    logic [9:0]  railed;

    rx_regs registers (
        .clk(clk250), .rst_n(reset_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .force_codes,
        .cal_timeout, .coarse_words, .fine_words, .check_timeout, .status, .check_errors, .counters,
        .counter_load, .load_value
    );

    train_seq sequencer (
        .clk(clk250), .rst_n(reset_n), .force_codes, .cal_timeout, .coarse_words, .fine_words,
        .check_timeout, .dc_reversed, .zero_reversed, .railed, .check_locked, .check_error, .state, .cal,
        .cal_zero, .cal_fine, .adapt, .coarse, .check_enable, .trained, .failed, .reason, .fail_detector, .track_range
    );

    prbs7_check pattern_check (
        .clk(clk250), .rst_n(reset_n), .enable(check_enable), .data(data_word), .locked(check_locked),
        .error(check_error), .errors(check_errors)
    );

    // level sign s, and the words discarded after the threshold moves
    // A new threshold, from a change of s or the end of CAL, reaches every error bit of a
    // word five words later: one in the code flops, one to the lda or ldb load, two in the
    // demux, where the load lands mid-word, and one in the retiming flops. The five words
    // before that are discarded.
    localparam logic [2:0] STALE_WORDS = 3'd5;
    logic       level_sign;
    logic [5:0] sign_words;
    logic [2:0] stale_words;
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            level_sign <= 1'b1;
            sign_words <= '0;
        end else if (!force_codes) begin
            sign_words <= sign_words + 6'd1;
            if (sign_words == 6'd63)
                level_sign <= !level_sign;
        end
    end

    // One copy of s and of the discard flag for each detector, from flops, so that both
    // reach the votes through short trees. They are kept, or synthesis merges them.
    (* keep *) logic [1:0] detector_sign, detector_discard;
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            detector_sign    <= 2'b11;
            detector_discard <= 2'b11;
        end else begin
            if (!force_codes && sign_words == 6'd63)
                detector_sign <= ~detector_sign;
            if (cal || (!force_codes && sign_words == 6'd63))
                detector_discard <= 2'b11;
            else
                detector_discard <= {2{stale_words > 3'd1}};
        end
    end

    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n)
            stale_words <= STALE_WORDS;
        else if (cal || (!force_codes && sign_words == 6'd63))
            stale_words <= STALE_WORDS;
        else if (stale_words != '0)
            stale_words <= stale_words - 3'd1;
    end

    // decisions of this word after the last four of the word before
    logic [11:0] decisions;
    assign decisions = {data_word, previous_word[7:4]};

    logic [29:0] codes [2];

    for (genvar detector = 0; detector < 2; detector++) begin : detectors
        logic       sign;
        logic [3:0] data, errors, adapted;
        logic [3:0] lagged [3];
        logic [9:0] count [6];
        logic [5:0] code [6];
        logic [3:0] dc_error, dc_regressor;
        logic       dc_enable, zero_enable;
        logic [6:0] level_code;
        logic [5:0] level;
        logic [4:0] tap_railed;
        logic [17:0] tap_codes;

        assign sign = detector_sign[detector];
        for (genvar sample = 0; sample < 4; sample++) begin : samples
            localparam int BIT = 2 * sample + detector;
            assign data[sample]    = data_word[BIT];
            assign errors[sample]  = error_word[BIT];
            assign adapted[sample] = data_word[BIT] == sign && !detector_discard[detector];
            for (genvar lag = 2; lag <= 4; lag++) begin : lags
                assign lagged[lag - 2][sample] = decisions[BIT + 4 - lag];
            end
        end

        // h2, h3, h4
        for (genvar tap = H2; tap <= H4; tap++) begin : taps
            lms_tap #(.INITIAL(10'd512)) coefficient (
                .clk(clk250), .rst_n(reset_n), .enable(adapt), .coarse, .error(errors), .regressor(lagged[tap]),
                .valid(adapted), .load(counter_load[6 * detector + tap]), .load_value, .count(count[tap]),
                .code(code[tap]), .reversed(), .railed(tap_railed[tap])
            );
        end

        // In CAL the data slicer reads the DC DAC alone, and the code rises on mostly ones.
        assign dc_enable    = adapt || (cal && !cal_zero);
        assign dc_error     = cal ? data : errors;
        assign dc_regressor = 4'b1111;
        lms_tap #(.INITIAL(10'd512)) dc_trim (
            .clk(clk250), .rst_n(reset_n), .enable(dc_enable), .coarse, .error(dc_error), .regressor(dc_regressor),
            .valid(cal ? 4'b1111 : adapted), .load(counter_load[6 * detector + DC]), .load_value,
            .count(count[DC]), .code(code[DC]), .reversed(dc_reversed[detector]), .railed(tap_railed[DC])
        );

        // data level m
        lms_tap #(.INITIAL(10'd256)) data_level (
            .clk(clk250), .rst_n(reset_n), .enable(adapt), .coarse, .error(errors), .regressor({4{sign}}),
            .valid(adapted), .load(counter_load[6 * detector + LEVEL]), .load_value, .count(count[LEVEL]),
            .code(code[LEVEL]), .reversed(), .railed(tap_railed[LEVEL])
        );

        // error slicer zero z, falling on mostly ones in CAL
        assign zero_enable = cal && cal_zero;
        lms_tap #(.INITIAL(10'd512)) zero (
            .clk(clk250), .rst_n(reset_n), .enable(zero_enable), .coarse, .error(errors), .regressor(4'b0000),
            .valid(4'b1111), .load(counter_load[6 * detector + ZERO]), .load_value, .count(count[ZERO]),
            .code(code[ZERO]), .reversed(zero_reversed[detector]), .railed()
        );

        // dLev code z - s m, clamped
        assign level_code = cal ? {1'b0, code[ZERO]}
                          : sign ? {1'b0, code[ZERO]} - {1'b0, code[LEVEL]}
                          : {1'b0, code[ZERO]} + {1'b0, code[LEVEL]};
        assign level = !level_code[6] ? level_code[5:0] : sign ? 6'd0 : 6'd63;

        // In CAL the taps present code 32, their near-zero code. Loaded tap codes would feed
        // the slicer's own decisions back and can hold it toggling two ones in four, a tie
        // that stops the DC loop.
        assign tap_codes = cal ? {3{6'd32}} : {code[H4], code[H3], code[H2]};
        assign codes[detector] = {level, code[DC], tap_codes};
        assign railed[5 * detector +: 5] = tap_railed;
        for (genvar index = 0; index < 6; index++) begin : read_back
            assign counters[6 * detector + index] = count[index];
        end
    end

    // codes leave from flops, so they settle well ahead of the lda and ldb edges
    always_ff @(posedge clk250 or negedge reset_n) begin
        if (!reset_n) begin
            code_a <= {6'd32, 6'd32, 6'd32, 6'd32, 6'd32};
            code_b <= {6'd32, 6'd32, 6'd32, 6'd32, 6'd32};
        end else begin
            code_a <= codes[0];
            code_b <= codes[1];
        end
    end

    assign status = {1'b0, cal_fine, cal_zero, level_sign, check_locked, track_range, fail_detector, reason, failed, trained, state};

    rx_demux16 deserialiser (.clk(clk250), .rst_n(reset_n), .data(data_word), .word, .word_clk);

endmodule
