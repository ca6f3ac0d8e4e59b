// lietherm logic top
`timescale 1ns/1ps

module lietherm_logic #(
    parameter int WAIT_CLOCKS = 128
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        speed,
    input  logic        ref_ok,
    input  logic [1:0]  bits,
    output logic        en_analog,
    output logic        rst_int,
    output logic        chop,
    output logic [8:0]  dem,
    output logic [20:0] code,
    output logic        done
);

    logic pair_valid, pair_first, pair_last, pair_speed;

    lietherm_control #(.WAIT_CLOCKS(WAIT_CLOCKS)) control (
        .clk, .rst_n, .en, .start, .speed, .ref_ok,
        .en_analog, .rst_int, .chop, .dem,
        .pair_valid, .pair_first, .pair_last, .pair_speed
    );

    lietherm_sinc3 decimator (
        .clk, .rst_n, .bits,
        .pair_valid, .pair_first, .pair_last, .pair_speed,
        .code, .done
    );

endmodule
