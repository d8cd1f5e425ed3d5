// Self-synchronising PRBS7 (x^7 + x^6 + 1) checker on 8-bit words, bit 0 earliest
`timescale 1ns / 1ps

module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  data,
    output logic        locked,
    output logic        error,
    output logic [15:0] errors
);

    localparam logic [4:0] LOCK_WORDS = 5'd16;

    logic        last_bit;
    logic [5:0]  history_pairs;
    logic [7:0]  wrong;
    logic [4:0]  clean_run;
    logic [3:0]  wrong_count, counted_last;
    logic [4:0]  low_sum;
    logic [11:0] high_next;
    logic [15:0] counted;

    // Every bit is predicted from the seven received before it, so a wrong bit
    // shows as up to three errors. Pairs of the previous word's bits are XORed a word
    // ahead, which takes two gates off the counters' path.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history_pairs <= '0;
        else
            history_pairs <= data[7:2] ^ data[6:1];
    end

    assign wrong = {data[7] ^ data[0] ^ data[1], data[6] ^ last_bit ^ data[0], data[5:0] ^ history_pairs};

    always_comb begin
        wrong_count = '0;
        for (int index = 0; index < 8; index++)
            wrong_count = wrong_count + 4'(wrong[index]);
    end

    // Saturating errors + the last word's count, with the carry into the top twelve bits
    // made ahead. The count is registered first, so errors trails the words by one.
    assign low_sum   = {1'b0, errors[3:0]} + {1'b0, counted_last};
    assign high_next = errors[15:4] + 12'd1;
    assign counted   = !low_sum[4] ? {errors[15:4], low_sum[3:0]}
                     : &errors[15:4] ? 16'hffff : {high_next, low_sum[3:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_bit     <= 1'b0;
            clean_run    <= '0;
            locked       <= 1'b0;
            error        <= 1'b0;
            counted_last <= '0;
            errors       <= '0;
        end else if (!enable) begin
            last_bit     <= data[7];
            clean_run    <= '0;
            locked       <= 1'b0;
            error        <= 1'b0;
            counted_last <= '0;
            errors       <= '0;
        end else begin
            last_bit     <= data[7];
            error        <= locked && |wrong;
            counted_last <= locked ? wrong_count : 4'd0;
            if (|wrong)
                clean_run <= '0;
            else if (clean_run != LOCK_WORDS)
                clean_run <= clean_run + 5'd1;
            if (clean_run == LOCK_WORDS)
                locked <= 1'b1;
            errors <= counted;
        end
    end

endmodule
