// One adapted coefficient, by delayed sign-sign LMS on a 10-bit counter.
// Each word carries up to four samples of one detector. A sample votes up when
// its error agrees with its regressor and down when they differ, and the counter
// moves once a word by the sign of the vote (a tie holds). The tap also reports
// direction reversals for calibration and a run of 64 updates with its code at
// either end of the range.
`timescale 1ns / 1ps

module lms_tap #(
    parameter logic [9:0] INITIAL = 10'd512
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       coarse,
    input  logic [3:0] error,
    input  logic [3:0] regressor,
    input  logic [3:0] valid,
    input  logic       load,
    input  logic [9:0] load_value,
    output logic [9:0] count,
    output logic [5:0] code,
    output logic       reversed,
    output logic       railed
);

    localparam int RAIL_UPDATES = 64;

    logic [3:0] agree, differ;
    logic [2:0] votes_up, votes_down;
    logic       at_end;
    // kept apart in synthesis, so the counter's next values are mapped beside the votes
    (* keep *) logic up, down;
    logic       moved, last_up;
    logic [6:0] rail_run;

    // votes
    assign agree  = valid & ~(error ^ regressor);
    assign differ = valid & (error ^ regressor);
    assign votes_up   = 3'(agree[0]) + 3'(agree[1]) + 3'(agree[2]) + 3'(agree[3]);
    assign votes_down = 3'(differ[0]) + 3'(differ[1]) + 3'(differ[2]) + 3'(differ[3]);
    assign up   = enable && (votes_up > votes_down);
    assign down = enable && (votes_down > votes_up);

    updown_counter #(.WIDTH(10), .INITIAL(INITIAL)) counter (
        .clk, .rst_n, .up, .down, .coarse, .load, .load_value, .count, .at_rail()
    );

    assign code = count[9:4];

    // Sign-sign LMS dithers a counter a few counts off its rail, so the range
    // run follows the code, which stays at 0 or 63 while the counter dithers.
    assign at_end = (code == '0) || (code == '1);

    // reversals
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            moved    <= 1'b0;
            last_up  <= 1'b0;
            reversed <= 1'b0;
        end else begin
            reversed <= moved && (up || down) && (up != last_up);
            if (load) begin
                moved <= 1'b0;
            end else if (up || down) begin
                moved   <= 1'b1;
                last_up <= up;
            end
        end
    end

    // run of updates at the range's end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            rail_run <= '0;
        else if (load || !at_end)
            rail_run <= '0;
        else if (enable && rail_run != 7'(RAIL_UPDATES))
            rail_run <= rail_run + 7'd1;
    end

    assign railed = rail_run == 7'(RAIL_UPDATES);

endmodule
