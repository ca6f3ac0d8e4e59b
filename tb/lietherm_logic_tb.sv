// lietherm logic testbench
`timescale 1ns/1ps

module lietherm_logic_tb;

    localparam int PERIOD = 10000;
    localparam int MAX_CLOCKS = 8000;
    localparam int WAIT = 8;
    localparam int PRODUCT_WAIT = 128;

    logic clk = 0, rst_n = 0, en = 0, start = 0, speed = 0, ref_ok = 0;
    logic [1:0] bits = '0;
    logic en_analog, rst_int, chop, done;
    logic [8:0] dem;
    logic [20:0] code;
    logic product_en_analog, product_rst_int, product_chop, product_done;
    logic [8:0] product_dem;
    logic [20:0] product_code;

    logic [1:0] pairs [MAX_CLOCKS];
    longint fine_weights [320];
    longint fast_weights [80];
    int clock_count = 0;
    int failures = 0;
    int checks = 0;
    int starts = 0, dones = 0, aborts = 0;
    int fine_count = 0, fast_count = 0;
    int last_start = -1;
    int product_first_start = -1;
    logic speed_sampled = 0;

    lietherm_logic #(.WAIT_CLOCKS(WAIT)) dut (.*);

    lietherm_logic product (
        .clk, .rst_n, .en, .start, .speed, .ref_ok, .bits,
        .en_analog(product_en_analog), .rst_int(product_rst_int), .chop(product_chop),
        .dem(product_dem), .code(product_code), .done(product_done)
    );

    always #(PERIOD / 2) clk = !clk;

    function automatic void check(bit good, string what, bit quiet = 0);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL: %s", what);
        end else if (!quiet)
            $display("  ok: %s", what);
    endfunction

    // Make a random decision pair each clock and present it one edge later
    int seed = 13;
    initial
        for (int i = 0; i < MAX_CLOCKS; i++)
            pairs[i] = 2'($urandom(seed));

    always @(posedge clk) begin
        int ended;
        ended = clock_count - 1;
        speed_sampled <= speed;
        clock_count <= clock_count + 1;
        if (ended >= 0)
            #150 bits = pairs[ended];
    end

    // Count the sinc3 weights directly as the number of ways to split n over three windows of m
    function automatic longint weight(int n, int m);
        longint w = 0;
        for (int i = 0; i < m; i++)
            for (int j = 0; j < m; j++)
                if (n - i - j >= 0 && n - i - j < m)
                    w++;
        return w;
    endfunction

    initial begin
        foreach (fine_weights[n]) fine_weights[n] = weight(n, 106);
        foreach (fast_weights[n]) fast_weights[n] = weight(n, 26);
    end

    function automatic longint expected_code(int first, int m, int clocks);
        longint sum = 0;
        int n = 0;
        for (int c = first + 2; c < first + clocks; c++) begin
            for (int k = 0; k < 2; k++)
                if (pairs[c][k])
                    sum += m == 26 ? fast_weights[n + k] : fine_weights[n + k];
            n += 2;
        end
        return sum;
    endfunction

    // Check each conversion's clock 0, its code and the time of its done
    int conversion_start [$];
    int conversion_speed [$];
    logic was_running = 0, was_last = 0;
    always @(negedge clk) begin
        int now;
        now = clock_count - 1;

        if (rst_n && dut.control.running && dut.control.clock_index == 0) begin
            starts++;
            last_start = now;
            conversion_start.push_back(now);
            conversion_speed.push_back(dut.control.conv_speed);
            check(rst_int && dem == 9'b1 && chop == 0,
                  $sformatf("clock 0 at clock %0d has rst_int %b dem %b chop %b", now, rst_int, dem, chop), 1);
            check(dut.control.conv_speed == speed_sampled,
                  $sformatf("conversion from clock %0d has speed %b, sampled %b", now, dut.control.conv_speed, speed_sampled), 1);
        end

        if (was_running && !dut.control.running && !was_last) begin
            aborts++;
            $display("conversion from clock %0d aborted at clock %0d", conversion_start[$], now);
            void'(conversion_start.pop_back());
            void'(conversion_speed.pop_back());
        end
        was_running = dut.control.running;
        was_last = dut.control.last_clock;

        if (done) begin
            int first, m, clocks;
            longint want;
            dones++;
            if (conversion_start.size() == 0)
                check(0, $sformatf("done at clock %0d with no conversion started", now));
            else begin
                first = conversion_start.pop_front();
                m = conversion_speed.pop_front() ? 26 : 106;
                clocks = m == 26 ? 40 : 160;
                want = expected_code(first, m, clocks);
                if (m == 26) fast_count++; else fine_count++;
                check(code == want, $sformatf("conversion from clock %0d, M %0d: code %0d, expected %0d", first, m, code, want), 1);
                check(now == first + clocks + 1,
                      $sformatf("conversion from clock %0d: done at clock %0d, expected %0d", first, now, first + clocks + 1), 1);
                if (code == want)
                    $display("conversion from clock %0d, M %0d: code %0d", first, m, code);
            end
        end

        if (product.control.running && product.control.clock_index == 0 && product_first_start < 0)
            product_first_start = now;
    end

    // Sequence helpers
    task automatic cycles(int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic until_starts(int target, int limit);
        for (int i = 0; i < limit && starts < target; i++)
            cycles(1);
        check(starts >= target, $sformatf("%0d conversions started by now, expected %0d", starts, target), 1);
    endtask

    task automatic until_dones(int target, int limit);
        for (int i = 0; i < limit && dones < target; i++)
            cycles(1);
        check(dones >= target, $sformatf("%0d conversions done by now, expected %0d", dones, target), 1);
    endtask

    task automatic pulse_start;
        start = 1;
        cycles(1);
        start = 0;
    endtask

    task automatic power_down;
        en = 0;
        ref_ok = 0;
        start = 0;
        cycles(5);
    endtask

    // Raise ref_ok and return the first edge that samples it
    task automatic raise_ref_ok(output int edge_index);
        ref_ok = 1;
        edge_index = clock_count;
    endtask

    task automatic power_up;
        int ok_edge;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        cycles(WAIT + 4);
    endtask

    // Check the counts a sequence has left, after the tail of clocks in which nothing may happen
    task automatic expect_counts(string name, int starts_before, int dones_before, int want_starts, int want_dones,
                                 int tail);
        cycles(tail);
        check(starts - starts_before == want_starts && dones - dones_before == want_dones,
              $sformatf("%s: %0d started and %0d done, expected %0d and %0d", name,
                        starts - starts_before, dones - dones_before, want_starts, want_dones));
    endtask

    int ok_edge, starts_before, dones_before, aborts_before;
    int first_starts [5];
    int first_speeds [5];

    initial begin
        $display("lietherm logic testbench, wait %0d clocks, product wait %0d clocks", WAIT, PRODUCT_WAIT);
        cycles(3);
        rst_n = 1;

        // Power up with start held high, fine conversions then fast ones
        $display("start held high, speed changed during conversions");
        en = 1;
        cycles(5);
        raise_ref_ok(ok_edge);
        start = 1;
        speed = 0;
        until_starts(1, WAIT + 20);
        check(last_start == ok_edge + WAIT + 2,
              $sformatf("first clock 0 at clock %0d, %0d clocks after ref_ok", last_start, last_start - ok_edge));
        first_starts[0] = last_start;
        first_speeds[0] = 0;
        for (int k = 1; k < 5; k++) begin
            until_starts(k + 1, 200);
            first_starts[k] = last_start;
            first_speeds[k] = conversion_speed[$];
            // Change speed in the middle of the second and the fourth conversion
            if (k == 1 || k == 3) begin
                cycles(7);
                speed = !speed;
            end
        end
        start = 0;
        until_dones(5, 200);
        cycles(200);
        check(first_speeds[0] == 0 && first_speeds[1] == 0 && first_speeds[2] == 1 && first_speeds[3] == 1
              && first_speeds[4] == 0,
              $sformatf("speeds %0d %0d %0d %0d %0d, expected 0 0 1 1 0",
                        first_speeds[0], first_speeds[1], first_speeds[2], first_speeds[3], first_speeds[4]));
        for (int k = 1; k < 5; k++)
            check(first_starts[k] == first_starts[k - 1] + (first_speeds[k - 1] ? 40 : 160),
                  $sformatf("conversion %0d begins at clock %0d, right after conversion %0d", k, first_starts[k], k - 1));
        check(starts == 5 && dones == 5, $sformatf("%0d conversions and %0d dones after start fell, expected 5 and 5",
                                                   starts, dones));

        // Measure the product wait on the default instance, which saw the same power-up
        check(product_first_start == ok_edge + PRODUCT_WAIT + 2,
              $sformatf("product first clock 0 at clock %0d, %0d clocks after ref_ok (%0d for the synchronizer, %0d of wait)",
                        product_first_start, product_first_start - ok_edge, 2, product_first_start - ok_edge - 2));

        // Pulse start for one clock during the wait
        $display("start pulse during the wait");
        power_down;
        starts_before = starts;
        dones_before = dones;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        cycles(3);
        pulse_start;
        until_starts(starts_before + 1, WAIT + 20);
        check(last_start == ok_edge + WAIT + 2,
              $sformatf("clock 0 at clock %0d, %0d clocks after ref_ok", last_start, last_start - ok_edge));
        expect_counts("start pulse during the wait", starts_before, dones_before, 1, 1, 400);

        // Pulse start after en rises and before ref_ok does
        $display("start pulse before ref_ok rises");
        power_down;
        starts_before = starts;
        dones_before = dones;
        en = 1;
        cycles(4);
        pulse_start;
        cycles(3);
        raise_ref_ok(ok_edge);
        until_starts(starts_before + 1, WAIT + 20);
        check(last_start == ok_edge + WAIT + 2,
              $sformatf("clock 0 at clock %0d, %0d clocks after ref_ok", last_start, last_start - ok_edge));
        expect_counts("start pulse before ref_ok rises", starts_before, dones_before, 1, 1, 400);

        // Pulse start in the same clock as en rises, and in the next clock
        for (int delay = 0; delay < 2; delay++) begin
            $display("start pulse %0d clocks after en rises", delay);
            power_down;
            starts_before = starts;
            dones_before = dones;
            en = 1;
            cycles(delay);
            pulse_start;
            cycles(4 - delay);
            raise_ref_ok(ok_edge);
            until_starts(starts_before + 1, WAIT + 20);
            check(last_start == ok_edge + WAIT + 2,
                  $sformatf("clock 0 at clock %0d, %0d clocks after ref_ok", last_start, last_start - ok_edge));
            expect_counts($sformatf("start pulse %0d clocks after en", delay), starts_before, dones_before, 1, 1, 400);
        end

        // Pulse start while en is low, then raise en
        $display("start pulse while en is low");
        power_down;
        starts_before = starts;
        dones_before = dones;
        pulse_start;
        cycles(10);
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        until_starts(starts_before + 1, WAIT + 20);
        check(last_start == ok_edge + WAIT + 2,
              $sformatf("clock 0 at clock %0d, %0d clocks after ref_ok", last_start, last_start - ok_edge));
        expect_counts("start pulse while en is low", starts_before, dones_before, 1, 1, 400);

        // Pulse start again inside a conversion, which ignores it
        $display("start pulse during a conversion");
        starts_before = starts;
        dones_before = dones;
        pulse_start;
        cycles(20);
        pulse_start;
        expect_counts("start pulse during a conversion", starts_before, dones_before, 1, 1, 400);

        // Clear a request with rst_n; the reference follows en_analog down
        $display("request cleared by rst_n");
        power_down;
        starts_before = starts;
        dones_before = dones;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        cycles(2);
        pulse_start;
        #(PERIOD / 10) rst_n = 0;
        ref_ok = 0;
        cycles(2);
        rst_n = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        expect_counts("request cleared by rst_n", starts_before, dones_before, 0, 0, WAIT + 400);

        // Clear a request with en low for a few clocks
        $display("request cleared by en falling");
        power_down;
        starts_before = starts;
        dones_before = dones;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        cycles(2);
        pulse_start;
        power_down;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        expect_counts("request cleared by en falling", starts_before, dones_before, 0, 0, WAIT + 400);

        // Clear a request with en low for one clock, ref_ok held high
        $display("request cleared by en low for one clock");
        power_down;
        starts_before = starts;
        dones_before = dones;
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        cycles(2);
        pulse_start;
        en = 0;
        cycles(1);
        en = 1;
        expect_counts("request cleared by en low for one clock", starts_before, dones_before, 0, 0, WAIT + 400);

        // Drop ref_ok in the middle of a conversion with en high
        $display("ref_ok falling mid-conversion, en high");
        power_down;
        power_up;
        starts_before = starts;
        dones_before = dones;
        aborts_before = aborts;
        pulse_start;
        until_starts(starts_before + 1, 5);
        cycles(50);
        ref_ok = 0;
        cycles(6);
        check(aborts - aborts_before == 1 && dones == dones_before,
              $sformatf("%0d aborts and %0d dones after ref_ok fell, expected 1 and 0",
                        aborts - aborts_before, dones - dones_before));
        raise_ref_ok(ok_edge);
        until_starts(starts_before + 2, WAIT + 20);
        check(last_start == ok_edge + WAIT + 2,
              $sformatf("new clock 0 at clock %0d, %0d clocks after ref_ok returned", last_start, last_start - ok_edge));
        expect_counts("ref_ok falling mid-conversion", starts_before, dones_before, 2, 1, 400);

        // Drop en in the middle of a conversion; the reference follows two clocks later
        $display("en falling mid-conversion");
        power_down;
        power_up;
        starts_before = starts;
        dones_before = dones;
        aborts_before = aborts;
        pulse_start;
        until_starts(starts_before + 1, 5);
        cycles(50);
        en = 0;
        cycles(2);
        ref_ok = 0;
        cycles(10);
        en = 1;
        cycles(4);
        raise_ref_ok(ok_edge);
        expect_counts("en falling mid-conversion", starts_before, dones_before, 1, 0, WAIT + 400);
        check(aborts - aborts_before == 1, $sformatf("%0d aborts, expected 1", aborts - aborts_before));

        // Drop en for three clocks in a conversion that start holds, then release start
        $display("en dropped under a held start");
        power_down;
        power_up;
        starts_before = starts;
        dones_before = dones;
        start = 1;
        cycles(100);
        start = 0;
        en = 0;
        cycles(3);
        en = 1;
        expect_counts("en dropped under a held start", starts_before, dones_before, 1, 0, WAIT + 200);

        check(fine_count >= 2 && fast_count >= 2,
              $sformatf("%0d fine and %0d fast conversions, expected at least 2 of each", fine_count, fast_count));
        check(clock_count < MAX_CLOCKS, $sformatf("%0d clocks run, within the %0d random pairs", clock_count, MAX_CLOCKS));
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
