module rx_offset_cal (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              start,
    input  logic [15:0]       samples,
    input  logic [15:0]       settle,
    input  logic [15:0]       data_word,
    input  logic [15:0]       error_word,
    input  logic [3:0]        load,
    input  logic signed [6:0] load_value,
    output logic signed [6:0] code_de,
    output logic signed [6:0] code_do,
    output logic signed [6:0] code_ee,
    output logic signed [6:0] code_eo,
    output logic [3:0]        fail,
    output logic              busy,
    output logic              done
);

    typedef enum logic [1:0] {
        WAIT,
        SETTLE,
        MEASURE,
        DECIDE
    } step_t;

    localparam logic signed [7:0] TOP    = 8'sd63;
    localparam logic signed [7:0] BOTTOM = -8'sd63;

    step_t             step;
    logic [1:0]        slicer;
    logic              rail_check;
    logic signed [7:0] low;
    logic signed [7:0] high;
    logic signed [7:0] trial;
    logic [15:0]       wait_count;
    logic [16:0]       taken;
    logic [16:0]       ones;
    logic [16:0]       ones_high;
    logic [16:0]       ones_below;
    logic signed [6:0] codes [4];

    logic [7:0]        slicer_bits;
    logic [3:0]        slicer_ones;
    logic [16:0]       taken_next;
    logic              at_most_half;
    logic signed [7:0] low_next;
    logic signed [7:0] high_next;
    logic [16:0]       ones_high_next;
    logic [16:0]       ones_below_next;
    logic [17:0]       distance_high;
    logic [17:0]       distance_below;
    logic              finished;
    logic              finished_fail;
    logic signed [6:0] finished_code;
    logic signed [6:0] low_code;
    logic signed [6:0] below_code;

    assign code_de = codes[0];
    assign code_do = codes[1];
    assign code_ee = codes[2];
    assign code_eo = codes[3];

    // samples of the slicer under search
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            case (slicer)
                2'd0:    slicer_bits[i] = data_word[2 * i];
                2'd1:    slicer_bits[i] = data_word[2 * i + 1];
                2'd2:    slicer_bits[i] = error_word[2 * i];
                default: slicer_bits[i] = error_word[2 * i + 1];
            endcase
        end
        slicer_ones = '0;
        for (int i = 0; i < 8; i++) slicer_ones = slicer_ones + 4'(slicer_bits[i]);
    end

    assign taken_next = taken + 17'd8;

    // bisection step
    assign at_most_half    = {ones, 1'b0} <= {1'b0, taken};
    assign low_next        = at_most_half ? low : trial + 8'sd1;
    assign high_next       = at_most_half ? trial : high;
    assign ones_high_next  = (at_most_half || rail_check) ? ones : ones_high;
    assign ones_below_next = at_most_half ? ones_below : ones;

    // nearest one half, a tie keeps the higher code
    assign distance_high  = {1'b0, taken} - {ones_high_next, 1'b0};
    assign distance_below = {ones_below_next, 1'b0} - {1'b0, taken};

    assign low_code   = low_next[6:0];
    assign below_code = 7'(low_next - 8'sd1);

    always_comb begin
        finished      = 1'b0;
        finished_fail = 1'b0;
        finished_code = low_code;
        if (rail_check) begin
            finished = 1'b1;
            if (!at_most_half) begin
                finished_fail = 1'b1;
                finished_code = 7'sd63;
            end else begin
                finished_code = (distance_high <= distance_below) ? 7'sd63 : 7'sd62;
            end
        end else if (high_next <= low_next && low_next != TOP) begin
            finished = 1'b1;
            if (low_next == BOTTOM) finished_fail = 1'b1;
            else if (distance_high > distance_below) finished_code = below_code;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= WAIT;
            slicer     <= '0;
            rail_check <= 1'b0;
            low        <= BOTTOM;
            high       <= TOP;
            trial      <= '0;
            wait_count <= '0;
            taken      <= '0;
            ones       <= '0;
            ones_high  <= '0;
            ones_below <= '0;
            fail       <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            for (int i = 0; i < 4; i++) codes[i] <= '0;
        end else if (start) begin
            step       <= SETTLE;
            slicer     <= '0;
            rail_check <= 1'b0;
            low        <= BOTTOM;
            high       <= TOP;
            trial      <= '0;
            wait_count <= '0;
            fail       <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            for (int i = 0; i < 4; i++) codes[i] <= '0;
        end else begin
            done <= 1'b0;

            // register bus writes
            for (int i = 0; i < 4; i++)
                if (load[i]) codes[i] <= (load_value == -7'sd64) ? -7'sd63 : load_value;

            if (enable) begin
                case (step)
                    SETTLE: begin
                        codes[slicer] <= trial[6:0];
                        if (wait_count >= settle) begin
                            step  <= MEASURE;
                            taken <= '0;
                            ones  <= '0;
                        end else begin
                            wait_count <= wait_count + 16'd1;
                        end
                    end

                    MEASURE: begin
                        taken <= taken_next;
                        ones  <= ones + 17'(slicer_ones);
                        if (taken_next >= {1'b0, samples}) step <= DECIDE;
                    end

                    DECIDE: begin
                        wait_count <= '0;
                        low        <= low_next;
                        high       <= high_next;
                        ones_high  <= ones_high_next;
                        ones_below <= ones_below_next;
                        step       <= SETTLE;
                        if (finished) begin
                            codes[slicer] <= finished_code;
                            fail[slicer]  <= finished_fail;
                            rail_check    <= 1'b0;
                            low           <= BOTTOM;
                            high          <= TOP;
                            trial         <= '0;
                            if (slicer == 2'd3) begin
                                step <= WAIT;
                                busy <= 1'b0;
                                done <= 1'b1;
                            end else begin
                                slicer <= slicer + 2'd1;
                            end
                        end else if (high_next > low_next) begin
                            trial <= (low_next + high_next) >>> 1;
                        end else begin
                            // the bisection ended at +63 without measuring it
                            trial      <= TOP;
                            rail_check <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
