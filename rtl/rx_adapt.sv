module rx_adapt #(
    parameter logic [3:0] BOOST_RESET = 4'd8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              run,
    input  logic              restart,
    input  logic              clear_level,
    input  logic              level_enable,
    input  logic              tap_enable,
    input  logic              boost_enable,
    input  logic [11:0]       period,
    input  logic [15:0]       level_threshold,
    input  logic [15:0]       equaliser_threshold,
    input  logic [15:0]       data_word,
    input  logic [15:0]       error_word,
    input  logic [3:0]        load,
    input  logic [15:0]       load_value,
    output logic [5:0]        level_even,
    output logic [5:0]        level_odd,
    output logic signed [5:0] tap,
    output logic [3:0]        boost,
    output logic              update,
    output logic              level_ramping,
    output logic              equaliser_ramping,
    output logic              discarded,
    output logic              lost,
    output logic [3:0]        pinned
);


    // A window is discarded once 64 bits in a row are constant or alternating. PRBS7 and PRBS31
    // never hold such a stretch, but a lane whose partner has stopped driving does.
    localparam int FREEZE_WORDS = 4;

    // A window in which neither error slicer fires on a data one is silent. The equaliser holds
    // through it, and dLev may walk down through LOSS_STEPS silent windows to follow a real fall
    // of the one level. If the error slicers are still silent, the partner has stopped driving:
    // dLev goes back to its value after the last window that heard it, and every loop holds for
    // LOSS_HOLD windows before dLev walks again, each time twice as deep.
    localparam logic [6:0] LOSS_STEPS = 7'd4;
    localparam logic [5:0] LOSS_HOLD  = 6'd32;

    // A window that holds QUIET_WORDS words in a row in which neither error slicer fires on a data
    // one is silent too, although the error slicers fired elsewhere in it. A partner that stops
    // partway through a window would otherwise leave the loops products taken mostly in idle.
    // At the trained dLev about half the ones fire, so 64 quiet words never occur on data.
    localparam int QUIET_WORDS = 64;

    // One boost code moves h2 at the summer by a few millivolts, so boost sums two windows before
    // it decides, against twice the equaliser threshold. Its sum starts again after a discarded or
    // silent window and while boost waits for the tap.
    localparam logic BOOST_LAST = 1'b1;

    localparam logic [15:0] EVEN = 16'h5555;
    localparam logic [15:0] ODD  = 16'haaaa;

    logic [1:0]        previous;
    logic              primed;
    logic [17:0]       bits;
    logic              pattern_word;
    logic signed [5:0] word_even;
    logic signed [5:0] word_odd;
    logic signed [5:0] word_tap;
    logic signed [5:0] word_boost;
    logic [3:0]        word_agree;
    logic [3:0]        word_differ;

    logic              valid;
    logic              pattern;
    logic [3:0]        agree;
    logic [3:0]        differ;
    logic signed [5:0] value [4];
    logic signed [5:0] negated [4];
    logic [11:0]       remaining;
    logic [11:0]       period_last;
    logic [31:0]       thresholds;
    logic              retuned;
    logic              fresh;
    logic [2:0]        pattern_words;
    logic              window_bad;
    logic              window_end;
    logic              window_bad_next;
    logic [3:0]        agreed;
    logic [6:0]        quiet_words;
    logic              quiet;
    logic [3:0]        differed;
    logic              decide;
    logic              decide_bad;
    logic [3:0]        above_up;
    logic [3:0]        above_down;
    logic [17:0]       total_up [4];
    logic [17:0]       total_down [4];

    logic              apply;
    logic              silent;
    logic [3:0]        rise;
    logic [3:0]        fall;
    logic [17:0]       taken [4];
    logic [17:0]       limit [4];
    logic [3:0]        forget;
    logic [3:0]        loop_enable;
    logic [3:0]        want_up;
    logic [3:0]        want_down;
    logic [3:0]        rising;
    logic [3:0]        falling;
    logic [3:0]        step_up;
    logic [3:0]        step_down;
    logic              walking;
    logic [6:0]        depth;
    logic [6:0]        walked;
    logic [5:0]        hold_left;
    logic              remember;
    logic [5:0]        anchor_even;
    logic [5:0]        anchor_odd;
    logic              boost_wait;
    logic              boost_windows;
    logic              boost_start;
    logic              boost_again;
    logic              boost_fresh;
    logic              boost_due;
    logic              boost_search;
    logic              boost_positive;
    logic              boost_negative;
    logic [15:0]       boost_threshold;
    logic              tap_rose;
    logic              tap_fell;

    function automatic logic [4:0] ones(input logic [15:0] word);
        ones = '0;
        for (int i = 0; i < 16; i++) ones = ones + 5'(word[i]);
    endfunction

    // products of the samples with d[k] = 1, as twice the agreeing samples less all samples
    assign bits       = {data_word, previous};
    assign word_even  = 6'({ones(data_word & error_word & EVEN), 1'b0}) - 6'(ones(data_word & EVEN));
    assign word_odd   = 6'({ones(data_word & error_word & ODD), 1'b0}) - 6'(ones(data_word & ODD));
    assign word_tap   = 6'({ones(data_word & ~(error_word ^ bits[16:1])), 1'b0}) - 6'(ones(data_word));
    assign word_boost = 6'({ones(data_word & ~(error_word ^ bits[15:0])), 1'b0}) - 6'(ones(data_word));

    // whether any product of the word is +1, and whether any is -1
    assign word_agree  = {|(data_word & ~(error_word ^ bits[15:0])), |(data_word & ~(error_word ^ bits[16:1])),
                          |(data_word & error_word & ODD), |(data_word & error_word & EVEN)};
    assign word_differ = {|(data_word & (error_word ^ bits[15:0])), |(data_word & (error_word ^ bits[16:1])),
                          |(data_word & ~error_word & ODD), |(data_word & ~error_word & EVEN)};

    // constant or alternating words
    assign pattern_word = (bits[17:1] == '0) || (bits[17:1] == '1)
                       || (bits[17:1] == 17'h15555) || (bits[17:1] == 17'h0aaaa);

    // word stage
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            primed   <= 1'b0;
            valid    <= 1'b0;
            pattern  <= 1'b0;
            agree    <= '0;
            differ   <= '0;
            for (int loop = 0; loop < 4; loop++) begin
                value[loop]   <= '0;
                negated[loop] <= '0;
            end
        end else begin
            valid    <= enable && run && primed && !restart;
            pattern  <= pattern_word;
            agree    <= word_agree;
            differ   <= word_differ;
            value[0] <= word_even;
            value[1] <= word_odd;
            value[2] <= word_tap;
            value[3] <= word_boost;
            negated[0] <= -word_even;
            negated[1] <= -word_odd;
            negated[2] <= -word_tap;
            negated[3] <= -word_boost;
            if (restart) begin
                primed <= 1'b0;
            end else if (enable && run) begin
                previous <= data_word[15:14];
                primed   <= 1'b1;
            end
        end
    end

    // windows
    assign window_end      = valid && enable && remaining == '0;
    assign window_bad_next = window_bad || (pattern && pattern_words >= 3'(FREEZE_WORDS - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period_last   <= '0;
            thresholds    <= '0;
            retuned       <= 1'b0;
            remaining     <= '0;
            fresh         <= 1'b1;
            pattern_words <= '0;
            window_bad    <= 1'b0;
            agreed        <= '0;
            differed      <= '0;
            quiet_words   <= '0;
            quiet         <= 1'b0;
            decide        <= 1'b0;
            decide_bad    <= 1'b0;
        end else begin
            period_last <= (period == '0) ? '0 : period - 12'd1;
            thresholds  <= {level_threshold, equaliser_threshold};
            retuned     <= period_last != ((period == '0) ? '0 : period - 12'd1)
                        || thresholds != {level_threshold, equaliser_threshold};
            decide      <= window_end;

            // A window whose last word is constant or alternating is discarded too, so that a
            // partner that stops just before the end of a window does not bias it.
            decide_bad  <= window_bad_next || pattern;
            if (restart) begin
                remaining     <= period_last;
                fresh         <= 1'b1;
                pattern_words <= '0;
                window_bad    <= 1'b0;
                agreed        <= '0;
                differed      <= '0;
                quiet_words   <= '0;
                quiet         <= 1'b0;
            end else if (valid && enable) begin
                fresh    <= window_end;
                agreed   <= (fresh ? 4'b0000 : agreed) | agree;
                differed <= (fresh ? 4'b0000 : differed) | differ;
                quiet    <= (fresh ? 1'b0 : quiet) || (agree[1:0] == 2'b00 && quiet_words >= 7'(QUIET_WORDS - 1));
                if (agree[1:0] != 2'b00)               quiet_words <= '0;
                else if (quiet_words < 7'(QUIET_WORDS)) quiet_words <= quiet_words + 7'd1;
                if (!pattern)                               pattern_words <= '0;
                else if (pattern_words < 3'(FREEZE_WORDS)) pattern_words <= pattern_words + 3'd1;
                if (window_end) begin
                    remaining  <= period_last;
                    window_bad <= 1'b0;
                end else begin
                    remaining  <= remaining - 12'd1;
                    window_bad <= window_bad_next;
                end
            end
        end
    end

    // boost windows
    assign boost_again     = decide && (decide_bad || agreed[1:0] == 2'b00 || quiet || boost_wait
                                        || boost_windows == BOOST_LAST);
    assign boost_fresh     = fresh && (boost_start || boost_again);
    // twice the equaliser threshold, held at the largest count where doubling would wrap
    assign boost_threshold = equaliser_threshold[15] ? 16'hffff : {equaliser_threshold[14:0], 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            boost_windows <= 1'b0;
            boost_start   <= 1'b1;
            boost_due     <= 1'b0;
        end else begin
            if (decide) begin
                boost_due     <= boost_windows == BOOST_LAST;
                boost_windows <= boost_again ? 1'b0 : boost_windows + 1'b1;
            end
            if (restart || retuned || load[3]) begin
                boost_start   <= 1'b1;
                boost_windows <= 1'b0;
                boost_due     <= 1'b0;
            end else if (valid && enable && fresh) begin
                boost_start <= 1'b0;
            end else if (boost_again) begin
                boost_start <= 1'b1;
            end
        end
    end

    // Each loop keeps two sums, one against +threshold and one against -threshold.
    for (genvar loop = 0; loop < 4; loop++) begin : sums
        logic [15:0] threshold;
        logic        restart_sum;
        assign threshold   = loop < 2 ? level_threshold : loop == 2 ? equaliser_threshold : boost_threshold;
        assign restart_sum = loop == 3 ? boost_fresh : fresh;

        rx_window_sum up (
            .clk       (clk),
            .rst_n     (rst_n),
            .add       (valid && enable),
            .fresh     (restart_sum),
            .threshold (threshold),
            .value     (value[loop]),
            .above     (above_up[loop]),
            .sum       (total_up[loop])
        );

        rx_window_sum down (
            .clk       (clk),
            .rst_n     (rst_n),
            .add       (valid && enable),
            .fresh     (restart_sum),
            .threshold (threshold),
            .value     (negated[loop]),
            .above     (above_down[loop]),
            .sum       (total_down[loop])
        );
    end

    // decisions
    // A loop steps back toward the code it came from only when its sum passes the sum that took it
    // away from there, or when every product of the window agrees. It therefore settles on the
    // nearer of the two codes either side of its optimum, from either side, and holds there
    // instead of stepping between them. The sums are compared in the cycle after the window's end
    // and applied in the next.
    // Boost would stop anywhere in its dead band, which is wider than one code, so after it forgets
    // it steps on the sign of its sum alone until a sum turns against its last step. It then has
    // the sums of the codes either side of its optimum and settles on the nearer from either side.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            apply      <= 1'b0;
            discarded  <= 1'b0;
            silent     <= 1'b0;
            rise       <= '0;
            fall       <= '0;
            for (int loop = 0; loop < 4; loop++) taken[loop] <= '0;
            boost_positive <= 1'b0;
            boost_negative <= 1'b0;
        end else begin
            apply     <= decide && !decide_bad && enable;
            discarded <= decide && decide_bad && enable;
            silent    <= agreed[1:0] == 2'b00 || quiet;
            for (int loop = 0; loop < 4; loop++) begin
                rise[loop]  <= above_up[loop] && (!falling[loop] || !differed[loop]
                                                  || $signed(total_up[loop]) > $signed(limit[loop]));
                fall[loop]  <= above_down[loop] && (!rising[loop] || !agreed[loop]
                                                    || $signed(total_down[loop]) > $signed(limit[loop]));
                taken[loop] <= above_up[loop] ? total_up[loop] : total_down[loop];
            end
            boost_positive <= $signed(total_up[3]) >= -$signed({2'b00, boost_threshold});
            boost_negative <= $signed(total_down[3]) >= -$signed({2'b00, boost_threshold});
            if (boost_search) begin
                rise[3] <= $signed(total_up[3]) >= -$signed({2'b00, boost_threshold})
                        && (!falling[3] || !differed[3] || $signed(total_up[3]) > $signed(limit[3]));
                fall[3] <= $signed(total_down[3]) >= -$signed({2'b00, boost_threshold})
                        && (!rising[3] || !agreed[3] || $signed(total_down[3]) > $signed(limit[3]));
                taken[3] <= $signed(total_up[3]) >= -$signed({2'b00, boost_threshold}) ? total_up[3] : total_down[3];
            end
        end
    end

    assign walking     = !lost && walked < depth;
    assign loop_enable = {boost_enable && !silent && !boost_wait && boost_due, tap_enable && !silent,
                          {2{level_enable && (!silent || walking)}}};
    assign want_up     = {4{apply}} & loop_enable & rise;
    assign want_down   = {4{apply}} & loop_enable & fall;

    assign step_up   = want_up & {boost != 4'd15, tap != 6'sd31, level_odd != 6'd63, level_even != 6'd63};
    assign step_down = want_down & {boost != 4'd0, tap != -6'sd31, level_odd != 6'd0, level_even != 6'd0};

    // A loop forgets the sum that took it to its code when its code is written or restored, when
    // the window changes, and, for the tap, when boost steps and moves its optimum by several
    // steps. dLev keeps its sum across a boost step, which moves the one level by a small part of
    // a dLev code, so that it does not step between two codes after each boost step. dLev forgets
    // the sums of silent windows, which measure no signal.
    assign forget = {4{restart || retuned}} | load
                  | {1'b0, step_up[3] || step_down[3], 2'b00}
                  | {2'b00, {2{clear_level || (apply && silent)}}};

    // code steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_even        <= '0;
            level_odd         <= '0;
            tap               <= '0;
            boost             <= BOOST_RESET;
            update            <= 1'b0;
            level_ramping     <= 1'b0;
            equaliser_ramping <= 1'b0;
            pinned            <= '0;
            rising            <= '0;
            falling           <= '0;
            for (int loop = 0; loop < 4; loop++) limit[loop] <= '0;
            lost              <= 1'b0;
            depth             <= LOSS_STEPS;
            walked            <= '0;
            hold_left         <= '0;
            remember          <= 1'b0;
            anchor_even       <= '0;
            anchor_odd        <= '0;
            boost_wait        <= 1'b0;
            tap_rose          <= 1'b0;
            tap_fell          <= 1'b0;
            boost_search      <= 1'b1;
        end else begin
            update            <= apply;
            pinned            <= (want_up & ~step_up) | (want_down & ~step_down);
            level_ramping     <= 1'b0;
            equaliser_ramping <= 1'b0;

            if (enable) begin
                if (step_up[0])        level_even <= level_even + 6'd1;
                else if (step_down[0]) level_even <= level_even - 6'd1;
                if (step_up[1])        level_odd  <= level_odd + 6'd1;
                else if (step_down[1]) level_odd  <= level_odd - 6'd1;
                if (step_up[2])        tap        <= tap + 6'sd1;
                else if (step_down[2]) tap        <= tap - 6'sd1;
                if (step_up[3])        boost      <= boost + 4'd1;
                else if (step_down[3]) boost      <= boost - 4'd1;

                // A step in the same direction as the loop's last step is a ramp. A loop that
                // reverses at every step sits at its optimum and counts as settled.
                for (int loop = 0; loop < 4; loop++) begin
                    if (step_up[loop] || step_down[loop]) begin
                        rising[loop]  <= step_up[loop];
                        falling[loop] <= step_down[loop];
                        limit[loop]   <= taken[loop];
                    end
                    if (forget[loop]) begin
                        rising[loop]  <= 1'b0;
                        falling[loop] <= 1'b0;
                    end
                end
                if (forget[3])
                    boost_search <= 1'b1;
                else if (apply && loop_enable[3] && ((rising[3] && boost_negative) || (falling[3] && boost_positive)))
                    boost_search <= 1'b0;
                level_ramping     <= |(((step_up & rising) | (step_down & falling)) & 4'b0011);
                // A boost step while boost searches counts as a ramp, so that training does not end
                // before boost has found its code.
                equaliser_ramping <= |(((step_up & rising) | (step_down & falling)) & 4'b1100)
                                  || (boost_search && (step_up[3] || step_down[3]));

                // loss of signal
                remember <= apply && !silent;
                if (remember) begin
                    anchor_even <= level_even;
                    anchor_odd  <= level_odd;
                end
                if (apply) begin
                    if (!silent) begin
                        lost   <= 1'b0;
                        walked <= '0;
                        depth  <= LOSS_STEPS;
                    end else if (lost) begin
                        if (hold_left == '0) begin
                            lost   <= 1'b0;
                            walked <= '0;
                        end else begin
                            hold_left <= hold_left - 6'd1;
                        end
                    end else if (walking) begin
                        walked <= walked + 7'd1;
                    end else begin
                        lost       <= 1'b1;
                        hold_left  <= LOSS_HOLD - 6'd1;
                        depth      <= depth[6] ? depth : {depth[5:0], 1'b0};
                        level_even <= anchor_even;
                        level_odd  <= anchor_odd;
                    end
                end

                // After a boost step, after boost forgets, and while the tap ramps, boost waits
                // until the tap has had a window without a ramp, because one boost code moves h1 by
                // several tap steps and a tap far from its code biases the boost products.
                if (step_up[3] || step_down[3] || forget[3]) begin
                    boost_wait <= 1'b1;
                    tap_rose   <= 1'b0;
                    tap_fell   <= 1'b0;
                end else if (apply && !silent && !boost_wait && ((step_up[2] && rising[2]) || (step_down[2] && falling[2]))) begin
                    boost_wait <= 1'b1;
                    tap_rose   <= step_up[2];
                    tap_fell   <= step_down[2];
                end else if (apply && !silent && boost_wait) begin
                    tap_rose <= step_up[2];
                    tap_fell <= step_down[2];
                    if (!(step_up[2] || step_down[2]) || (step_up[2] && tap_fell) || (step_down[2] && tap_rose))
                        boost_wait <= 1'b0;
                end

                // register bus writes and the calibration's clear
                if (clear_level) begin
                    level_even  <= '0;
                    level_odd   <= '0;
                    anchor_even <= '0;
                    anchor_odd  <= '0;
                end
                if (load[0]) begin
                    level_even  <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                    anchor_even <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                end
                if (load[1]) begin
                    level_odd  <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                    anchor_odd <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                end
                if (load[2]) tap   <= clamp_tap(load_value);
                if (load[3]) boost <= (load_value > 16'd15) ? 4'd15 : load_value[3:0];
            end
        end
    end

    function automatic logic signed [5:0] clamp_tap(input logic [15:0] written);
        logic signed [15:0] signed_value;
        signed_value = written;
        if (signed_value > 16'sd31)       clamp_tap = 6'sd31;
        else if (signed_value < -16'sd31) clamp_tap = -6'sd31;
        else                              clamp_tap = signed_value[5:0];
    endfunction

endmodule
