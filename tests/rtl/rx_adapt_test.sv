`timescale 1ns / 1ps

module rx_adapt_test;

    localparam int PERIOD = 128;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              enable = 1'b1;
    logic              run = 1'b0;
    logic              restart = 1'b0;
    logic              clear_level = 1'b0;
    logic              level_enable = 1'b1;
    logic              tap_enable = 1'b0;
    logic              boost_enable = 1'b0;
    logic [11:0]       period = 12'(PERIOD);
    logic [15:0]       level_threshold = 16'd32;
    logic [15:0]       equaliser_threshold = 16'd64;
    logic [15:0]       data_word = '0;
    logic [15:0]       error_word = '0;
    logic [3:0]        load = '0;
    logic [15:0]       load_value = '0;
    logic [5:0]        level_even;
    logic [5:0]        level_odd;
    logic signed [5:0] tap;
    logic [3:0]        boost;
    logic              update;
    logic              level_ramping;
    logic              equaliser_ramping;
    logic              discarded;
    logic              lost;
    logic [3:0]        pinned;

    rx_adapt dut (.*);

    always #5 clk = ~clk;

    // Synthetic summer output in mV: y = h0 a[k] + h1 a[k-1] + h2 a[k-2] - 2 tap d[k-1] + 2 (boost - 8) a[k-2]
    // sign, with a dither of +-4 mV. The halves have unequal main cursors. A residual h1 of
    // +24 mV trains the tap to +12 and a residual h2 of +10 mV the boost to 13. dLev steps 4 mV.
    localparam real H0_EVEN = 100.0;
    localparam real H0_ODD  = 80.0;

    typedef enum int {NORMAL, ALTERNATE, CONSTANT, SILENT, STOPPED} pattern_t;

    real         h1 = 0.0;
    real         h2 = 0.0;
    real         gain = 1.0;
    pattern_t    pattern = NORMAL;
    bit          force_error = 1'b0;
    logic [30:0] source = 31'h1;
    int unsigned noise_state = 32'd12345;
    real         a1 = 1.0;
    real         a2 = -1.0;
    real         d1 = 1.0;
    real         d2 = -1.0;
    int          updates = 0;
    int          discards = 0;
    int          level_steps = 0;
    logic [11:0] previous_levels = '0;
    int          pinned_tap = 0;
    int          pinned_boost = 0;
    int          boost_steps = 0;
    int          starts [2] = '{15, 11};
    logic [3:0]  previous_boost = 4'd8;
    int          lowest_even = 63;
    int          lowest_odd = 63;
    int          failures = 0;

    function automatic real noise();
        noise_state = noise_state * 32'd1103515245 + 32'd12345;
        noise = -4.0 + 8.0 * real'(noise_state[30:16]) / 32768.0;
    endfunction

    always @(negedge clk) begin
        for (int i = 0; i < 16; i++) begin
            real a;
            real y;
            real level;
            logic next;
            next   = source[30] ^ source[27];
            source = {source[29:0], next};
            case (pattern)
                ALTERNATE: a = (i % 2 == 0) ? 1.0 : -1.0;
                CONSTANT:  a = 1.0;
                default:   a = next ? 1.0 : -1.0;
            endcase
            y = gain * ((i % 2 == 0) ? H0_EVEN : H0_ODD) * a + h1 * a1 + (h2 - 2.0 * (real'(boost) - 8.0)) * a2
                - 2.0 * real'(tap) * d1 + noise();
            if (pattern == SILENT) y = noise();

            // A stopped partner whose data slicers follow their own decisions two bits back,
            // which biases the boost products while the error slicers are silent.
            if (pattern == STOPPED) y = noise() + 2.0 * d2;
            level = 4.0 * real'((i % 2 == 0) ? level_even : level_odd);
            data_word[i]  <= y > 0.0;
            error_word[i] <= force_error || y > level;
            a2 = a1;
            a1 = a;
            d2 = d1;
            d1 = y > 0.0 ? 1.0 : -1.0;
        end
    end

    always @(posedge clk) begin
        if (update) updates++;
        if (discarded) discards++;
        if ({level_even, level_odd} != previous_levels) level_steps++;
        previous_levels <= {level_even, level_odd};
        if (pinned[2]) pinned_tap++;
        if (pinned[3]) pinned_boost++;
        if (boost != previous_boost) boost_steps++;
        previous_boost <= boost;
        if (int'(level_even) < lowest_even) lowest_even = int'(level_even);
        if (int'(level_odd) < lowest_odd) lowest_odd = int'(level_odd);
    end

    task automatic windows(input int count);
        repeat (count * PERIOD) @(negedge clk);
    endtask

    task automatic write(input int index, input int value);
        @(negedge clk);
        load       = 4'(1 << index);
        load_value = 16'(value);
        @(negedge clk);
        load       = '0;
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            $display("%s (dLev %0d %0d, tap %0d, boost %0d)", message, level_even, level_odd, tap, boost);
            failures++;
        end
    endtask

    function automatic bit near(input int value, input int expected);
        near = value >= expected - 1 && value <= expected + 1;
    endfunction

    function automatic bit inside_gap(input int level, input real main);
        real inner;
        inner = main - (h1 < 0.0 ? -h1 : h1) - (h2 < 0.0 ? -h2 : h2);
        inside_gap = 4.0 * real'(level) >= inner - 8.0 && 4.0 * real'(level) <= 2.0 * main - inner + 8.0;
    endfunction

    // boost written to each start, then no step in its last 20 windows and at 13
    task automatic settle_from_both_sides(input int settle, input string label);
        foreach (starts[start]) begin
            write(3, starts[start]);
            windows(settle);
            boost_steps = 0;
            windows(20);
            check(boost == 13 && boost_steps == 0, $sformatf("boost from %0d ended at %0d with %0d steps in its last 20 windows%s",
                                                             starts[start], boost, boost_steps, label));
        end
    endtask

    task automatic train(input real residual_h1, input real residual_h2, input int expected_tap,
                         input int expected_boost);
        h1 = residual_h1;
        h2 = residual_h2;
        write(0, 0);
        write(1, 0);
        write(2, 0);
        write(3, 8);
        @(negedge clk);
        restart = 1'b1;
        run     = 1'b1;
        @(negedge clk);
        restart = 1'b0;

        // dLev first, then tap and boost. With the residual ISI still there, dLev rests anywhere
        // in the gap between the inner levels of the ones.
        tap_enable   = 1'b0;
        boost_enable = 1'b0;
        windows(30);
        check(inside_gap(level_even, H0_EVEN) && inside_gap(level_odd, H0_ODD),
              "dLev did not settle inside each half's one level");
        check(tap == 0 && boost == 8, "tap or boost moved while disabled");
        tap_enable   = 1'b1;
        boost_enable = 1'b1;
        windows(50);
        check(near(tap, expected_tap), $sformatf("tap did not reach %0d for h1 %0.0f mV", expected_tap, residual_h1));
        check(near(boost, expected_boost),
              $sformatf("boost did not reach %0d for h2 %0.0f mV", expected_boost, residual_h2));
        check(near(level_even, 25) && near(level_odd, 20), "dLev left the one level");
        $display("h1 %0.0f mV, h2 %0.0f mV: dLev %0d %0d, tap %0d, boost %0d", residual_h1, residual_h2,
                 level_even, level_odd, tap, boost);
    endtask

    initial begin
        logic [15:0] held;
        logic [21:0] held_codes;
        int          before_updates;

        #12 rst_n = 1'b1;

        // loop signs, residual h1 and h2 of both signs
        train(24.0, -8.0, 12, 4);
        train(-16.0, 10.0, -8, 13);

        // With h2 at +10.6 mV the optimum lies at boost 13.3. Boost settles on 13 from above and
        // from below and holds there.
        h2 = 10.6;
        settle_from_both_sides(40, "");

        // With the equaliser threshold eight times higher the dead band spans more than one code.
        // Boost searches past its optimum after each write and still settles on 13 from either side.
        equaliser_threshold = 16'd512;
        settle_from_both_sides(60, ", dead band over one code");
        equaliser_threshold = 16'd64;
        windows(20);

        // A partner that stops driving leaves the error slicers silent. dLev walks down a few steps,
        // comes back, and every code holds.
        @(posedge update);
        repeat (4) @(negedge clk);
        held_codes  = {level_even, level_odd, tap, boost};
        lowest_even = 63;
        lowest_odd  = 63;
        pattern     = SILENT;
        windows(12);
        check(lost, "loss of signal not flagged");
        check(near(level_even, int'(held_codes[21:16])) && near(level_odd, int'(held_codes[15:10]))
              && {tap, boost} == held_codes[9:0], $sformatf("codes %h after the silence, not near the held %h",
                                                            {level_even, level_odd, tap, boost}, held_codes));
        check(int'(held_codes[21:16]) - lowest_even <= 5 && int'(held_codes[15:10]) - lowest_odd <= 5,
              $sformatf("dLev walked down to %0d and %0d in the silence", lowest_even, lowest_odd));
        held_codes = {level_even, level_odd, tap, boost};
        windows(20);
        check({level_even, level_odd, tap, boost} == held_codes, "codes moved while the partner was silent");
        pattern = NORMAL;
        windows(3);
        check(!lost && near(level_even, 25) && near(level_odd, 20), "codes lost after the partner came back");

        // A real fall of the one level below dLev is followed, and so is its return.
        gain = 0.7;
        windows(80);
        check(near(level_even, 18) && near(level_odd, 14), "dLev did not follow a fall of the one level");
        gain = 1.0;
        windows(20);
        check(near(level_even, 25) && near(level_odd, 20), "dLev did not follow the one level back");

        // A partner that stops a quarter of the way into a window leaves the error slicers silent
        // for the rest of it, and that window is silent although they fired in its first quarter.
        @(posedge update);
        @(negedge clk);
        held_codes  = {level_even, level_odd, tap, boost};
        repeat (PERIOD / 4) @(negedge clk);
        boost_steps = 0;
        pattern     = STOPPED;
        windows(2);
        check({tap, boost} == held_codes[9:0] && boost_steps == 0,
              $sformatf("tap or boost stepped with %0d boost steps after the partner stopped partway through a window",
                        boost_steps));
        pattern = NORMAL;
        windows(20);
        check(near(level_even, 25) && near(level_odd, 20) && {tap, boost} == held_codes[9:0],
              "codes lost after the partner came back");
        h2 = 10.0;

        // alternating and constant bits freeze every loop
        @(posedge update);
        repeat (2) @(negedge clk);
        held           = {level_even, level_odd, tap[3:0]};
        before_updates = updates;
        discards       = 0;
        force_error    = 1'b1;
        pattern        = ALTERNATE;
        windows(4);
        pattern = CONSTANT;
        windows(4);
        check({level_even, level_odd, tap[3:0]} == held && boost == 4'd13, "codes moved on a frozen window");
        check(updates == before_updates, "a frozen window was applied");
        check(discards >= 7, $sformatf("only %0d windows discarded", discards));

        // A window that turns alternating halfway is discarded with its partial sums. The higher
        // threshold keeps an unbiased window from stepping, while the biased half window alone
        // would pass it.
        level_threshold = 16'd200;
        @(posedge discarded);
        @(negedge clk);
        pattern = NORMAL;
        repeat (PERIOD / 2) @(negedge clk);
        pattern = ALTERNATE;
        @(posedge discarded);
        @(negedge clk);
        force_error = 1'b0;
        pattern     = NORMAL;
        level_steps = 0;
        windows(2);
        check(level_steps == 0 && {level_even, level_odd} == held[15:4], "partial sums of a frozen window were kept");

        // The same bias over a whole window does step dLev. The bias runs for two windows, because
        // the window it starts in also holds unbiased words.
        @(posedge update);
        @(negedge clk);
        force_error = 1'b1;
        windows(2);
        force_error = 1'b0;
        @(negedge clk);
        check(level_even > held[15:10] && level_even <= held[15:10] + 6'd2 && level_odd > held[9:4]
              && level_odd <= held[9:4] + 6'd2, $sformatf("a biased window did not step dLev up from %0d and %0d",
                                                          held[15:10], held[9:4]));
        level_threshold = 16'd32;

        // a code at its rail is held there and flagged
        write(2, 31);
        h1 = 120.0;
        windows(4);
        check(tap == 31 && pinned_tap >= 3, $sformatf("tap left its rail or was not flagged (%0d)", pinned_tap));
        // The tap loop is off here, since boost waits while the tap ramps.
        tap_enable = 1'b0;
        write(3, 15);
        h1 = 60.0;
        h2 = 90.0;
        windows(10);
        check(boost == 15 && pinned_boost >= 3, $sformatf("boost left its rail or was not flagged (%0d)", pinned_boost));
        tap_enable = 1'b1;

        // written codes are clamped to their ranges
        write(2, -40);
        check(tap == -31, "tap written below -31");
        write(0, 70);
        check(level_even == 63, "dLev written above 63");

        // a low enable holds every code
        enable = 1'b0;
        held   = {level_even, level_odd, tap[3:0]};
        force_error = 1'b1;
        windows(3);
        check({level_even, level_odd, tap[3:0]} == held, "codes moved with the enable low");

        if (failures != 0) $fatal(1, "FAIL rx_adapt, %0d failures", failures);
        $display("PASS rx_adapt");
        $finish;
    end

    // watchdog
    initial begin
        #1ms;
        $fatal(1, "FAIL rx_adapt, no result after 1 ms");
    end

endmodule
