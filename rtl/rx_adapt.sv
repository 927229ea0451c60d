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
    input  logic [15:0]       period,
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

    logic [1:0]         previous;
    logic               primed;
    logic [15:0]        elapsed;
    logic [2:0]         pattern_words;
    logic               window_bad;
    logic signed [21:0] sum_even;
    logic signed [21:0] sum_odd;
    logic signed [21:0] sum_tap;
    logic signed [21:0] sum_boost;

    logic [17:0]        bits;
    logic signed [4:0]  word_even;
    logic signed [4:0]  word_odd;
    logic signed [5:0]  word_tap;
    logic signed [5:0]  word_boost;
    logic               pattern_word;
    logic               window_end;
    logic               window_bad_next;
    logic               accumulate;
    logic [3:0]         rising;
    logic [3:0]         falling;
    logic [3:0]         step_up;
    logic [3:0]         step_down;
    logic signed [21:0] final_even;
    logic signed [21:0] final_odd;
    logic signed [21:0] final_tap;
    logic signed [21:0] final_boost;
    logic signed [21:0] level_limit;
    logic signed [21:0] equaliser_limit;
    logic               apply;
    logic               even_up;
    logic               even_down;
    logic               odd_up;
    logic               odd_down;
    logic               tap_up;
    logic               tap_down;
    logic               boost_up;
    logic               boost_down;

    assign bits = {data_word, previous};

    // products of the samples with d[k] = 1
    always_comb begin
        word_even  = '0;
        word_odd   = '0;
        word_tap   = '0;
        word_boost = '0;
        for (int i = 0; i < 16; i++) begin
            if (bits[i + 2]) begin
                if (i % 2 == 0) word_even = word_even + (error_word[i] ? 5'sd1 : -5'sd1);
                else            word_odd  = word_odd  + (error_word[i] ? 5'sd1 : -5'sd1);
                word_tap   = word_tap   + ((error_word[i] == bits[i + 1]) ? 6'sd1 : -6'sd1);
                word_boost = word_boost + ((error_word[i] == bits[i])     ? 6'sd1 : -6'sd1);
            end
        end
    end

    // constant or alternating words
    always_comb begin
        logic constant;
        logic alternating;
        constant    = 1'b1;
        alternating = 1'b1;
        for (int i = 1; i < 17; i++) begin
            if (bits[i + 1] != bits[i]) constant = 1'b0;
            else                        alternating = 1'b0;
        end
        pattern_word = constant | alternating;
    end

    assign accumulate      = enable && run && primed;
    assign window_end      = accumulate && (elapsed + 16'd1 >= period);
    assign window_bad_next = window_bad || (pattern_word && pattern_words >= 3'(FREEZE_WORDS - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous      <= '0;
            primed        <= 1'b0;
            elapsed       <= '0;
            pattern_words <= '0;
            window_bad    <= 1'b0;
            sum_even      <= '0;
            sum_odd       <= '0;
            sum_tap       <= '0;
            sum_boost     <= '0;
        end else if (restart) begin
            primed        <= 1'b0;
            elapsed       <= '0;
            pattern_words <= '0;
            window_bad    <= 1'b0;
            sum_even      <= '0;
            sum_odd       <= '0;
            sum_tap       <= '0;
            sum_boost     <= '0;
        end else if (enable && run) begin
            previous <= data_word[15:14];
            primed   <= 1'b1;
            if (primed) begin
                if (!pattern_word)                          pattern_words <= '0;
                else if (pattern_words < 3'(FREEZE_WORDS)) pattern_words <= pattern_words + 3'd1;

                if (window_end) begin
                    elapsed    <= '0;
                    window_bad <= 1'b0;
                    sum_even   <= '0;
                    sum_odd    <= '0;
                    sum_tap    <= '0;
                    sum_boost  <= '0;
                end else begin
                    elapsed    <= elapsed + 16'd1;
                    window_bad <= window_bad_next;
                    sum_even   <= sum_even  + 22'(word_even);
                    sum_odd    <= sum_odd   + 22'(word_odd);
                    sum_tap    <= sum_tap   + 22'(word_tap);
                    sum_boost  <= sum_boost + 22'(word_boost);
                end
            end
        end
    end

    // updates at the end of a window
    assign final_even      = sum_even  + 22'(word_even);
    assign final_odd       = sum_odd   + 22'(word_odd);
    assign final_tap       = sum_tap   + 22'(word_tap);
    assign final_boost     = sum_boost + 22'(word_boost);
    assign level_limit     = 22'(level_threshold);
    assign equaliser_limit = 22'(equaliser_threshold);
    // A window whose last word is constant or alternating is discarded too, so that a partner
    // that stops just before the end of a window does not bias it.
    assign apply           = window_end && !window_bad_next && !pattern_word;

    assign even_up    = apply && level_enable && final_even > level_limit;
    assign even_down  = apply && level_enable && final_even < -level_limit;
    assign odd_up     = apply && level_enable && final_odd > level_limit;
    assign odd_down   = apply && level_enable && final_odd < -level_limit;
    assign tap_up     = apply && tap_enable && final_tap > equaliser_limit;
    assign tap_down   = apply && tap_enable && final_tap < -equaliser_limit;
    assign boost_up   = apply && boost_enable && final_boost > equaliser_limit;
    assign boost_down = apply && boost_enable && final_boost < -equaliser_limit;

    assign step_up   = {boost_up && boost != 4'd15, tap_up && tap != 6'sd31,
                        odd_up && level_odd != 6'd63, even_up && level_even != 6'd63};
    assign step_down = {boost_down && boost != 4'd0, tap_down && tap != -6'sd31,
                        odd_down && level_odd != 6'd0, even_down && level_even != 6'd0};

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
            discarded         <= window_end && !apply;
            level_ramping     <= 1'b0;
            equaliser_ramping <= 1'b0;
            pinned            <= '0;

            if (enable) begin
                // level
                if (even_up) begin
                    if (level_even == 6'd63) pinned[0] <= 1'b1;
                    else level_even <= level_even + 6'd1;
                end else if (even_down) begin
                    if (level_even == 6'd0) pinned[0] <= 1'b1;
                    else level_even <= level_even - 6'd1;
                end
                if (odd_up) begin
                    if (level_odd == 6'd63) pinned[1] <= 1'b1;
                    else level_odd <= level_odd + 6'd1;
                end else if (odd_down) begin
                    if (level_odd == 6'd0) pinned[1] <= 1'b1;
                    else level_odd <= level_odd - 6'd1;
                end

                // tap
                if (tap_up) begin
                    if (tap == 6'sd31) pinned[2] <= 1'b1;
                    else tap <= tap + 6'sd1;
                end else if (tap_down) begin
                    if (tap == -6'sd31) pinned[2] <= 1'b1;
                    else tap <= tap - 6'sd1;
                end

                // boost
                if (boost_up) begin
                    if (boost == 4'd15) pinned[3] <= 1'b1;
                    else boost <= boost + 4'd1;
                end else if (boost_down) begin
                    if (boost == 4'd0) pinned[3] <= 1'b1;
                    else boost <= boost - 4'd1;
                end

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

    function automatic logic signed [5:0] clamp_tap(input logic [15:0] value);
        logic signed [15:0] signed_value;
        signed_value = value;
        if (signed_value > 16'sd31)       clamp_tap = 6'sd31;
        else if (signed_value < -16'sd31) clamp_tap = -6'sd31;
        else                              clamp_tap = signed_value[5:0];
    endfunction

endmodule
