module rx_core (
    input  logic        clk_word,
    input  logic [7:0]  dout,
    input  logic [7:0]  eout,
    input  logic        rst_n,
    input  logic        idle,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        clk_core,
    output logic [15:0] rx_word,
    output logic        rx_valid,
    output logic        cal_done,
    output logic        lock,
    output logic        pd,
    output logic        rst,
    output logic        charge,
    output logic [3:0]  rs,
    output logic [1:0]  cs,
    output logic [1:0]  rd,
    output logic [1:0]  peak,
    output logic [5:0]  tap,
    output logic [6:0]  trim_de,
    output logic [6:0]  trim_do,
    output logic [6:0]  trim_ee,
    output logic [6:0]  trim_eo
);

    `include "boost_table.svh"

    localparam logic [3:0] BOOST_RESET = 4'd8;

    logic [1:0]        reset_sync;
    logic              core_rst_n;
    logic [15:0]       data_word;
    logic [15:0]       error_word;

    logic              restart;
    logic              skip_calibration;
    logic              level_loop;
    logic              tap_loop;
    logic              boost_loop;
    logic              prbs31;
    logic              counter_clear;
    logic              counter_hold;
    logic [15:0]       charge_time;
    logic [15:0]       calibration_timeout;
    logic [15:0]       level_timeout;
    logic [15:0]       train_timeout;
    logic [15:0]       lock_timeout;
    logic [15:0]       wake_wait;
    logic [15:0]       wake_window;
    logic [15:0]       settle_updates;
    logic [11:0]       calibration_samples;
    logic [15:0]       calibration_settle;
    logic [11:0]       train_period;
    logic [11:0]       track_period;
    logic [15:0]       level_threshold_train;
    logic [15:0]       level_threshold_track;
    logic [15:0]       equaliser_threshold_train;
    logic [15:0]       equaliser_threshold_track;
    logic [3:0]        trim_load;
    logic [3:0]        adapt_load;
    logic [15:0]       load_value;

    logic [3:0]        state;
    logic              code_enable;
    logic              calibration_start;
    logic              calibration_run;
    logic              adapt_run;
    logic              adapt_restart;
    logic              equaliser_phase;
    logic              tracking;
    logic              checker_restart;
    logic [3:0]        timeouts;

    logic signed [6:0] cal_de;
    logic signed [6:0] cal_do;
    logic signed [6:0] cal_ee;
    logic signed [6:0] cal_eo;
    logic [3:0]        cal_fail;
    logic              calibrating;
    logic              calibration_done;

    logic [5:0]        level_even;
    logic [5:0]        level_odd;
    logic signed [5:0] tap_code;
    logic [3:0]        boost;
    logic              update;
    logic              level_ramping;
    logic              equaliser_ramping;
    logic              discarded;
    logic              signal_lost;
    logic [3:0]        pinned;

    logic              prbs_lock;
    logic [15:0]       error_count;
    logic [31:0]       bit_count;

    logic signed [6:0] error_even;
    logic signed [6:0] error_odd;
    logic              error_even_saturated;
    logic              error_odd_saturated;
    logic [11:0]       alarm_set;

    // The lane's dividers stop clk_word while rst is high, so rst follows the pin with no flop.
    assign rst = ~rst_n;

    rx_gearbox gearbox (
        .clk_word   (clk_word),
        .rst_n      (rst_n),
        .dout       (dout),
        .eout       (eout),
        .clk_core   (clk_core),
        .data_word  (data_word),
        .error_word (error_word)
    );

    // core reset, released on clk_core
    always_ff @(posedge clk_core or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    rx_regs regs (
        .clk                       (clk_core),
        .rst_n                     (core_rst_n),
        .reg_addr                  (reg_addr),
        .reg_wdata                 (reg_wdata),
        .reg_we                    (reg_we),
        .reg_rdata                 (reg_rdata),
        .restart                   (restart),
        .skip_calibration          (skip_calibration),
        .level_loop                (level_loop),
        .tap_loop                  (tap_loop),
        .boost_loop                (boost_loop),
        .prbs31                    (prbs31),
        .counter_clear             (counter_clear),
        .counter_hold              (counter_hold),
        .charge_time               (charge_time),
        .calibration_timeout       (calibration_timeout),
        .level_timeout             (level_timeout),
        .train_timeout             (train_timeout),
        .lock_timeout              (lock_timeout),
        .wake_wait                 (wake_wait),
        .wake_window               (wake_window),
        .settle_updates            (settle_updates),
        .calibration_samples       (calibration_samples),
        .calibration_settle        (calibration_settle),
        .train_period              (train_period),
        .track_period              (track_period),
        .level_threshold_train     (level_threshold_train),
        .level_threshold_track     (level_threshold_track),
        .equaliser_threshold_train (equaliser_threshold_train),
        .equaliser_threshold_track (equaliser_threshold_track),
        .trim_load                 (trim_load),
        .adapt_load                (adapt_load),
        .load_value                (load_value),
        .state                     (state),
        .cal_done                  (cal_done),
        .calibrating               (calibrating),
        .lock                      (lock),
        .charge                    (charge),
        .pd                        (pd),
        .cal_fail                  (cal_fail),
        .alarm_set                 (alarm_set),
        .discarded                 (discarded),
        .signal_lost               (signal_lost),
        .cal_de                    (cal_de),
        .cal_do                    (cal_do),
        .cal_ee                    (cal_ee),
        .cal_eo                    (cal_eo),
        .level_even                (level_even),
        .level_odd                 (level_odd),
        .tap                       (tap_code),
        .boost                     (boost),
        .trim_ee                   (error_even),
        .trim_eo                   (error_odd),
        .error_count               (error_count),
        .bit_count                 (bit_count)
    );

    rx_sequencer sequencer (
        .clk                 (clk_core),
        .rst_n               (core_rst_n),
        .pin_rst_n           (rst_n),
        .idle                (idle),
        .restart             (restart),
        .skip_calibration    (skip_calibration),
        .charge_time         (charge_time),
        .calibration_timeout (calibration_timeout),
        .level_timeout       (level_timeout),
        .train_timeout       (train_timeout),
        .lock_timeout        (lock_timeout),
        .wake_wait           (wake_wait),
        .wake_window         (wake_window),
        .settle_updates      (settle_updates),
        .calibration_done    (calibration_done),
        .update              (update),
        .level_ramping       (level_ramping),
        .equaliser_ramping   (equaliser_ramping),
        .prbs_lock           (prbs_lock),
        .state               (state),
        .pd                  (pd),
        .charge              (charge),
        .cal_done            (cal_done),
        .code_enable         (code_enable),
        .calibration_start   (calibration_start),
        .calibration_run     (calibration_run),
        .adapt_run           (adapt_run),
        .adapt_restart       (adapt_restart),
        .equaliser_phase     (equaliser_phase),
        .tracking            (tracking),
        .checker_restart     (checker_restart),
        .timeouts            (timeouts)
    );

    rx_offset_cal offset_cal (
        .clk        (clk_core),
        .rst_n      (core_rst_n),
        .enable     (calibration_run),
        .start      (calibration_start),
        .samples    (calibration_samples),
        .settle     (calibration_settle),
        .data_word  (data_word),
        .error_word (error_word),
        .load       (trim_load & {4{code_enable}}),
        .load_value (load_value[6:0]),
        .code_de    (cal_de),
        .code_do    (cal_do),
        .code_ee    (cal_ee),
        .code_eo    (cal_eo),
        .fail       (cal_fail),
        .busy       (calibrating),
        .done       (calibration_done)
    );

    rx_adapt #(
        .BOOST_RESET (BOOST_RESET)
    ) adapt (
        .clk                 (clk_core),
        .rst_n               (core_rst_n),
        .enable              (code_enable),
        .run                 (adapt_run),
        .restart             (adapt_restart),
        .clear_level         (calibration_start),
        .level_enable        (level_loop),
        .tap_enable          (tap_loop && equaliser_phase),
        .boost_enable        (boost_loop && equaliser_phase),
        .period              (tracking ? track_period : train_period),
        .level_threshold     (tracking ? level_threshold_track : level_threshold_train),
        .equaliser_threshold (tracking ? equaliser_threshold_track : equaliser_threshold_train),
        .data_word           (data_word),
        .error_word          (error_word),
        .load                (adapt_load & {4{code_enable}}),
        .load_value          (load_value),
        .level_even          (level_even),
        .level_odd           (level_odd),
        .tap                 (tap_code),
        .boost               (boost),
        .update              (update),
        .level_ramping       (level_ramping),
        .equaliser_ramping   (equaliser_ramping),
        .discarded           (discarded),
        .lost                (signal_lost),
        .pinned              (pinned)
    );

    rx_prbs_check prbs_check (
        .clk           (clk_core),
        .rst_n         (core_rst_n),
        .enable        (adapt_run),
        .restart       (checker_restart),
        .order31       (prbs31),
        .counter_clear (counter_clear),
        .counter_hold  (counter_hold),
        .word          (data_word),
        .lock          (prbs_lock),
        .error_count   (error_count),
        .bit_count     (bit_count)
    );

    // error slicer codes, calibration plus dLev
    function automatic logic signed [6:0] saturate(input logic signed [7:0] value);
        if (value > 8'sd63)       saturate = 7'sd63;
        else if (value < -8'sd63) saturate = -7'sd63;
        else                      saturate = value[6:0];
    endfunction

    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
        sign_magnitude = {value < 0, value < 0 ? 6'(-value) : value[5:0]};
    endfunction

    logic signed [7:0] sum_even;
    logic signed [7:0] sum_odd;

    assign sum_even             = 8'(cal_ee) + 8'(level_even);
    assign sum_odd              = 8'(cal_eo) + 8'(level_odd);
    assign error_even           = saturate(sum_even);
    assign error_odd            = saturate(sum_odd);
    assign error_even_saturated = sum_even > 8'sd63 || sum_even < -8'sd63;
    assign error_odd_saturated  = sum_odd > 8'sd63 || sum_odd < -8'sd63;

    assign alarm_set = {timeouts, 2'b00,
                        code_enable && error_odd_saturated, code_enable && error_even_saturated,
                        tracking ? pinned : 4'b0000};

    // lane controls
    // The tap is driven to 0 while calibration runs, because the other half's decisions are then
    // nearly constant and a trained tap would be trimmed into the data slicers.
    always_ff @(posedge clk_core or negedge core_rst_n) begin
        if (!core_rst_n) begin
            {rs, cs, rd, peak} <= boost_banks(BOOST_RESET);
            tap                <= '0;
            trim_de            <= '0;
            trim_do            <= '0;
            trim_ee            <= '0;
            trim_eo            <= '0;
        end else if (code_enable) begin
            {rs, cs, rd, peak} <= boost_banks(boost);
            tap                <= calibration_run ? 6'd0 : {tap_code < 0, tap_code < 0 ? 5'(-tap_code) : tap_code[4:0]};
            trim_de            <= sign_magnitude(cal_de);
            trim_do            <= sign_magnitude(cal_do);
            trim_ee            <= sign_magnitude(error_even);
            trim_eo            <= sign_magnitude(error_odd);
        end
    end

    assign rx_word  = data_word;
    assign rx_valid = adapt_run;

    // The checker holds its lock through idle and wake, and clears it only on the restart that
    // comes with the first cycle of WAKE_LEVEL, so lock is masked in that cycle.
    assign lock     = prbs_lock && adapt_run && !checker_restart;

endmodule
