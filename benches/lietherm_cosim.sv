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
    logic        clk_in, rst_n_in, en_in, start_in, speed_in, ref_ok_in, d_in, win_in;

    // Take each input at its time-0 level until the bench first moves it
    // d_cosim passes an input only when it changes, so without this every input would start
    // unknown, the logic would never see its reset, and the shifters would have no operating point.
    assign clk_in    = clk === 1'b1;
    assign rst_n_in  = rst_n === 1'b1;
    assign en_in     = en === 1'b1;
    assign start_in  = start === 1'b1;
    assign speed_in  = speed === 1'b1;
    assign ref_ok_in = ref_ok === 1'b1;
    assign d_in      = d === 1'b1;
    assign win_in    = win !== 1'b0;

    // Shorten the wait, since most benches start with vdda settled
    logic [25:0] drives, shown;
    logic        released = 1'b0;

    lietherm_logic #(.WAIT_CLOCKS(WAIT_CLOCKS)) logic_top (
        .clk(clk_in), .rst_n(rst_n_in), .en(en_in), .start(start_in), .speed(speed_in),
        .ref_ok(ref_ok_in), .d(d_in), .win(win_in),
        .clk_a(drives[25]), .clk_an(drives[24]), .en_a(drives[23]), .en_an(drives[22]),
        .rst_a(drives[21]), .rst_an(drives[20]), .chop_set(drives[19]), .chop_clr(drives[18]),
        .dem_set(drives[17:9]), .dem_clr(drives[8:0]), .code, .done
    );

    // Hold the outputs low until the bench releases rst_n
    // d_cosim passes an output only when it changes after the start, so a level set at time 0
    // and kept would never reach the analog part.
    always @(posedge rst_n_in)
        released <= 1'b1;

    assign shown = released ? drives : '0;
    assign {clk_a, clk_an, en_a, en_an, rst_a, rst_an, chop_set, chop_clr, dem_set, dem_clr} = shown;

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
