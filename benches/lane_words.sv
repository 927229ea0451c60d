`timescale 1ns / 1ps

module lane_words;

    logic        clk_word = 1'b0;
    logic        rst_n;
    logic [7:0]  dout = '0;
    logic [7:0]  eout = '0;
    logic        clk_core;
    logic [15:0] data_word;
    logic [15:0] error_word;
    logic        lock;
    logic [15:0] error_count;
    logic [31:0] bit_count;

    string       name;
    int          file;
    int          words = 0;
    int          read;
    logic [7:0]  data;
    logic [7:0]  error;

    rx_gearbox gearbox (.clk_word, .rst_n, .dout, .eout, .clk_core, .data_word, .error_word);

    rx_prbs_check pattern (
        .clk(clk_core), .rst_n, .enable(1'b1), .restart(1'b0), .order31(1'b0), .counter_clear(1'b0),
        .counter_hold(1'b0), .word(data_word), .lock, .error_count, .bit_count
    );

    // one line for each clk_core cycle, once the flops have settled
    always @(negedge clk_core) begin
        if (rst_n) $display("core %b %b %0d %0d %0d", data_word, error_word, lock, error_count, bit_count);
    end

    // words change on the falling edge of clk_word, as the deserialiser launches them
    initial begin
        if (!$value$plusargs("words=%s", name)) $fatal(1, "no +words file");
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "cannot open %s", name);
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        forever begin
            read = $fscanf(file, "%b %b\n", data, error);
            if (read != 2) break;
            #1.5 clk_word = 1'b1;
            #2.5 clk_word = 1'b0;
            dout = data;
            eout = error;
            #1.0;
            words++;
        end
        // Run ten more words on the last one held, so that the checker has counted every word read.
        repeat (10) begin
            #1.5 clk_word = 1'b1;
            #2.5 clk_word = 1'b0;
            #1.0;
        end
        $display("words = %0d", words);
        $finish;
    end

endmodule
