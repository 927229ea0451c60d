`timescale 1ns / 1ps

module rx_gearbox_test;

    localparam int WORDS = 64;

    logic        clk_word = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  dout = '0;
    logic [7:0]  eout = '0;
    logic        clk_core;
    logic [15:0] data_word;
    logic [15:0] error_word;

    logic [7:0]  sent_data  [WORDS];
    logic [7:0]  sent_error [WORDS];
    logic [15:0] got_data   [$];
    logic [15:0] got_error  [$];
    int          failures = 0;

    rx_gearbox dut (.*);

    always #2.5 clk_word = ~clk_word;

    // The deserialiser launches on the falling edge. Each word is driven unknown for 1 ns around
    // that edge, so a gearbox that captured on the falling edge would take an unknown value.
    initial begin
        for (int k = 0; k < WORDS; k++) begin
            sent_data[k]  = 8'(k * 37 + 11) ^ 8'(k >> 2);
            sent_error[k] = 8'(k * 53 + 200);
        end
        repeat (2) @(negedge clk_word);
        rst_n = 1'b1;
        for (int k = 0; k < WORDS; k++) begin
            @(negedge clk_word);
            dout = 'x;
            eout = 'x;
            #0.5;
            dout = sent_data[k];
            eout = sent_error[k];
            #4.0;
            dout = 'x;
            eout = 'x;
        end
    end

    always @(posedge clk_core) begin
        #0.1;
        if (rst_n) begin
            got_data.push_back(data_word);
            got_error.push_back(error_word);
        end
    end

    // clk_core is clk_word divided by two
    real last_rise = 0.0;
    always @(posedge clk_core) begin
        if (last_rise > 0.0 && ($realtime - last_rise) != 10.0) begin
            $display("clk_core period %0.3f ns, not 10 ns", $realtime - last_rise);
            failures++;
        end
        last_rise = $realtime;
    end

    initial begin
        int start;
        int checked;
        bit found;
        #((WORDS + 4) * 5.0);

        // the first word that holds two whole sent words fixes the alignment
        found = 1'b0;
        start = 0;
        foreach (got_data[n]) begin
            if (!found && !$isunknown(got_data[n])) begin
                for (int k = 0; k + 1 < WORDS; k++)
                    if (!found && got_data[n] == {sent_data[k + 1], sent_data[k]}) begin
                        start = k - 2 * n;
                        found = 1'b1;
                    end
            end
        end
        if (!found) begin
            $display("no received word matches two consecutive sent words");
            failures++;
        end

        // bit 0 is the oldest and eout keeps the order of dout
        checked = 0;
        foreach (got_data[n]) begin
            int k;
            k = start + 2 * n;
            if (k >= 0 && k + 1 < WORDS) begin
                if (got_data[n] !== {sent_data[k + 1], sent_data[k]}) begin
                    $display("data word %0d is %h, expected %h", n, got_data[n], {sent_data[k + 1], sent_data[k]});
                    failures++;
                end
                if (got_error[n] !== {sent_error[k + 1], sent_error[k]}) begin
                    $display("error word %0d is %h, expected %h", n, got_error[n], {sent_error[k + 1], sent_error[k]});
                    failures++;
                end
                checked++;
            end
        end
        if (checked < WORDS / 2 - 4) begin
            $display("only %0d words checked", checked);
            failures++;
        end

        $display("gearbox words checked = %0d", checked);
        if (failures != 0) $fatal(1, "FAIL rx_gearbox, %0d failures", failures);
        $display("PASS rx_gearbox");
        $finish;
    end

    // watchdog
    initial begin
        #1us;
        $fatal(1, "FAIL rx_gearbox, no result after 1 us");
    end

endmodule
