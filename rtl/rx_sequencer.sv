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
    logic        settled;
    logic        window_up;
    logic        power_down;

    assign idle_seen = idle_sync[1];
    assign settled   = still >= settle_updates;
    assign window_up = window[19:4] >= wake_window;

    // Time-outs count units of 16 clk_core cycles from the state's first cycle.
    assign units = elapsed[19:4];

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
                    if (units >= charge_time) next = CALIBRATE;
                CALIBRATE:
                    if (skip_calibration || calibration_done) next = LEVEL;
                    else if (units >= calibration_timeout) begin
                        next        = HALT;
                        timeouts[0] = 1'b1;
                    end
                LEVEL:
                    if (settled) next = TRAIN;
                    else if (units >= level_timeout) begin
                        next        = TRAIN;
                        timeouts[1] = 1'b1;
                    end
                TRAIN:
                    if (settled) next = LOCK;
                    else if (units >= train_timeout) begin
                        next        = LOCK;
                        timeouts[2] = 1'b1;
                    end
                LOCK:
                    if (prbs_lock) next = TRACK;
                    else if (units >= lock_timeout) begin
                        next        = TRACK;
                        timeouts[3] = 1'b1;
                    end
                IDLE:
                    next = WAKE;
                WAKE:
                    // wake skips calibration only if it had completed
                    if (elapsed >= 20'(wake_wait)) begin
                        if (cal_done)         next = WAKE_LEVEL;
                        else if (charge_done) next = CALIBRATE;
                        else                  next = CHARGE;
                    end
                WAKE_LEVEL:
                    if (window_up) next = TRACK;
                    else if (settled) next = WAKE_TRAIN;
                    else if (units >= level_timeout) begin
                        next        = WAKE_TRAIN;
                        timeouts[1] = 1'b1;
                    end
                WAKE_TRAIN:
                    if (window_up) next = TRACK;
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

    // controls of the other blocks
    assign code_enable       = state != IDLE && state != WAKE;
    assign calibration_run   = state == CALIBRATE;
    assign calibration_start = calibration_run && first && !skip_calibration;
    assign adapt_run         = state == LEVEL || state == TRAIN || state == LOCK || state == TRACK
                             || state == WAKE_LEVEL || state == WAKE_TRAIN;
    assign adapt_restart     = adapt_run && first;
    assign equaliser_phase   = state == TRAIN || state == LOCK || state == TRACK || state == WAKE_TRAIN;
    assign tracking          = state == LOCK || state == TRACK;
    assign checker_restart   = (state == LEVEL || state == WAKE_LEVEL) && first;

endmodule
