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
    output logic [3:0]        pinned
);


    // A window is discarded once 64 bits in a row are constant or alternating. PRBS7 and PRBS31
    // never hold such a stretch, but a lane whose partner has stopped driving does.
    localparam int FREEZE_WORDS = 4;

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

    logic              valid;
    logic              pattern;
    logic signed [5:0] value [4];
    logic signed [5:0] negated [4];
    logic [11:0]       remaining;
    logic [11:0]       period_last;
    logic              fresh;
    logic [2:0]        pattern_words;
    logic              window_bad;
    logic              window_end;
    logic              window_bad_next;
    logic              decide;
    logic              decide_bad;
    logic [3:0]        above_up;
    logic [3:0]        above_down;
    logic [3:0]        loop_enable;

    logic              apply;
    logic [3:0]        want_up;
    logic [3:0]        want_down;
    logic [3:0]        rising;
    logic [3:0]        falling;
    logic [3:0]        step_up;
    logic [3:0]        step_down;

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
            for (int loop = 0; loop < 4; loop++) begin
                value[loop]   <= '0;
                negated[loop] <= '0;
            end
        end else begin
            valid    <= enable && run && primed && !restart;
            pattern  <= pattern_word;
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
            remaining     <= '0;
            fresh         <= 1'b1;
            pattern_words <= '0;
            window_bad    <= 1'b0;
            decide        <= 1'b0;
            decide_bad    <= 1'b0;
        end else begin
            period_last <= (period == '0) ? '0 : period - 12'd1;
            decide      <= window_end;
            decide_bad  <= window_bad_next || pattern;
            if (restart) begin
                remaining     <= period_last;
                fresh         <= 1'b1;
                pattern_words <= '0;
                window_bad    <= 1'b0;
            end else if (valid && enable) begin
                fresh <= window_end;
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

    // Each loop keeps two sums, one against +threshold and one against -threshold.
    for (genvar loop = 0; loop < 4; loop++) begin : sums
        logic [15:0] threshold;
        assign threshold = loop < 2 ? level_threshold : equaliser_threshold;

        rx_window_sum up (
            .clk       (clk),
            .rst_n     (rst_n),
            .add       (valid && enable),
            .fresh     (fresh),
            .threshold (threshold),
            .value     (value[loop]),
            .above     (above_up[loop])
        );

        rx_window_sum down (
            .clk       (clk),
            .rst_n     (rst_n),
            .add       (valid && enable),
            .fresh     (fresh),
            .threshold (threshold),
            .value     (negated[loop]),
            .above     (above_down[loop])
        );
    end

    // A window whose last word is constant or alternating is discarded too, so that a partner
    // that stops just before the end of a window does not bias it.
    assign loop_enable = {boost_enable, tap_enable, level_enable, level_enable};
    assign apply       = decide && !decide_bad && enable;
    assign want_up     = {4{apply}} & loop_enable & above_up;
    assign want_down   = {4{apply}} & loop_enable & above_down;

    assign step_up   = want_up & {boost != 4'd15, tap != 6'sd31, level_odd != 6'd63, level_even != 6'd63};
    assign step_down = want_down & {boost != 4'd0, tap != -6'sd31, level_odd != 6'd0, level_even != 6'd0};

    // code steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_even      <= '0;
            level_odd       <= '0;
            tap             <= '0;
            boost           <= BOOST_RESET;
            update            <= 1'b0;
            level_ramping     <= 1'b0;
            equaliser_ramping <= 1'b0;
            discarded         <= 1'b0;
            pinned            <= '0;
            rising            <= '0;
            falling           <= '0;
        end else begin
            update            <= apply;
            discarded         <= decide && decide_bad && enable;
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
                    if (step_up[loop]) begin
                        rising[loop]  <= 1'b1;
                        falling[loop] <= 1'b0;
                    end else if (step_down[loop]) begin
                        rising[loop]  <= 1'b0;
                        falling[loop] <= 1'b1;
                    end
                end
                level_ramping     <= |(((step_up & rising) | (step_down & falling)) & 4'b0011);
                equaliser_ramping <= |(((step_up & rising) | (step_down & falling)) & 4'b1100);

                // register bus writes and the calibration's clear
                if (clear_level) begin
                    level_even <= '0;
                    level_odd  <= '0;
                end
                if (load[0]) level_even <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                if (load[1]) level_odd  <= (load_value > 16'd63) ? 6'd63 : load_value[5:0];
                if (load[2]) tap        <= clamp_tap(load_value);
                if (load[3]) boost      <= (load_value > 16'd15) ? 4'd15 : load_value[3:0];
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
