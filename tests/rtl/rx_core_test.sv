`timescale 1ns / 1ps

module rx_core_test;

    logic        clk_word = 1'b0;
    logic [7:0]  dout = '0;
    logic [7:0]  eout = '0;
    logic        rst_n = 1'b1;
    logic        idle = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        clk_core;
    logic [15:0] rx_word;
    logic        rx_valid;
    logic        cal_done;
    logic        lock;
    logic        pd;
    logic        rst;
    logic        charge;
    logic [3:0]  rs;
    logic [1:0]  cs;
    logic [1:0]  rd;
    logic [1:0]  peak;
    logic [5:0]  tap;
    logic [6:0]  trim_de;
    logic [6:0]  trim_do;
    logic [6:0]  trim_ee;
    logic [6:0]  trim_eo;

    rx_core dut (.*);

    localparam int CHARGE     = 0;
    localparam int CALIBRATE  = 1;
    localparam int LEVEL      = 2;
    localparam int LOCK       = 4;
    localparam int TRACK      = 5;
    localparam int IDLE       = 6;
    localparam int WAKE       = 7;
    localparam int WAKE_LEVEL = 8;
    localparam int HALT       = 10;

    int failures = 0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            $display("%0t: %s", $time, message);
            failures++;
        end
    endtask

    // Bench clock of 1.25 ns: clk_buf holds its dividers while pd or rst is high and releases
    // them 16 bench-clock cycles later, so clk_word stops and restarts without a runt edge.
    bit keep_clock = 1'b0;
    int released = 0;
    int word_edges = 0;

    initial forever begin
        #2.5;
        if (rst || (pd && !keep_clock)) begin
            clk_word = 1'b0;
            released = 0;
        end else if (released < 8) begin
            released++;
        end else begin
            clk_word = ~clk_word;
            if (clk_word) word_edges++;
        end
    end

    // Slicers with known offsets in mV, a DAC of 4 mV a code and a dither of +-4 mV. The partner
    // sends PRBS31 at +-100 mV once cal_done is set and holds electrical idle before.
    real         offset_data  [2] = '{9.2, -14.8};
    real         offset_error [2] = '{6.4, -21.2};
    logic [30:0] source = 31'h1;
    int unsigned noise_state = 32'd777;

    function automatic real code_mv(input logic [6:0] trim);
        code_mv = 4.0 * (trim[6] ? -real'(trim[5:0]) : real'(trim[5:0]));
    endfunction

    function automatic real dither();
        noise_state = noise_state * 32'd1103515245 + 32'd12345;
        dither = -4.0 + 8.0 * real'(noise_state[30:16]) / 32768.0;
    endfunction

    always @(negedge clk_word) begin
        for (int b = 0; b < 8; b++) begin
            real  y;
            logic next;
            int   half;
            half = b % 2;
            next = source[30] ^ source[27];
            if (cal_done) source = {source[29:0], next};
            y = cal_done ? (next ? 100.0 : -100.0) : 0.0;
            dout[b] <= y + offset_data[half] + dither() > code_mv(half == 0 ? trim_de : trim_do);
            eout[b] <= y + offset_error[half] + dither() > code_mv(half == 0 ? trim_ee : trim_eo);
        end
    end

    // register bus
    task automatic write(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk_core);
        reg_addr  = address;
        reg_wdata = value;
        reg_we    = 1'b1;
        @(negedge clk_core);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [15:0] value);
        @(negedge clk_core);
        reg_addr = address;
        @(negedge clk_core);
        value = reg_rdata;
    endtask

    function automatic int signed_value(input logic [15:0] value);
        signed_value = int'($signed(value));
    endfunction

    task automatic wait_state(input int wanted, input int limit_us, input string name);
        int waited;
        waited = 0;
        while (int'(dut.state) != wanted && waited < limit_us * 10) begin
            #100;
            waited++;
        end
        check(int'(dut.state) == wanted, $sformatf("%s: state %0d, not %0d", name, dut.state, wanted));
    endtask

    function automatic logic [34:0] codes();
        codes = {rs, cs, rd, peak, tap, trim_de, trim_do, trim_ee, trim_eo};
    endfunction

    // bank settings from the CTLE code table itself
    logic [9:0] table_banks [16];

    task automatic read_table;
        int file;
        int code;
        int values [4];
        string line;
        file = $fopen("spice/ctle_codes.csv", "r");
        if (file == 0) $fatal(1, "FAIL rx_core, spice/ctle_codes.csv not readable");
        void'($fgets(line, file));
        for (int n = 0; n < 16; n++) begin
            if ($fscanf(file, "%d,%d,%d,%d,%d\n", code, values[0], values[1], values[2], values[3]) != 5)
                $fatal(1, "FAIL rx_core, spice/ctle_codes.csv row %0d not read", n);
            table_banks[code] = {4'(values[0]), 2'(values[1]), 2'(values[2]), 2'(values[3])};
        end
        $fclose(file);
    endtask

    real released_at;
    real charge_fell_at;
    always @(negedge charge) charge_fell_at = $realtime;

    initial begin
        logic [15:0] value;
        logic [34:0] held;
        int          edges;

        read_table();
        #1 rst_n = 1'b0;

        // during reset the lane is told to run, its dividers are held and charge is high
        #50;
        check(pd === 1'b0 && rst === 1'b1 && charge === 1'b1, "reset does not leave a running lane");
        rst_n = 1'b1;
        released_at = $realtime;

        // power-up: charge for 80 us, then calibration, adaptation, lock and tracking
        wait_state(CALIBRATE, 100, "power-up");
        check(charge_fell_at - released_at >= 80000.0 && charge_fell_at - released_at <= 80300.0,
              $sformatf("charge high for %0.1f ns after reset", charge_fell_at - released_at));
        check(!charge && !cal_done, "charge or cal_done wrong in calibration");
        wait_state(TRACK, 1500, "training");
        check(cal_done && lock && rx_valid && !charge && !pd, "tracking without cal_done, lock or valid words");

        // calibration found each offset and dLev each half's one level
        read(6'h04, value);
        check(signed_value(value) == 2 && code_mv(trim_de) == 8.0, $sformatf("trim de %0d", signed_value(value)));
        read(6'h05, value);
        check(signed_value(value) == -4 && code_mv(trim_do) == -16.0, $sformatf("trim do %0d", signed_value(value)));
        read(6'h06, value);
        check(signed_value(value) == 2, $sformatf("trim ee %0d", signed_value(value)));
        read(6'h07, value);
        check(signed_value(value) == -5, $sformatf("trim eo %0d", signed_value(value)));
        read(6'h08, value);
        check(value >= 24 && value <= 26, $sformatf("dLev even %0d", value));
        check(code_mv(trim_ee) == 4.0 * real'(2 + int'(value)), "trim_ee is not cal + dLev");
        read(6'h09, value);
        check(value >= 24 && value <= 26, $sformatf("dLev odd %0d", value));
        check(code_mv(trim_eo) == 4.0 * real'(-5 + int'(value)), "trim_eo is not cal + dLev");
        read(6'h02, value);
        check(value == 0, "calibration fail flags set");
        read(6'h20, value);
        check(value == 0, $sformatf("%0d PRBS errors", value));

        // every code is readable and writable with the loops off, and the boost code decodes
        // through the table
        write(6'h00, 16'h0020);
        write(6'h0a, 16'hfffb);
        write(6'h0b, 16'd3);
        write(6'h04, 16'hffc2);
        write(6'h08, 16'd40);
        repeat (3) @(negedge clk_core);
        read(6'h0a, value);
        check(signed_value(value) == -5 && tap == 6'b100101, "tap not written");
        read(6'h0b, value);
        check(value == 3 && {rs, cs, rd, peak} == table_banks[3], "boost not decoded through the table");
        read(6'h04, value);
        check(signed_value(value) == -62 && trim_de == 7'b1111110, "trim de not written");
        read(6'h0c, value);
        check(signed_value(value) == 42, "trim ee sum not readable");
        for (int code = 0; code < 16; code++) begin
            write(6'h0b, 16'(code));
            repeat (2) @(negedge clk_core);
            check({rs, cs, rd, peak} == table_banks[code], $sformatf("boost code %0d decoded wrongly", code));
        end
        write(6'h04, 16'd2);
        write(6'h08, 16'd25);
        write(6'h0a, 16'd0);
        write(6'h0b, 16'd8);
        write(6'h00, 16'h003c);

        // idle with the clock kept running: codes frozen by the enables, writes ignored
        keep_clock = 1'b1;
        idle = 1'b1;
        wait_state(IDLE, 1, "idle entry");
        #10;
        check(pd && !charge && !lock, "idle without pd, or with charge or lock");
        held = codes();
        write(6'h0a, 16'd9);
        #20000;
        check(codes() == held, "codes moved in idle with the clock running");
        idle = 1'b0;
        #1;
        check(!pd, "pd not cleared by the idle pin");
        wait_state(WAKE_LEVEL, 5, "wake");
        read(6'h0a, value);
        check(value == 0, "a code write in idle was taken");
        keep_clock = 1'b0;

        // idle with the clock stopped, and wake from held codes
        wait_state(TRACK, 60, "wake window");
        idle = 1'b1;
        wait (pd);
        held = codes();
        #20000;
        check(!clk_word && codes() == held && int'(dut.state) == IDLE, "lane not held in idle");
        idle = 1'b0;
        #1;
        check(!pd && !clk_word, "pd not cleared with the clock stopped");
        edges = word_edges;
        fork
            while (word_edges < edges + 64) begin
                @(posedge clk_word);
                check(codes() == held && (int'(dut.state) == IDLE || int'(dut.state) == WAKE),
                      "codes enabled within 64 clk_word cycles of wake");
            end
            begin
                repeat (8) @(posedge clk_core);
                write(6'h0a, 16'd7);
            end
        join
        wait_state(WAKE_LEVEL, 1, "wake after 64 clk_word cycles");
        read(6'h0a, value);
        check(value == 0, "a code write within 64 clk_word cycles of wake was taken");
        check(cal_done && trim_de == held[27:21] && trim_do == held[20:14], "calibration run again on wake");
        wait_state(TRACK, 60, "wake window");
        check(lock && cal_done, "no lock after wake");

        // a restart calibrates with the lane's tap at 0 and keeps the trained tap for adaptation
        write(6'h10, 16'd2);
        write(6'h0a, 16'd9);
        write(6'h00, 16'h003d);
        wait_state(CALIBRATE, 5, "restart");
        check(!cal_done, "cal_done kept through a restart");
        repeat (4) @(negedge clk_core);
        read(6'h0a, value);
        check(tap == 6'd0 && value == 9, $sformatf("tap %b driven while calibrating, or tap code %0d lost", tap, value));

        // idle during calibration restarts it from the first slicer
        while (dut.offset_cal.slicer != 2'd1) @(negedge clk_core);
        check(tap == 6'd0, "tap driven while calibrating");
        repeat (100) @(negedge clk_core);
        idle = 1'b1;
        wait (pd);
        #5000;
        idle = 1'b0;
        wait_state(CALIBRATE, 5, "wake into calibration");
        repeat (4) @(negedge clk_core);
        check(dut.offset_cal.slicer == 2'd0 && dut.offset_cal.busy, "calibration not restarted from de");
        wait_state(LEVEL, 200, "level after the restarted calibration");
        repeat (4) @(negedge clk_core);
        check(tap == 6'd9, $sformatf("tap %b, not the held 9, once adaptation runs", tap));
        wait_state(TRACK, 1500, "training after the restarted calibration");
        check(cal_done && lock, "no lock after the restarted calibration");

        // idle at reset release: charge and calibrate after wake
        idle  = 1'b1;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        wait (pd);
        check(!charge && !cal_done, "charge or cal_done set in idle after reset");
        #5000;
        idle = 1'b0;
        wait_state(CHARGE, 5, "wake after reset");
        check(charge, "charge low while charging");
        write(6'h10, 16'd2);
        wait_state(CALIBRATE, 5, "charge after wake");
        wait_state(TRACK, 1500, "training after wake from reset");
        check(cal_done && lock, "no lock after wake from reset");

        // a calibration time-out halts with an alarm, and a slicer beyond its range is flagged
        write(6'h11, 16'd1);
        write(6'h00, 16'h003d);
        wait_state(HALT, 5, "calibration time-out");
        read(6'h03, value);
        check(value[8] && !cal_done, "calibration time-out not flagged");
        write(6'h03, 16'h0100);
        read(6'h03, value);
        check(!value[8], "alarm not cleared");
        offset_error[1] = 300.0;
        write(6'h11, 16'd4096);
        write(6'h00, 16'h003d);
        wait_state(LEVEL, 200, "calibration with a slicer out of range");
        read(6'h02, value);
        check(value == 4'b1000 && trim_eo == 7'd63, $sformatf("rail flags %b", value[3:0]));

        if (failures != 0) $fatal(1, "FAIL rx_core, %0d failures", failures);
        $display("PASS rx_core");
        $finish;
    end

    // watchdog
    initial begin
        #2ms;
        $fatal(1, "FAIL rx_core, no result after 2 ms");
    end

endmodule
