// Saturating up/down counter whose six MSBs drive a DAC
`timescale 1ns / 1ps

module updown_counter #(
    parameter int WIDTH = 10,
    parameter logic [WIDTH-1:0] INITIAL = WIDTH'(1 << (WIDTH - 1))
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             up,
    input  logic             down,
    input  logic             coarse,
    input  logic             load,
    input  logic [WIDTH-1:0] load_value,
    output logic [WIDTH-1:0] count,
    output logic             at_rail
);

    localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};

    logic [WIDTH-1:0] step;
    assign step = coarse ? WIDTH'(8) : WIDTH'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= INITIAL;
        else if (load)
            count <= load_value;
        else if (up && !down)
            count <= (count > TOP - step) ? TOP : count + step;
        else if (down && !up)
            count <= (count < step) ? '0 : count - step;
    end

    assign at_rail = (count == '0) || (count == TOP);

endmodule
