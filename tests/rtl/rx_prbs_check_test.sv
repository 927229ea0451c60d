`timescale 1ns / 1ps

module rx_prbs_check_test;

    localparam int WORDS = 512;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        restart = 1'b0;
    logic        order31 = 1'b0;
    logic        counter_clear = 1'b0;
    logic        counter_hold = 1'b0;
    logic [15:0] word = '0;
    logic        lock;
    logic [15:0] error_count;
    logic [31:0] bit_count;

    logic [15:0] prbs7  [WORDS];
    logic [15:0] prbs31 [WORDS];
    int          failures = 0;

    rx_prbs_check dut (.*);

    always #5 clk = ~clk;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            $display("%s (lock %0d, errors %0d, bits %0d)", message, lock, error_count, bit_count);
            failures++;
        end
    endtask

    task automatic begin_case(input bit use31);
        @(negedge clk);
        order31       = use31;
        restart       = 1'b1;
        counter_clear = 1'b1;
        enable        = 1'b1;
        @(negedge clk);
        restart       = 1'b0;
        counter_clear = 1'b0;
    endtask

    task automatic send(input logic [15:0] value);
        word = value;
        @(negedge clk);
    endtask

    function automatic logic [15:0] reversed(input logic [15:0] value);
        for (int i = 0; i < 16; i++) reversed[i] = value[15 - i];
    endfunction

    initial begin
        int locked_at;
        int earlier;

        $readmemb("build/rtl/prbs7.txt", prbs7);
        $readmemb("build/rtl/prbs31.txt", prbs31);
        if ($isunknown(prbs7[WORDS - 1]) || $isunknown(prbs31[WORDS - 1]))
            $fatal(1, "FAIL rx_prbs_check, PRBS vectors missing");
        #12 rst_n = 1'b1;

        // PRBS7, clean: lock within the two words of history and 64 bits
        begin_case(1'b0);
        locked_at = -1;
        for (int n = 0; n < 64; n++) begin
            send(prbs7[n]);
            if (lock && locked_at < 0) locked_at = n;
        end
        check(locked_at >= 0 && locked_at <= 6, $sformatf("PRBS7 locked at word %0d", locked_at));
        check(error_count == 0, "PRBS7 counted errors");
        check(bit_count == 32'(16 * (63 - locked_at)), "PRBS7 bit count");

        // One bit wrong gives three errors (the bit and the two taps that read it) and clears lock.
        // The errors of a word are counted with the next word.
        send(prbs7[64] ^ 16'h0100);
        send(prbs7[65]);
        check(!lock, "PRBS7 kept lock on an error");
        for (int n = 66; n < 80; n++) send(prbs7[n]);
        check(error_count == 3, "PRBS7 single error not counted as three");
        check(lock, "PRBS7 did not lock again");

        // a stuck lane: each bit that closes seven zeros is an error, and lock stays clear
        earlier = error_count;
        for (int n = 0; n < 9; n++) send(16'h0000);
        check(!lock, "PRBS7 locked on zeros");
        check(error_count >= earlier + 128 - 6 && error_count <= earlier + 128 - 6 + 7,
              "PRBS7 zero run not counted");

        // PRBS31, clean, then one error
        begin_case(1'b1);
        locked_at = -1;
        for (int n = 0; n < 256; n++) begin
            send(prbs31[n]);
            if (lock && locked_at < 0) locked_at = n;
        end
        check(locked_at >= 0 && locked_at <= 6, $sformatf("PRBS31 locked at word %0d", locked_at));
        check(error_count == 0, "PRBS31 counted errors");
        send(prbs31[256] ^ 16'h0001);
        for (int n = 257; n < 300; n++) send(prbs31[n]);
        check(error_count == 3, "PRBS31 single error not counted as three");
        check(lock, "PRBS31 did not lock again");

        // a run of 31 zeros after lock
        earlier = error_count;
        for (int n = 0; n < 9; n++) send(16'h0000);
        check(!lock, "PRBS31 locked on zeros");
        check(error_count >= earlier + 128 - 30 && error_count <= earlier + 128 - 30 + 31,
              "PRBS31 zero run not counted");

        // a lane dead from the start never locks and counts nothing
        begin_case(1'b1);
        for (int n = 0; n < 64; n++) send(16'h0000);
        check(!lock && error_count == 0 && bit_count == 0, "dead lane reported");

        // wrong order, reversed bits and a stream of ones never lock
        begin_case(1'b1);
        for (int n = 0; n < WORDS; n++) begin
            send(prbs7[n]);
            check(!lock, "PRBS7 locked as PRBS31");
        end
        begin_case(1'b0);
        for (int n = 0; n < WORDS; n++) begin
            send(prbs31[n]);
            check(!lock, "PRBS31 locked as PRBS7");
        end
        begin_case(1'b0);
        for (int n = 0; n < 128; n++) begin
            send(reversed(prbs7[n]));
            check(!lock, "PRBS7 locked with reversed words");
        end
        begin_case(1'b1);
        for (int n = 0; n < 128; n++) begin
            send(reversed(prbs31[n]));
            check(!lock, "PRBS31 locked with reversed words");
        end
        begin_case(1'b1);
        for (int n = 0; n < 64; n++) begin
            send(16'hffff);
            check(!lock, "locked on ones");
        end

        // hold and clear
        begin_case(1'b1);
        for (int n = 0; n < 32; n++) send(prbs31[n]);
        counter_hold = 1'b1;
        earlier = bit_count;
        for (int n = 32; n < 40; n++) send(prbs31[n]);
        check(bit_count == earlier, "held counter moved");
        counter_hold = 1'b0;

        if (failures != 0) $fatal(1, "FAIL rx_prbs_check, %0d failures", failures);
        $display("PASS rx_prbs_check");
        $finish;
    end

    // watchdog
    initial begin
        #50us;
        $fatal(1, "FAIL rx_prbs_check, no result after 50 us");
    end

endmodule
