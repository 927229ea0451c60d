`timescale 1ns / 1ps

module reset_test;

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

    bit clock_on = 1'b0;
    always #2.5 if (clock_on) clk_word = ~clk_word;

    int unknown = 0;
    int wrong = 0;

    task automatic count(input string name, input logic [63:0] value, input int width, input string phase);
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) begin
                $display("%s: %s[%0d] unknown", phase, name, i);
                unknown++;
            end
        end
    endtask

    task automatic check_outputs(input string phase);
        count("reg_rdata", 64'(reg_rdata), 16, phase);
        count("clk_core", 64'(clk_core), 1, phase);
        count("rx_word", 64'(rx_word), 16, phase);
        count("rx_valid", 64'(rx_valid), 1, phase);
        count("cal_done", 64'(cal_done), 1, phase);
        count("lock", 64'(lock), 1, phase);
        count("pd", 64'(pd), 1, phase);
        count("rst", 64'(rst), 1, phase);
        count("charge", 64'(charge), 1, phase);
        count("rs", 64'(rs), 4, phase);
        count("cs", 64'(cs), 2, phase);
        count("rd", 64'(rd), 2, phase);
        count("peak", 64'(peak), 2, phase);
        count("tap", 64'(tap), 6, phase);
        count("trim_de", 64'(trim_de), 7, phase);
        count("trim_do", 64'(trim_do), 7, phase);
        count("trim_ee", 64'(trim_ee), 7, phase);
        count("trim_eo", 64'(trim_eo), 7, phase);
    endtask

    // The lane holds clk_word while rst is high, so the outputs are checked once in reset with
    // no clock, and again after 100 clk_word cycles once the dividers have been released.
    initial begin
        #10 rst_n = 1'b0;
        #20 check_outputs("in reset");
        if (pd !== 1'b0 || rst !== 1'b1 || charge !== 1'b1) begin
            $display("in reset: pd %b, rst %b, charge %b, not a running lane", pd, rst, charge);
            wrong++;
        end
        #20 rst_n = 1'b1;
        #20 clock_on = 1'b1;
        repeat (100) @(posedge clk_word);
        #1 check_outputs("after reset");
        $display("reset_unknown_outputs = %0d", unknown);
        if (unknown != 0 || wrong != 0) $fatal(1, "FAIL reset test");
        $finish;
    end

endmodule
