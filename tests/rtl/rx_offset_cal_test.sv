`timescale 1ns / 1ps

module rx_offset_cal_test;

    localparam int LATENCY = 4;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              enable = 1'b1;
    logic              start = 1'b0;
    logic [11:0]       samples = 12'd256;
    logic [15:0]       settle = 16'd16;
    logic [15:0]       data_word = '0;
    logic [15:0]       error_word = '0;
    logic [3:0]        load = '0;
    logic signed [6:0] load_value = '0;
    logic signed [6:0] code_de;
    logic signed [6:0] code_do;
    logic signed [6:0] code_ee;
    logic signed [6:0] code_eo;
    logic [3:0]        fail;
    logic              busy;
    logic              done;

    rx_offset_cal dut (.*);

    always #5 clk = ~clk;

    // comparators with known offsets in codes and a dither uniform over one code either side,
    // which makes the ones density over 256 samples exact
    real               offset [4];
    logic [3:0][6:0]   codes_seen [LATENCY];
    longint            cycle = 0;
    int                first_change [4];
    int                last_change  [4];
    logic [3:0][6:0]   previous;
    int                failures = 0;

    function automatic real dither(input longint sample);
        dither = -1.0 + (2.0 * real'((sample * 97) % 256) + 1.0) / 256.0;
    endfunction

    function automatic real seen(input int j);
        seen = real'($signed(codes_seen[LATENCY - 1][j]));
    endfunction

    always @(posedge clk) begin
        logic [3:0][6:0] now;
        now = {code_eo, code_ee, code_do, code_de};
        for (int d = LATENCY - 1; d > 0; d--) codes_seen[d] <= codes_seen[d - 1];
        codes_seen[0] <= now;
        for (int j = 0; j < 4; j++) begin
            if (now[j] != previous[j]) begin
                if (first_change[j] < 0) first_change[j] = int'(cycle);
                last_change[j] = int'(cycle);
            end
            previous[j] = now[j];
        end
        cycle <= cycle + 1;
    end

    always @(negedge clk) begin
        for (int i = 0; i < 8; i++) begin
            longint sample;
            sample = cycle * 8 + i;
            data_word[2 * i]      <= offset[0] - seen(0) + dither(sample) > 0.0;
            data_word[2 * i + 1]  <= offset[1] - seen(1) + dither(sample) > 0.0;
            error_word[2 * i]     <= offset[2] - seen(2) + dither(sample) > 0.0;
            error_word[2 * i + 1] <= offset[3] - seen(3) + dither(sample) > 0.0;
        end
    end

    task automatic begin_run(input real de, input real do_, input real ee, input real eo);
        offset[0] = de;
        offset[1] = do_;
        offset[2] = ee;
        offset[3] = eo;
        pulse_start();
    endtask

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);

        // the start clears every code, which is not a step of the search
        for (int j = 0; j < 4; j++) begin
            first_change[j] = -1;
            last_change[j]  = -1;
        end
    endtask

    task automatic finish_run(input string name, input int de, input int do_, input int ee, input int eo,
                              input logic [3:0] expected_fail);
        int expected [4];
        int cycles;
        expected[0] = de;
        expected[1] = do_;
        expected[2] = ee;
        expected[3] = eo;
        cycles = 0;
        while (!done && cycles < 20000) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        if (cycles >= 20000) begin
            $display("%s: calibration did not finish", name);
            failures++;
        end
        if (code_de != expected[0] || code_do != expected[1] || code_ee != expected[2] || code_eo != expected[3]) begin
            $display("%s: codes %0d %0d %0d %0d, expected %0d %0d %0d %0d", name, code_de, code_do, code_ee, code_eo,
                     expected[0], expected[1], expected[2], expected[3]);
            failures++;
        end
        if (fail != expected_fail) begin
            $display("%s: fail flags %b, expected %b", name, fail, expected_fail);
            failures++;
        end
        if (busy) begin
            $display("%s: still busy", name);
            failures++;
        end

        // one slicer at a time, in the order de, do, ee, eo
        for (int j = 0; j < 3; j++) begin
            if (first_change[j + 1] >= 0 && last_change[j] >= first_change[j + 1]) begin
                $display("%s: slicer %0d changed after slicer %0d started", name, j, j + 1);
                failures++;
            end
        end
        $display("%s: codes %0d %0d %0d %0d, fail %b, %0d cycles", name, code_de, code_do, code_ee, code_eo, fail, cycles);
    endtask

    initial begin
        for (int d = 0; d < LATENCY; d++) codes_seen[d] = '0;
        previous = '0;
        #12 rst_n = 1'b1;

        // both signs, a tie, and +63 reached without a rail
        begin_run(20.3, -37.6, 0.5, 62.8);
        finish_run("offsets", 20, -38, 1, 63, 4'b0000);

        // -63 reached without a rail, both rails, a tie at zero, twice the samples
        samples = 12'd512;
        begin_run(-62.6, 70.0, -70.0, -0.5);
        finish_run("rails", -63, 63, -63, 0, 4'b0110);
        samples = 12'd256;

        // a restart during the second slicer starts again from the first, with every code at 0
        begin_run(-5.8, 9.2, 30.1, -12.4);
        while (first_change[1] < 0) @(posedge clk);
        pulse_start();
        if ({code_de, code_do, code_ee, code_eo} != '0) begin
            $display("restart left codes %0d %0d %0d %0d", code_de, code_do, code_ee, code_eo);
            failures++;
        end
        finish_run("restart", -6, 9, 30, -12, 4'b0000);

        // a held clock enable stops the search
        begin_run(3.3, 3.3, 3.3, 3.3);
        repeat (40) @(negedge clk);
        enable = 1'b0;
        begin
            logic [27:0] held;
            held = {code_de, code_do, code_ee, code_eo};
            repeat (2000) @(negedge clk);
            if (held != {code_de, code_do, code_ee, code_eo} || !busy) begin
                $display("the search moved with its enable low");
                failures++;
            end
        end
        enable = 1'b1;
        finish_run("enable", 3, 3, 3, 3, 4'b0000);

        if (failures != 0) $fatal(1, "FAIL rx_offset_cal, %0d failures", failures);
        $display("PASS rx_offset_cal");
        $finish;
    end

    // watchdog
    initial begin
        #200us;
        $fatal(1, "FAIL rx_offset_cal, no result after 200 us");
    end

endmodule
