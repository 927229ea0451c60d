module rx_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pin_rst_n,
    input  logic        idle,
    input  logic        restart,
    input  logic        skip_calibration,
    input  logic [15:0] charge_time,
    input  logic [15:0] calibration_timeout,
    input  logic [15:0] level_timeout,
    input  logic [15:0] train_timeout,
    input  logic [15:0] lock_timeout,
    input  logic [15:0] wake_wait,
    input  logic [15:0] wake_window,
    input  logic [15:0] settle_updates,
    input  logic        calibration_done,
    input  logic        update,
    input  logic        level_ramping,
    input  logic        equaliser_ramping,
    input  logic        prbs_lock,
    output logic [3:0]  state,
    output logic        pd,
    output logic        charge,
    output logic        cal_done,
    output logic        code_enable,
    output logic        calibration_start,
    output logic        calibration_run,
    output logic        adapt_run,
    output logic        adapt_restart,
    output logic        equaliser_phase,
    output logic        tracking,
    output logic        checker_restart,
    output logic [3:0]  timeouts
);

    localparam logic [3:0] CHARGE     = 4'd0;
    localparam logic [3:0] CALIBRATE  = 4'd1;
    localparam logic [3:0] LEVEL      = 4'd2;
    localparam logic [3:0] TRAIN      = 4'd3;
    localparam logic [3:0] LOCK       = 4'd4;
    localparam logic [3:0] TRACK      = 4'd5;
    localparam logic [3:0] IDLE       = 4'd6;
    localparam logic [3:0] WAKE       = 4'd7;
    localparam logic [3:0] WAKE_LEVEL = 4'd8;
    localparam logic [3:0] WAKE_TRAIN = 4'd9;
    localparam logic [3:0] HALT       = 4'd10;

    logic [1:0]  idle_sync;
    logic        idle_seen;
    logic [3:0]  next;
    logic        enter;
    logic        first;
    logic [19:0] elapsed;
    logic [15:0] units;
    logic [19:0] window;
    logic [15:0] still;
    logic        charge_done;
    logic [15:0] limit;
    logic        timed_out;
    logic        settled;
    logic        window_up;
    logic        waited;
    logic        expired;
    logic        stable;
    logic        window_over;
    logic        power_down;

    assign idle_seen = idle_sync[1];
    assign units     = elapsed[19:4];

    // time-out of the state
    always_comb begin
        case (state)
            CHARGE:            limit = charge_time;
            CALIBRATE:         limit = calibration_timeout;
            LEVEL, WAKE_LEVEL: limit = level_timeout;
            TRAIN:             limit = train_timeout;
            LOCK:              limit = lock_timeout;
            default:           limit = '1;
        endcase
    end

    // The comparisons are registered, and so ignored in a state's first cycle, where they still
    // belong to the state before. Time-outs count units of 16 clk_core cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timed_out <= 1'b0;
            settled   <= 1'b0;
            window_up <= 1'b0;
            waited    <= 1'b0;
        end else begin
            timed_out <= units >= limit;
            settled   <= still >= settle_updates;
            window_up <= window[19:4] >= wake_window;
            waited    <= elapsed >= 20'(wake_wait);
        end
    end

    assign expired   = timed_out && !first;
    assign stable    = settled && !first;
    assign window_over = window_up && !first;

    // next state
    always_comb begin
        next     = state;
        timeouts = '0;
        if (idle_seen) begin
            next = IDLE;
        end else if (restart && state != IDLE) begin
            next = CHARGE;
        end else begin
            case (state)
                CHARGE:
                    if (expired) next = CALIBRATE;
                CALIBRATE:
                    if (skip_calibration || calibration_done) next = LEVEL;
                    else if (expired) begin
                        next        = HALT;
                        timeouts[0] = 1'b1;
                    end
                LEVEL:
                    if (stable) next = TRAIN;
                    else if (expired) begin
                        next        = TRAIN;
                        timeouts[1] = 1'b1;
                    end
                TRAIN:
                    if (stable) next = LOCK;
                    else if (expired) begin
                        next        = LOCK;
                        timeouts[2] = 1'b1;
                    end
                LOCK:
                    if (prbs_lock) next = TRACK;
                    else if (expired) begin
                        next        = TRACK;
                        timeouts[3] = 1'b1;
                    end
                IDLE:
                    next = WAKE;
                WAKE:
                    // wake skips calibration only if it had completed
                    if (waited && !first) begin
                        if (cal_done)         next = WAKE_LEVEL;
                        else if (charge_done) next = CALIBRATE;
                        else                  next = CHARGE;
                    end
                WAKE_LEVEL:
                    if (window_over) next = TRACK;
                    else if (stable) next = WAKE_TRAIN;
                    else if (expired) begin
                        next        = WAKE_TRAIN;
                        timeouts[1] = 1'b1;
                    end
                WAKE_TRAIN:
                    if (window_over) next = TRACK;
                default: ;
            endcase
        end
    end

    assign enter = (next != state) || (restart && !idle_seen && state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            idle_sync <= '0;
        end else begin
            idle_sync <= {idle_sync[0], idle};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= CHARGE;
            first       <= 1'b1;
            elapsed     <= '0;
            window      <= '0;
            still       <= '0;
            charge_done <= 1'b0;
            cal_done    <= 1'b0;
        end else begin
            state <= next;
            first <= enter;

            // time in state
            if (enter)               elapsed <= '0;
            else if (~&elapsed)      elapsed <= elapsed + 20'd1;
            if (next == WAKE_LEVEL && state != WAKE_LEVEL) window <= '0;
            else if (~&window)       window <= window + 20'd1;

            // updates without a ramp
            if (enter || (update && (level_ramping || equaliser_ramping))) still <= '0;
            else if (update && !first && ~&still)                    still <= still + 16'd1;

            if (restart && !idle_seen && state != IDLE) begin
                charge_done <= 1'b0;
                cal_done    <= 1'b0;
            end else begin
                if (state == CHARGE && next == CALIBRATE) charge_done <= 1'b1;
                if (state == CALIBRATE && (calibration_done || skip_calibration)) cal_done <= 1'b1;
            end
        end
    end

    // The idle pin gates pd directly, so that deasserting it clears pd with no clock, because
    // clk_word stops while pd is high.
    always_ff @(posedge clk or negedge pin_rst_n) begin
        if (!pin_rst_n) power_down <= 1'b0;
        else            power_down <= next == IDLE;
    end

    assign pd = power_down & idle;

    always_ff @(posedge clk or negedge pin_rst_n) begin
        if (!pin_rst_n) charge <= 1'b1;
        else            charge <= next == CHARGE;
    end

    // Controls of the other blocks are registered from the next state, because each of them
    // fans out to hundreds of flops.
    function automatic logic carries_data(input logic [3:0] code);
        carries_data = code == LEVEL || code == TRAIN || code == LOCK || code == TRACK
                    || code == WAKE_LEVEL || code == WAKE_TRAIN;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_enable       <= 1'b1;
            calibration_run   <= 1'b0;
            calibration_start <= 1'b0;
            adapt_run         <= 1'b0;
            adapt_restart     <= 1'b0;
            equaliser_phase   <= 1'b0;
            tracking          <= 1'b0;
            checker_restart   <= 1'b0;
        end else begin
            code_enable       <= next != IDLE && next != WAKE;
            calibration_run   <= next == CALIBRATE;
            calibration_start <= enter && next == CALIBRATE && !skip_calibration;
            adapt_run         <= carries_data(next);
            adapt_restart     <= enter && carries_data(next);
            equaliser_phase   <= next == TRAIN || next == LOCK || next == TRACK || next == WAKE_TRAIN;
            tracking          <= next == LOCK || next == TRACK;
            checker_restart   <= enter && (next == LEVEL || next == WAKE_LEVEL);
        end
    end

endmodule
