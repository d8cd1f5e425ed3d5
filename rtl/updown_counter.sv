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

    logic [WIDTH-1:0] step, raised, lowered;
    assign step = coarse ? WIDTH'(8) : WIDTH'(1);

    // Both neighbours are ready before up and down settle, which come late from the votes.
    assign raised  = (count > TOP - step) ? TOP : count + step;
    assign lowered = (count < step) ? '0 : count - step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= INITIAL;
        else if (load)
            count <= load_value;
        else if (up && !down)
            count <= raised;
        else if (down && !up)
            count <= lowered;
    end

    assign at_rail = (count == '0) || (count == TOP);

endmodule
