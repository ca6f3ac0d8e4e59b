// lietherm conversion control
`timescale 1ns/1ps

module lietherm_control #(
    parameter int WAIT_CLOCKS = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       start,
    input  logic       speed,
    input  logic       ref_ok,
    output logic       en_analog,
    output logic       rst_int,
    output logic       chop,
    output logic [8:0] dem,
    output logic       pair_valid,
    output logic       pair_first,
    output logic       pair_last,
    output logic       pair_speed
);

    localparam int WAIT_BITS = WAIT_CLOCKS > 0 ? $clog2(WAIT_CLOCKS + 1) : 1;
    localparam logic [WAIT_BITS-1:0] WAIT_END = WAIT_BITS'(WAIT_CLOCKS);
    localparam logic [7:0] LAST_FINE = 8'd159;
    localparam logic [7:0] LAST_FAST = 8'd39;

    logic [2:0] en_sync;
    logic [1:0] ok_sync;
    logic       en_fell;
    logic [WAIT_BITS-1:0] wait_count;
    logic       ready;
    logic       request;
    logic       running;
    logic       conv_speed;
    logic [7:0] clock_index;
    logic       last_clock;
    logic       begin_conversion;
    logic       tag_valid, tag_speed;
    logic [7:0] tag_index;

    // Synchronize en and ref_ok
    // en_sync[2] only delays the synchronized en, to find its fall.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_sync <= '0;
            ok_sync <= '0;
        end else begin
            en_sync <= {en_sync[1:0], en};
            ok_sync <= {ok_sync[0], ref_ok};
        end

    assign en_analog = en_sync[1];
    assign en_fell   = en_sync[2] && !en_sync[1];

    // Count the wait after ref_ok rises
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            wait_count <= '0;
        else if (!(en_sync[1] && ok_sync[1]))
            wait_count <= '0;
        else if (wait_count != WAIT_END)
            wait_count <= wait_count + 1'b1;

    assign ready = en_sync[1] && ok_sync[1] && wait_count == WAIT_END;

    // Step through the clocks of a conversion
    assign last_clock = clock_index == (conv_speed ? LAST_FAST : LAST_FINE);
    assign begin_conversion = ready && (!running || last_clock) && (start || request);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running     <= 1'b0;
            conv_speed  <= 1'b0;
            clock_index <= '0;
        end else if (!ready) begin
            running     <= 1'b0;
            clock_index <= '0;
        end else if (!running || last_clock) begin
            running     <= begin_conversion;
            conv_speed  <= begin_conversion ? speed : conv_speed;
            clock_index <= '0;
        end else begin
            clock_index <= clock_index + 8'd1;
        end

    // Remember a start given outside a conversion
    // A ref_ok abort with en still high requests again, so that a driver waiting for done gets one.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            request <= 1'b0;
        else if (en_fell || begin_conversion)
            request <= 1'b0;
        else if (running && !ready && en_sync[1])
            request <= 1'b1;
        else if (!running && start)
            request <= 1'b1;

    // Hold the integrators in reset in clock 0 and while idle
    assign rst_int = !running || clock_index == '0;

    // Restart chop and DEM in clock 0, then chop every clock and step DEM every other clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            chop <= 1'b0;
            dem  <= 9'b000000001;
        end else if (!ready || !running || last_clock) begin
            chop <= 1'b0;
            dem  <= 9'b000000001;
        end else begin
            chop <= !chop;
            if (chop)
                dem <= {dem[7:0], dem[8]};
        end

    // Tag each clock so that its decision pair, read two edges later, is placed
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tag_valid <= 1'b0;
            tag_index <= '0;
            tag_speed <= 1'b0;
        end else begin
            tag_valid <= running && ready;
            tag_index <= clock_index;
            tag_speed <= conv_speed;
        end

    assign pair_valid = tag_valid && ready && tag_index >= 8'd2;
    assign pair_first = tag_index == 8'd2;
    assign pair_last  = tag_index == (tag_speed ? LAST_FAST : LAST_FINE);
    assign pair_speed = tag_speed;

endmodule
