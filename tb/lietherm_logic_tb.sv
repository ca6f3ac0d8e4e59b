// lietherm logic testbench
`timescale 1ns/1ps

module lietherm_logic_tb;

    localparam int PERIOD = 10000;
    localparam int MAX_CLOCKS = 8000;
    localparam int WAIT = 8;
    localparam int PRODUCT_WAIT = 128;
    // win opens this many ns after the rising edge and shuts this many ns after the falling edge
    localparam int WIN_OPEN = 30;
    localparam int WIN_SHUT = 3;

    logic clk = 0, rst_n = 0, en = 0, start = 0, speed = 0, ref_ok = 0;
    logic d = 0, win_phase = 0;
    logic win, clk_a, clk_an, en_a, en_an, rst_a, rst_an, chop_set, chop_clr, done;
    logic [8:0] dem_set, dem_clr;
    logic [20:0] code;
    logic product_win, product_clk_a, product_clk_an, product_en_a, product_en_an, product_rst_a, product_rst_an;
    logic product_chop_set, product_chop_clr, product_done;
    logic [8:0] product_dem_set, product_dem_clr;
    logic [20:0] product_code;
    logic armed = 0;

    logic [1:0] pairs [MAX_CLOCKS];
    int delay_older [MAX_CLOCKS];
    int delay_newer [MAX_CLOCKS];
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
    realtime reset_released = 0;
    int capture_samples = 0, capture_misses = 0;

    // The comparator's delays to exercise, the first one at power-up
    int delays [3] = '{20, 3, 45};
    int delay_choice = 0;
    int decision_delay = 20;
    int delay_fine [3] = '{0, 0, 0};
    int delay_fast [3] = '{0, 0, 0};

    lietherm_logic #(.WAIT_CLOCKS(WAIT)) dut (.*);

    lietherm_logic product (
        .clk, .rst_n, .en, .start, .speed, .ref_ok, .d, .win(product_win),
        .clk_a(product_clk_a), .clk_an(product_clk_an), .en_a(product_en_a), .en_an(product_en_an),
        .rst_a(product_rst_a), .rst_an(product_rst_an), .chop_set(product_chop_set), .chop_clr(product_chop_clr),
        .dem_set(product_dem_set), .dem_clr(product_dem_clr), .code(product_code), .done(product_done)
    );

    // Watch the lines that each instance drives into the analog part
    lietherm_logic_tb_lines dut_lines (
        .armed, .clk, .win,
        .en_analog(dut.control.en_analog), .rst_int(dut.control.rst_int),
        .chop(dut.control.chop), .dem(dut.control.dem),
        .clk_a, .clk_an, .en_a, .en_an, .rst_a, .rst_an,
        .chop_set, .chop_clr, .dem_set, .dem_clr, .code, .done
    );

    lietherm_logic_tb_lines product_lines (
        .armed, .clk, .win(product_win),
        .en_analog(product.control.en_analog), .rst_int(product.control.rst_int),
        .chop(product.control.chop), .dem(product.control.dem),
        .clk_a(product_clk_a), .clk_an(product_clk_an), .en_a(product_en_a), .en_an(product_en_an),
        .rst_a(product_rst_a), .rst_an(product_rst_an), .chop_set(product_chop_set), .chop_clr(product_chop_clr),
        .dem_set(product_dem_set), .dem_clr(product_dem_clr), .code(product_code), .done(product_done)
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

    // Make a random decision pair each clock
    int seed = 13;
    initial
        for (int i = 0; i < MAX_CLOCKS; i++)
            pairs[i] = 2'($urandom(seed));

    // Model the analog window
    // win is the phase p1 shifted down, and stays high while the analog part is disabled.
    always @(posedge clk) win_phase <= #(WIN_OPEN) 1'b1;
    always @(negedge clk) win_phase <= #(WIN_SHUT) 1'b0;
    assign win = !en_a || win_phase;
    assign product_win = !product_en_a || win_phase;

    // Model the comparator: one decision a half clock, decision_delay ns after the edge that starts it
    // pairs[c][0] is decided after the falling edge in clock c and pairs[c][1] after the rising edge that ends it,
    // so the capture presents pairs[c] to the decimator in clock c + 1, as the old bits input did.
    always @(posedge clk) begin
        int ended;
        ended = clock_count - 1;
        speed_sampled <= speed;
        clock_count <= clock_count + 1;

        // The decimator reads at this edge the pair of clock ended - 1, unless a reset cleared the capture since
        if (rst_n && $realtime - reset_released > PERIOD && ended >= 1) begin
            capture_samples++;
            if (dut.bits !== pairs[ended - 1] || product.bits !== pairs[ended - 1]) begin
                capture_misses++;
                if (capture_misses <= 10)
                    $display("FAIL: capture read at the end of clock %0d: dut %b, product %b, expected the pair of clock %0d, %b",
                             ended, dut.bits, product.bits, ended - 1, pairs[ended - 1]);
            end
        end

        if (ended >= 0 && ended < MAX_CLOCKS) begin
            d <= #(decision_delay) pairs[ended][1];
            delay_newer[ended] = decision_delay;
        end
    end

    always @(negedge clk) begin
        int now;
        now = clock_count - 1;
        if (now >= 0 && now < MAX_CLOCKS) begin
            d <= #(decision_delay) pairs[now][0];
            delay_older[now] = decision_delay;
        end
    end

    // Move on to the next of the comparator's delays
    task automatic next_delay;
        delay_choice = (delay_choice + 1) % 3;
        decision_delay = delays[delay_choice];
    endtask

    // Report what one instance's line watcher saw
    task automatic check_lines(string name, int open_samples, int shut_samples, int gate_misses, int both_misses,
                               int sense_samples, int sense_misses, int changes, int change_misses,
                               int unknown_misses);
        check(gate_misses == 0 && open_samples > 0 && shut_samples > 0,
              $sformatf("%s set and clr lines follow dem and chop with win open (%0d samples) and stay low with win shut (%0d samples): %0d misses",
                        name, open_samples, shut_samples, gate_misses));
        check(both_misses == 0,
              $sformatf("%s never drives set and clr of one line high together: %0d misses", name, both_misses));
        check(sense_misses == 0 && sense_samples > 0,
              $sformatf("%s clk_an, en_an and rst_an are the inverse of clk_a, en_a and rst_a, which follow clk, en_analog and rst_int (%0d samples): %0d misses",
                        name, sense_samples, sense_misses));
        check(change_misses == 0 && changes > 0,
              $sformatf("%s changes dem and chop (%0d times) only with win shut or the analog part off: %0d misses",
                        name, changes, change_misses));
        check(unknown_misses == 0,
              $sformatf("%s has no output unknown after rst_n first rose: %0d misses", name, unknown_misses));
    endtask

    // Start each sequence with the next of the comparator's delays
    task automatic section(string name);
        next_delay;
        $display("%s, decisions %0d ns after their edge", name, decision_delay);
    endtask

    // Check that with every input defined no output of either instance is unknown
    // The reduction xor is X as soon as one bit is X or Z; Icarus 13 takes $isunknown of a concatenation as true in a condition.
    task automatic check_known(string when);
        logic [8:0] inputs;
        logic [64:0] dut_outputs, product_outputs;
        inputs = {clk, rst_n, en, start, speed, ref_ok, d, win, product_win};
        dut_outputs = {clk_a, clk_an, en_a, en_an, rst_a, rst_an, chop_set, chop_clr, dem_set, dem_clr, code, done};
        product_outputs = {product_clk_a, product_clk_an, product_en_a, product_en_an, product_rst_a, product_rst_an,
                           product_chop_set, product_chop_clr, product_dem_set, product_dem_clr, product_code,
                           product_done};
        check((^inputs) !== 1'bx && (^dut_outputs) !== 1'bx && (^product_outputs) !== 1'bx,
              $sformatf("%s: inputs %b, outputs of dut %h and product %h", when, inputs, dut_outputs, product_outputs));
    endtask

    always @(posedge rst_n) begin
        reset_released = $realtime;
        armed = 1;
        #1 check_known("1 ns after rst_n rose");
        #(PERIOD) check_known("a clock after rst_n rose");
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

    // The comparator's delay for all decisions of a conversion's code, or -1 if they had different ones
    function automatic int conversion_delay(int first, int clocks);
        int delay = delay_older[first + 2];
        for (int c = first + 2; c < first + clocks; c++)
            if (delay_older[c] != delay || delay_newer[c] != delay)
                return -1;
        return delay;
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
            // win is still open at the falling edge, so the lines show dem and chop
            check(rst_a && dut.control.dem == 9'b1 && dut.control.chop == 0
                  && dem_set == 9'b1 && dem_clr == ~9'b1 && !chop_set && chop_clr,
                  $sformatf("clock 0 at clock %0d has rst_a %b dem %b chop %b, dem_set %b dem_clr %b chop_set %b chop_clr %b",
                            now, rst_a, dut.control.dem, dut.control.chop, dem_set, dem_clr, chop_set, chop_clr), 1);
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
            int first, m, clocks, delay;
            longint want;
            dones++;
            if (conversion_start.size() == 0)
                check(0, $sformatf("done at clock %0d with no conversion started", now));
            else begin
                first = conversion_start.pop_front();
                m = conversion_speed.pop_front() ? 26 : 106;
                clocks = m == 26 ? 40 : 160;
                want = expected_code(first, m, clocks);
                delay = conversion_delay(first, clocks);
                if (m == 26) fast_count++; else fine_count++;
                for (int k = 0; k < 3; k++)
                    if (delay == delays[k]) begin
                        if (m == 26) delay_fast[k]++; else delay_fine[k]++;
                    end
                check(code == want, $sformatf("conversion from clock %0d, M %0d, decisions %0d ns after their edge: code %0d, expected %0d",
                                              first, m, delay, code, want), 1);
                check(now == first + clocks + 1,
                      $sformatf("conversion from clock %0d: done at clock %0d, expected %0d", first, now, first + clocks + 1), 1);
                if (code == want)
                    $display("conversion from clock %0d, M %0d, decisions %0d ns after their edge: code %0d",
                             first, m, delay, code);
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
        $display("start held high, speed changed during conversions, decisions %0d ns after their edge", decision_delay);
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
            // Give each conversion the next of the comparator's delays
            next_delay;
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
        section("start pulse during the wait");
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
        section("start pulse before ref_ok rises");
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
            section($sformatf("start pulse %0d clocks after en rises", delay));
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
        section("start pulse while en is low");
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
        section("start pulse during a conversion");
        starts_before = starts;
        dones_before = dones;
        pulse_start;
        cycles(20);
        pulse_start;
        expect_counts("start pulse during a conversion", starts_before, dones_before, 1, 1, 400);

        // Clear a request with rst_n; the reference follows en_a down
        section("request cleared by rst_n");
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
        section("request cleared by en falling");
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
        section("request cleared by en low for one clock");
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
        section("ref_ok falling mid-conversion, en high");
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
        section("en falling mid-conversion");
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
        section("en dropped under a held start");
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
        check(capture_misses == 0 && capture_samples > 0,
              $sformatf("the decimators read the intended pair at %0d clock edges: %0d misses", capture_samples, capture_misses));
        check_lines("dut", dut_lines.open_samples, dut_lines.shut_samples, dut_lines.gate_misses, dut_lines.both_misses,
                    dut_lines.sense_samples, dut_lines.sense_misses, dut_lines.changes, dut_lines.change_misses,
                    dut_lines.unknown_misses);
        check_lines("product", product_lines.open_samples, product_lines.shut_samples, product_lines.gate_misses,
                    product_lines.both_misses, product_lines.sense_samples, product_lines.sense_misses,
                    product_lines.changes, product_lines.change_misses, product_lines.unknown_misses);
        for (int k = 0; k < 3; k++)
            check(delay_fine[k] + delay_fast[k] > 0,
                  $sformatf("decisions %0d ns after their edge: %0d fine and %0d fast conversions checked",
                            delays[k], delay_fine[k], delay_fast[k]));
        check(clock_count < MAX_CLOCKS, $sformatf("%0d clocks run, within the %0d random pairs", clock_count, MAX_CLOCKS));
        $display("%0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule

// Watch the lines that one logic instance drives into the analog part
// Each change is checked 1 ps later, once the zero-delay logic has settled.
module lietherm_logic_tb_lines (
    input logic        armed,
    input logic        clk,
    input logic        win,
    input logic        en_analog,
    input logic        rst_int,
    input logic        chop,
    input logic [8:0]  dem,
    input logic        clk_a,
    input logic        clk_an,
    input logic        en_a,
    input logic        en_an,
    input logic        rst_a,
    input logic        rst_an,
    input logic        chop_set,
    input logic        chop_clr,
    input logic [8:0]  dem_set,
    input logic [8:0]  dem_clr,
    input logic [20:0] code,
    input logic        done
);

    localparam int SHOWN = 5;

    int open_samples = 0, shut_samples = 0, gate_misses = 0, both_misses = 0;
    int sense_samples = 0, sense_misses = 0;
    int changes = 0, change_misses = 0;
    int unknown_misses = 0;

    // Gate: set and clr follow dem and chop with win open and stay low with win shut
    always @(win or chop or dem or chop_set or chop_clr or dem_set or dem_clr)
        if (armed) begin
            #0.001;
            if (win === 1'b1) begin
                open_samples++;
                if (chop_set !== chop || chop_clr !== !chop || dem_set !== dem || dem_clr !== ~dem) begin
                    gate_misses++;
                    if (gate_misses <= SHOWN)
                        $display("FAIL: %m at %0.3f ns, win open: chop %b dem %b, chop_set %b chop_clr %b dem_set %b dem_clr %b",
                                 $realtime, chop, dem, chop_set, chop_clr, dem_set, dem_clr);
                end
            end else begin
                shut_samples++;
                if (win !== 1'b0 || chop_set !== 1'b0 || chop_clr !== 1'b0 || dem_set !== '0 || dem_clr !== '0) begin
                    gate_misses++;
                    if (gate_misses <= SHOWN)
                        $display("FAIL: %m at %0.3f ns, win %b: chop_set %b chop_clr %b dem_set %b dem_clr %b",
                                 $realtime, win, chop_set, chop_clr, dem_set, dem_clr);
                end
            end
            if ((chop_set & chop_clr) !== 1'b0 || (dem_set & dem_clr) !== '0) begin
                both_misses++;
                if (both_misses <= SHOWN)
                    $display("FAIL: %m at %0.3f ns, set and clr high together: chop_set %b chop_clr %b dem_set %b dem_clr %b",
                             $realtime, chop_set, chop_clr, dem_set, dem_clr);
            end
        end

    // Senses: each complement is the inverse of its true output, which follows its source
    always @(clk or en_analog or rst_int or clk_a or clk_an or en_a or en_an or rst_a or rst_an)
        if (armed) begin
            #0.001;
            sense_samples++;
            if (clk_a !== clk || en_a !== en_analog || rst_a !== rst_int
                || clk_an !== !clk_a || en_an !== !en_a || rst_an !== !rst_a) begin
                sense_misses++;
                if (sense_misses <= SHOWN)
                    $display("FAIL: %m at %0.3f ns: clk %b clk_a %b clk_an %b, en_analog %b en_a %b en_an %b, rst_int %b rst_a %b rst_an %b",
                             $realtime, clk, clk_a, clk_an, en_analog, en_a, en_an, rst_int, rst_a, rst_an);
            end
        end

    // Changes of dem and chop reach the front end only while the analog part is off
    always @(chop or dem)
        if (armed) begin
            #0.001;
            changes++;
            if (en_a !== 1'b0 && win !== 1'b0) begin
                change_misses++;
                if (change_misses <= SHOWN)
                    $display("FAIL: %m at %0.3f ns: chop %b dem %b changed with en_a %b and win %b",
                             $realtime, chop, dem, en_a, win);
            end
        end

    // Known: no output is X or Z once reset has been released, by a reduction xor as in check_known
    always @(clk_a or clk_an or en_a or en_an or rst_a or rst_an or chop_set or chop_clr or dem_set or dem_clr
             or code or done)
        if (armed) begin
            #0.001;
            if ((^{clk_a, clk_an, en_a, en_an, rst_a, rst_an, chop_set, chop_clr, dem_set, dem_clr, code, done}) === 1'bx) begin
                unknown_misses++;
                if (unknown_misses <= SHOWN)
                    $display("FAIL: %m at %0.3f ns: an output is unknown, clk_a %b clk_an %b en_a %b en_an %b rst_a %b rst_an %b chop_set %b chop_clr %b dem_set %b dem_clr %b code %h done %b",
                             $realtime, clk_a, clk_an, en_a, en_an, rst_a, rst_an, chop_set, chop_clr, dem_set, dem_clr, code, done);
            end
        end

endmodule
