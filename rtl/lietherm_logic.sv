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
    input  logic        d,
    input  logic        win,
    output logic        clk_a,
    output logic        clk_an,
    output logic        en_a,
    output logic        en_an,
    output logic        rst_a,
    output logic        rst_an,
    output logic        chop_set,
    output logic        chop_clr,
    output logic [8:0]  dem_set,
    output logic [8:0]  dem_clr,
    output logic [20:0] code,
    output logic        done
);

    logic       en_analog, rst_int, chop;
    logic [8:0] dem;
    logic [1:0] bits;
    logic       pair_valid, pair_first, pair_last, pair_speed;

    lietherm_control #(.WAIT_CLOCKS(WAIT_CLOCKS)) control (
        .clk, .rst_n, .en, .start, .speed, .ref_ok,
        .en_analog, .rst_int, .chop, .dem,
        .pair_valid, .pair_first, .pair_last, .pair_speed
    );

    lietherm_capture capture (.clk, .rst_n, .d, .bits);

    lietherm_sinc3 decimator (
        .clk, .rst_n, .bits,
        .pair_valid, .pair_first, .pair_last, .pair_speed,
        .code, .done
    );

    // Drive each level shifter with both senses
    assign clk_a  = clk;
    assign clk_an = ~clk;
    assign en_a   = en_analog;
    assign en_an  = ~en_analog;
    assign rst_a  = rst_int;
    assign rst_an = ~rst_int;

    // Write the front end's lines only inside the analog window
    // win opens once the decision after the rising edge is in and shuts at the falling edge,
    // so a change of dem or chop on the rising edge never reaches a sampling edge.
    assign chop_set = chop & win;
    assign chop_clr = ~chop & win;
    assign dem_set  = dem & {9{win}};
    assign dem_clr  = ~dem & {9{win}};

endmodule
