module rx_offset_cal (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              start,
    input  logic [11:0]       samples,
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

    typedef enum logic [2:0] {
        WAIT,
        SETTLE,
        MEASURE,
        TALLY,
        DECIDE,
        COMPARE,
        CHOOSE
    } step_t;

    localparam logic signed [7:0] TOP    = 8'sd63;
    localparam logic signed [7:0] BOTTOM = -8'sd63;

    step_t              step;
    logic [1:0]         slicer;
    logic               rail_check;
    logic signed [7:0]  low;
    logic signed [7:0]  high;
    logic signed [7:0]  trial;
    logic [15:0]        countdown;
    logic [11:0]        remaining;
    logic               measuring;
    logic signed [4:0]  share;
    logic signed [13:0] balance;
    logic signed [13:0] balance_high;
    logic signed [13:0] balance_below;
    logic signed [14:0] nearness;
    logic signed [6:0]  codes [4];

    logic [7:0]         slicer_bits;
    logic [3:0]         slicer_ones;
    logic               at_most_half;
    logic signed [7:0]  low_next;
    logic signed [7:0]  high_next;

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

    // The balance is twice the ones less the samples, less one, so that a density of at most
    // one half is its sign.
    assign at_most_half = balance[13];
    assign low_next     = at_most_half ? low : trial + 8'sd1;
    assign high_next    = at_most_half ? trial : high;

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= WAIT;
            slicer        <= '0;
            rail_check    <= 1'b0;
            low           <= BOTTOM;
            high          <= TOP;
            trial         <= '0;
            countdown     <= '0;
            remaining     <= '0;
            measuring     <= 1'b0;
            share         <= '0;
            balance       <= '0;
            balance_high  <= '0;
            balance_below <= '0;
            nearness      <= '0;
            fail          <= '0;
            busy          <= 1'b0;
            done          <= 1'b0;
            for (int i = 0; i < 4; i++) codes[i] <= '0;
        end else if (start) begin
            step       <= SETTLE;
            slicer     <= '0;
            rail_check <= 1'b0;
            low        <= BOTTOM;
            high       <= TOP;
            trial      <= '0;
            countdown  <= settle;
            fail       <= '0;
            busy       <= 1'b1;
            done       <= 1'b0;
            for (int i = 0; i < 4; i++) codes[i] <= '0;
        end else begin
            done  <= 1'b0;
            share <= 5'({slicer_ones, 1'b0}) - 5'sd8;

            // register bus writes
            for (int i = 0; i < 4; i++)
                if (load[i]) codes[i] <= (load_value == -7'sd64) ? -7'sd63 : load_value;

            if (enable) begin
                case (step)
                    SETTLE: begin
                        codes[slicer] <= trial[6:0];
                        if (countdown == '0) begin
                            step      <= MEASURE;
                            remaining <= samples;
                            measuring <= 1'b0;
                            balance   <= -14'sd1;
                        end else begin
                            countdown <= countdown - 16'd1;
                        end
                    end

                    // each cycle brings 8 samples, whose share is added one cycle later
                    MEASURE: begin
                        measuring <= 1'b1;
                        if (measuring) balance <= balance + 14'(share);
                        if (remaining <= 12'd8) step <= TALLY;
                        else                    remaining <= remaining - 12'd8;
                    end

                    TALLY: begin
                        balance <= balance + 14'(share);
                        step    <= DECIDE;
                    end

                    DECIDE: begin
                        countdown <= settle;
                        step      <= SETTLE;
                        if (rail_check) begin
                            // +63, which the bisection never measures
                            balance_high <= balance;
                            if (at_most_half) begin
                                step <= COMPARE;
                            end else begin
                                codes[slicer] <= 7'sd63;
                                fail[slicer]  <= 1'b1;
                                next_slicer();
                            end
                        end else begin
                            low  <= low_next;
                            high <= high_next;
                            if (at_most_half) balance_high  <= balance;
                            else              balance_below <= balance;
                            if (high_next > low_next) begin
                                trial <= (low_next + high_next) >>> 1;
                            end else if (low_next == TOP) begin
                                trial      <= TOP;
                                rail_check <= 1'b1;
                            end else if (low_next == BOTTOM) begin
                                codes[slicer] <= BOTTOM[6:0];
                                fail[slicer]  <= 1'b1;
                                next_slicer();
                            end else begin
                                step <= COMPARE;
                            end
                        end
                    end

                    COMPARE: begin
                        nearness <= 15'(balance_high) + 15'(balance_below);
                        step     <= CHOOSE;
                    end

                    // nearest one half, a tie keeps the higher code
                    CHOOSE: begin
                        if (nearness >= -15'sd2) codes[slicer] <= low[6:0];
                        else                     codes[slicer] <= 7'(low - 8'sd1);
                        countdown <= settle;
                        step      <= SETTLE;
                        next_slicer();
                    end

                    default: ;
                endcase
            end
        end
    end

    task automatic next_slicer;
        rail_check <= 1'b0;
        low        <= BOTTOM;
        high       <= TOP;
        trial      <= '0;
        if (slicer == 2'd3) begin
            step <= WAIT;
            busy <= 1'b0;
            done <= 1'b1;
        end else begin
            slicer <= slicer + 2'd1;
        end
    endtask

endmodule
