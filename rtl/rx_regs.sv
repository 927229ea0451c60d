module rx_regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [5:0]        reg_addr,
    input  logic [15:0]       reg_wdata,
    input  logic              reg_we,
    output logic [15:0]       reg_rdata,

    output logic              restart,
    output logic              skip_calibration,
    output logic              level_loop,
    output logic              tap_loop,
    output logic              boost_loop,
    output logic              prbs31,
    output logic              counter_clear,
    output logic              counter_hold,

    output logic [15:0]       charge_time,
    output logic [15:0]       calibration_timeout,
    output logic [15:0]       level_timeout,
    output logic [15:0]       train_timeout,
    output logic [15:0]       lock_timeout,
    output logic [15:0]       wake_wait,
    output logic [15:0]       wake_window,
    output logic [15:0]       settle_updates,
    output logic [11:0]       calibration_samples,
    output logic [15:0]       calibration_settle,
    output logic [11:0]       train_period,
    output logic [11:0]       track_period,
    output logic [15:0]       level_threshold_train,
    output logic [15:0]       level_threshold_track,
    output logic [15:0]       equaliser_threshold_train,
    output logic [15:0]       equaliser_threshold_track,

    output logic [3:0]        trim_load,
    output logic [3:0]        adapt_load,
    output logic [15:0]       load_value,

    input  logic [3:0]        state,
    input  logic              cal_done,
    input  logic              calibrating,
    input  logic              lock,
    input  logic              charge,
    input  logic              pd,
    input  logic [3:0]        cal_fail,
    input  logic [11:0]       alarm_set,
    input  logic              discarded,
    input  logic              signal_lost,
    input  logic signed [6:0] cal_de,
    input  logic signed [6:0] cal_do,
    input  logic signed [6:0] cal_ee,
    input  logic signed [6:0] cal_eo,
    input  logic [5:0]        level_even,
    input  logic [5:0]        level_odd,
    input  logic signed [5:0] tap,
    input  logic [3:0]        boost,
    input  logic signed [6:0] trim_ee,
    input  logic signed [6:0] trim_eo,
    input  logic [15:0]       error_count,
    input  logic [31:0]       bit_count
);

    localparam logic [5:0] CONTROL                   = 6'h00;
    localparam logic [5:0] STATUS                    = 6'h01;
    localparam logic [5:0] CALIBRATION_FAIL          = 6'h02;
    localparam logic [5:0] ALARMS                    = 6'h03;
    localparam logic [5:0] CAL_DE                    = 6'h04;
    localparam logic [5:0] CAL_DO                    = 6'h05;
    localparam logic [5:0] CAL_EE                    = 6'h06;
    localparam logic [5:0] CAL_EO                    = 6'h07;
    localparam logic [5:0] LEVEL_EVEN                = 6'h08;
    localparam logic [5:0] LEVEL_ODD                 = 6'h09;
    localparam logic [5:0] TAP                       = 6'h0a;
    localparam logic [5:0] BOOST                     = 6'h0b;
    localparam logic [5:0] TRIM_EE                   = 6'h0c;
    localparam logic [5:0] TRIM_EO                   = 6'h0d;
    localparam logic [5:0] CHARGE_TIME               = 6'h10;
    localparam logic [5:0] CALIBRATION_TIMEOUT       = 6'h11;
    localparam logic [5:0] LEVEL_TIMEOUT             = 6'h12;
    localparam logic [5:0] TRAIN_TIMEOUT             = 6'h13;
    localparam logic [5:0] LOCK_TIMEOUT              = 6'h14;
    localparam logic [5:0] WAKE_WAIT                 = 6'h15;
    localparam logic [5:0] WAKE_WINDOW               = 6'h16;
    localparam logic [5:0] SETTLE_UPDATES            = 6'h17;
    localparam logic [5:0] CALIBRATION_SAMPLES       = 6'h18;
    localparam logic [5:0] CALIBRATION_SETTLE        = 6'h19;
    localparam logic [5:0] TRAIN_PERIOD              = 6'h1a;
    localparam logic [5:0] TRACK_PERIOD              = 6'h1b;
    localparam logic [5:0] LEVEL_THRESHOLD_TRAIN     = 6'h1c;
    localparam logic [5:0] LEVEL_THRESHOLD_TRACK     = 6'h1d;
    localparam logic [5:0] EQUALISER_THRESHOLD_TRAIN = 6'h1e;
    localparam logic [5:0] EQUALISER_THRESHOLD_TRACK = 6'h1f;
    localparam logic [5:0] ERROR_COUNT               = 6'h20;
    localparam logic [5:0] BIT_COUNT_LOW             = 6'h21;
    localparam logic [5:0] BIT_COUNT_HIGH            = 6'h22;
    localparam logic [5:0] DISCARDED_WINDOWS         = 6'h23;

    logic [11:0] alarms;
    logic [15:0] discarded_windows;
    logic [15:0] read_value;
    logic [15:0] bit_count_low;
    logic [15:0] bit_count_high;

    logic [63:0] write_to;

    assign write_to = reg_we ? 64'd1 << reg_addr : 64'd0;

    // code writes go to the blocks that hold the codes
    // twelve-bit counts
    function automatic logic [11:0] twelve_bits(input logic [15:0] written);
        twelve_bits = (written > 16'd4095) ? 12'd4095 : written[11:0];
    endfunction

    assign load_value = reg_wdata;
    assign trim_load  = {write_to[CAL_EO], write_to[CAL_EE], write_to[CAL_DO], write_to[CAL_DE]};
    assign adapt_load = {write_to[BOOST], write_to[TAP], write_to[LEVEL_ODD], write_to[LEVEL_EVEN]};

    // control and configuration
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart                   <= 1'b0;
            skip_calibration          <= 1'b0;
            level_loop                <= 1'b1;
            tap_loop                  <= 1'b1;
            boost_loop                <= 1'b1;
            prbs31                    <= 1'b1;
            counter_clear             <= 1'b0;
            counter_hold              <= 1'b0;
            charge_time               <= 16'd500;
            calibration_timeout       <= 16'd4096;
            level_timeout             <= 16'd2048;
            train_timeout             <= 16'd8192;
            lock_timeout              <= 16'd256;
            wake_wait                 <= 16'd32;
            wake_window               <= 16'd313;
            settle_updates            <= 16'd4;
            calibration_samples       <= 12'd256;
            calibration_settle        <= 16'd16;
            train_period              <= 12'd256;
            track_period              <= 12'd1024;
            level_threshold_train     <= 16'd64;
            level_threshold_track     <= 16'd256;
            equaliser_threshold_train <= 16'd128;
            equaliser_threshold_track <= 16'd512;
        end else begin
            restart       <= write_to[CONTROL] && reg_wdata[0];
            counter_clear <= write_to[CONTROL] && reg_wdata[6];
            if (write_to[CONTROL]) begin
                skip_calibration <= reg_wdata[1];
                level_loop       <= reg_wdata[2];
                tap_loop         <= reg_wdata[3];
                boost_loop       <= reg_wdata[4];
                prbs31           <= reg_wdata[5];
                counter_hold     <= reg_wdata[7];
            end
            if (write_to[CHARGE_TIME])               charge_time               <= reg_wdata;
            if (write_to[CALIBRATION_TIMEOUT])       calibration_timeout       <= reg_wdata;
            if (write_to[LEVEL_TIMEOUT])             level_timeout             <= reg_wdata;
            if (write_to[TRAIN_TIMEOUT])             train_timeout             <= reg_wdata;
            if (write_to[LOCK_TIMEOUT])              lock_timeout              <= reg_wdata;
            if (write_to[WAKE_WAIT])                 wake_wait                 <= reg_wdata;
            if (write_to[WAKE_WINDOW])               wake_window               <= reg_wdata;
            if (write_to[SETTLE_UPDATES])            settle_updates            <= reg_wdata;
            if (write_to[CALIBRATION_SAMPLES])       calibration_samples       <= twelve_bits(reg_wdata);
            if (write_to[CALIBRATION_SETTLE])        calibration_settle        <= reg_wdata;
            if (write_to[TRAIN_PERIOD])              train_period              <= twelve_bits(reg_wdata);
            if (write_to[TRACK_PERIOD])              track_period              <= twelve_bits(reg_wdata);
            if (write_to[LEVEL_THRESHOLD_TRAIN])     level_threshold_train     <= reg_wdata;
            if (write_to[LEVEL_THRESHOLD_TRACK])     level_threshold_track     <= reg_wdata;
            if (write_to[EQUALISER_THRESHOLD_TRAIN]) equaliser_threshold_train <= reg_wdata;
            if (write_to[EQUALISER_THRESHOLD_TRACK]) equaliser_threshold_track <= reg_wdata;
        end
    end

    // sticky alarms, written with ones to clear
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            alarms            <= '0;
            discarded_windows <= '0;
        end else begin
            alarms <= (alarms & ~(write_to[ALARMS] ? reg_wdata[11:0] : 12'd0)) | alarm_set;
            if (counter_clear)                discarded_windows <= '0;
            else if (discarded && ~&discarded_windows) discarded_windows <= discarded_windows + 16'd1;
        end
    end

    assign bit_count_low  = bit_count[15:0];
    assign bit_count_high = bit_count[31:16];

    // read data
    always_comb begin
        case (reg_addr)
            CONTROL:                   read_value = {8'd0, counter_hold, 1'b0, prbs31, boost_loop, tap_loop,
                                                     level_loop, skip_calibration, 1'b0};
            STATUS:                    read_value = {5'd0, signal_lost, cal_fail != 4'd0, pd, charge, lock,
                                                     calibrating, cal_done, state};
            CALIBRATION_FAIL:          read_value = {12'd0, cal_fail};
            ALARMS:                    read_value = {4'd0, alarms};
            CAL_DE:                    read_value = 16'(cal_de);
            CAL_DO:                    read_value = 16'(cal_do);
            CAL_EE:                    read_value = 16'(cal_ee);
            CAL_EO:                    read_value = 16'(cal_eo);
            LEVEL_EVEN:                read_value = {10'd0, level_even};
            LEVEL_ODD:                 read_value = {10'd0, level_odd};
            TAP:                       read_value = 16'(tap);
            BOOST:                     read_value = {12'd0, boost};
            TRIM_EE:                   read_value = 16'(trim_ee);
            TRIM_EO:                   read_value = 16'(trim_eo);
            CHARGE_TIME:               read_value = charge_time;
            CALIBRATION_TIMEOUT:       read_value = calibration_timeout;
            LEVEL_TIMEOUT:             read_value = level_timeout;
            TRAIN_TIMEOUT:             read_value = train_timeout;
            LOCK_TIMEOUT:              read_value = lock_timeout;
            WAKE_WAIT:                 read_value = wake_wait;
            WAKE_WINDOW:               read_value = wake_window;
            SETTLE_UPDATES:            read_value = settle_updates;
            CALIBRATION_SAMPLES:       read_value = {4'd0, calibration_samples};
            CALIBRATION_SETTLE:        read_value = calibration_settle;
            TRAIN_PERIOD:              read_value = {4'd0, train_period};
            TRACK_PERIOD:              read_value = {4'd0, track_period};
            LEVEL_THRESHOLD_TRAIN:     read_value = level_threshold_train;
            LEVEL_THRESHOLD_TRACK:     read_value = level_threshold_track;
            EQUALISER_THRESHOLD_TRAIN: read_value = equaliser_threshold_train;
            EQUALISER_THRESHOLD_TRACK: read_value = equaliser_threshold_track;
            ERROR_COUNT:               read_value = error_count;
            BIT_COUNT_LOW:             read_value = bit_count_low;
            BIT_COUNT_HIGH:            read_value = bit_count_high;
            DISCARDED_WINDOWS:         read_value = discarded_windows;
            default:                   read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;
    end

endmodule
