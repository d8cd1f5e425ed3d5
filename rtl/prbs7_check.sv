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

    logic [6:0]  history;
    logic [14:0] bits;
    logic [7:0]  wrong;
    logic [4:0]  clean_run;
    (* keep *) logic [3:0] wrong_count;
    logic [4:0]  low_sum;
    logic [11:0] high_next;
    logic [15:0] counted;

    // Every bit is predicted from the seven received before it, so a wrong bit
    // shows as up to three errors.
    assign bits = {data, history};
    always_comb begin
        for (int index = 0; index < 8; index++)
            wrong[index] = bits[index + 7] ^ bits[index] ^ bits[index + 1];
        wrong_count = '0;
        for (int index = 0; index < 8; index++)
            wrong_count = wrong_count + 4'(wrong[index]);
    end

    // Saturating errors + wrong_count, with the carry into the top twelve bits made ahead,
    // since wrong_count settles late.
    assign low_sum   = {1'b0, errors[3:0]} + {1'b0, wrong_count};
    assign high_next = errors[15:4] + 12'd1;
    assign counted   = !low_sum[4] ? {errors[15:4], low_sum[3:0]}
                     : &errors[15:4] ? 16'hffff : {high_next, low_sum[3:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history   <= '0;
            clean_run <= '0;
            locked    <= 1'b0;
            error     <= 1'b0;
            errors    <= '0;
        end else if (!enable) begin
            history   <= data[7:1];
            clean_run <= '0;
            locked    <= 1'b0;
            error     <= 1'b0;
            errors    <= '0;
        end else begin
            history <= data[7:1];
            error   <= locked && |wrong;
            if (|wrong)
                clean_run <= '0;
            else if (clean_run != LOCK_WORDS)
                clean_run <= clean_run + 5'd1;
            if (clean_run == LOCK_WORDS)
                locked <= 1'b1;
            if (locked)
                errors <= counted;
        end
    end

endmodule
