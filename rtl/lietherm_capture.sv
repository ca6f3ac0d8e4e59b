// lietherm decision capture
`timescale 1ns/1ps

module lietherm_capture (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       d,
    output logic [1:0] bits
);

    logic d_rise, d_fall;

    // Sample the comparator on both clock edges
    // The decision of each half clock is latched some ns after the edge that starts it and
    // holds until after the next edge, so each edge reads the decision of the half before.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            d_rise <= 1'b0;
        else
            d_rise <= d;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            d_fall <= 1'b0;
        else
            d_fall <= d;

    // Present the pair of the previous clock, older decision in bit 0
    assign bits = {d_fall, d_rise};

endmodule
