// Two 8-bit words into one 16-bit word at 125 MHz, bit 0 earliest
`timescale 1ns / 1ps

module rx_demux16 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    output logic [15:0] word,
    output logic        word_clk
);

    logic [7:0] first;

    // word changes as word_clk falls, so it is steady around every rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first    <= '0;
            word     <= '0;
            word_clk <= 1'b0;
        end else begin
            word_clk <= !word_clk;
            if (word_clk)
                word <= {data, first};
            else
                first <= data;
        end
    end

endmodule
