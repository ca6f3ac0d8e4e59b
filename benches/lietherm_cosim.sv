// lietherm logic in the converter benches
`timescale 1ns/1ps

module lietherm_cosim #(
    parameter int WAIT_CLOCKS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       speed,
    input  logic       ref_ok,
    input  logic       d,
    input  logic       win,
    output logic       clk_a,
    output logic       clk_an,
    output logic       en_a,
    output logic       en_an,
    output logic       rst_a,
    output logic       rst_an,
    output logic       chop_set,
    output logic       chop_clr,
    output logic [8:0] dem_set,
    output logic [8:0] dem_clr,
    output logic       done
);

    logic [20:0] code;

    // Shorten the wait, since most benches start with vdda settled
    lietherm_logic #(.WAIT_CLOCKS(WAIT_CLOCKS)) logic_top (.*);

    // Report each result and each conversion start for the bench script
    // Flush after each line because ngspice ends without flushing the simulator's output.
    always @(posedge done) begin
        #1 $display("lietherm: done code=%0d time_ns=%0d", code, $time);
        $fflush;
    end

    always @(posedge clk) begin
        if (logic_top.control.running && logic_top.control.clock_index == 0) begin
            $display("lietherm: clock0 speed=%0d time_ns=%0d", logic_top.control.conv_speed, $time);
            $fflush;
        end
        if (logic_top.control.running || logic_top.control.tag_valid)
            $display("lietherm: bits=%b time_ns=%0d", logic_top.bits, $time);
    end

endmodule
