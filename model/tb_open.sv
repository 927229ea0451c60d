`timescale 1ps/1fs

module tb_open;
  logic       pd, rst, charge;
  logic [3:0] rs;
  logic [1:0] cs, rd, peak;
  logic [5:0] tap;
  logic [6:0] trim_de, trim_do, trim_ee, trim_eo;
  logic [7:0] dout, eout;
  logic       clk_word;
  int         symbol;
  logic       symbol_clock;
  real        clock_phase;
  logic       clock_stop;
  real        blend;

  rx_lane_model lane (.*);

  int order, bits, idle, sent, checked, errors, locked, value, word_file;
  longint unsigned state;
  longint unsigned received;
  int received_count;
  real phase, sleep_at, sleep_for;
  string name;

  function automatic logic [6:0] signed_trim(input int code);
    return code < 0 ? {1'b1, 6'(-code)} : {1'b0, 6'(code)};
  endfunction

  // controls from plusargs, boost banks as the driver decodes them from the code table
  initial begin
    pd = 0;
    rst = 0;
    charge = 0;
    clock_stop = 0;
    blend = 0.0;
    if ($value$plusargs("blend=%f", phase)) blend = phase;
    value = 0; void'($value$plusargs("rs=%d", value)); rs = 4'(value);
    value = 0; void'($value$plusargs("cs=%d", value)); cs = 2'(value);
    value = 0; void'($value$plusargs("rd=%d", value)); rd = 2'(value);
    value = 0; void'($value$plusargs("peak=%d", value)); peak = 2'(value);
    value = 0; void'($value$plusargs("tap=%d", value)); tap = value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    value = 0; void'($value$plusargs("trim_de=%d", value)); trim_de = signed_trim(value);
    value = 0; void'($value$plusargs("trim_do=%d", value)); trim_do = signed_trim(value);
    value = 0; void'($value$plusargs("trim_ee=%d", value)); trim_ee = signed_trim(value);
    value = 0; void'($value$plusargs("trim_eo=%d", value)); trim_eo = signed_trim(value);
    phase = 0.0; void'($value$plusargs("phase=%f", phase)); clock_phase = phase;
    order = 7; void'($value$plusargs("prbs=%d", order));
    bits = 1000; void'($value$plusargs("bits=%d", bits));
    idle = 64; void'($value$plusargs("idle=%d", idle));
    if (order != 7 && order != 31) $fatal(1, "+prbs must be 7 or 31");
    state = 1;
    sent = 0;
    symbol = 0;
    word_file = 0;
    if ($value$plusargs("word_file=%s", name)) word_file = $fopen(name, "w");
  end

  // an optional idle: pd asserted and the bench clock stopped, both released together
  initial begin
    sleep_for = 0.0;
    if ($value$plusargs("sleep_at=%f", sleep_at) && $value$plusargs("sleep_for=%f", sleep_for)) begin
      #(sleep_at);
      pd = 1;
      clock_stop = 1;
      #(sleep_for);
      pd = 0;
      clock_stop = 0;
    end
  end

  always @(posedge clk_word) if (word_file != 0) $fwrite(word_file, "%.3f %0d %0d\n", $realtime, dout, eout);

  // transmitter, electrical idle first, then PRBS from a Fibonacci register seeded with 1
  always @(posedge symbol_clock) begin
    if (idle > 0) begin
      idle--;
      symbol <= 0;
    end else if (sent < bits) begin
      logic bit_out;
      bit_out = order == 7 ? state[6] ^ state[5] : state[30] ^ state[27];
      state = order == 7 ? {57'b0, state[5:0], bit_out} : {33'b0, state[29:0], bit_out};
      symbol <= bit_out ? 1 : -1;
      sent++;
    end else begin
      #1;
      $display("errors = %0d", errors);
      $display("bits = %0d", checked);
      $finish;
    end
  end

  // self-synchronising check of the received words, bit 0 the oldest
  initial begin
    checked = 0;
    errors = 0;
    locked = 0;
    received = 0;
    received_count = 0;
  end

  always @(posedge clk_word) begin
    for (int i = 0; i < 8; i++) begin
      logic expected;
      expected = order == 7 ? received[6] ^ received[5] : received[30] ^ received[27];
      if (received_count >= order) begin
        if (locked < 64) begin
          locked = expected == dout[i] ? locked + 1 : 0;
        end else begin
          checked++;
          if (expected != dout[i]) errors++;
        end
      end
      received = {received[62:0], dout[i]};
      received_count++;
    end
  end

endmodule
