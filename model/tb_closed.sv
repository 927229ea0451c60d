`timescale 1ps/1fs

module tb_closed;
  logic        clk_word;
  logic [7:0]  dout, eout;
  logic        rst_n;
  logic        idle;
  logic [5:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic        clk_core;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic        cal_done;
  logic        lock;
  logic        pd, rst, charge;
  logic [3:0]  rs;
  logic [1:0]  cs, rd, peak;
  logic [5:0]  tap;
  logic [6:0]  trim_de, trim_do, trim_ee, trim_eo;
  int          symbol;
  logic        symbol_clock;
  real         clock_phase;
  logic        clock_stop;
  real         blend;

  rx_core core (.*);
  rx_lane_model lane (.*);

  localparam int RING = 16384;
  localparam int SOURCE_AUTO = 0;
  localparam int SOURCE_PRBS = 1;
  localparam int SOURCE_IDLE = 2;
  localparam int SOURCE_ONE = 3;
  localparam int SOURCE_ZERO = 4;
  localparam int SOURCE_ALTERNATE = 5;

  int bench_failures;

  function automatic int signed_trim(input logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  function automatic int signed_tap(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  // transmitter
  int              order;
  int              source;
  longint unsigned prbs_state;
  bit              sent [RING];
  longint          sent_total;
  bit              toggle;

  function automatic int source_code(input string name);
    case (name)
      "auto": return SOURCE_AUTO;
      "prbs": return SOURCE_PRBS;
      "idle": return SOURCE_IDLE;
      "one": return SOURCE_ONE;
      "zero": return SOURCE_ZERO;
      "alternate": return SOURCE_ALTERNATE;
      default: $fatal(1, "unknown source %s", name);
    endcase
    return -1;
  endfunction

  always @(posedge symbol_clock) begin
    if (source == SOURCE_PRBS || (source == SOURCE_AUTO && cal_done)) begin
      logic bit_out;
      bit_out = order == 7 ? prbs_state[6] ^ prbs_state[5] : prbs_state[30] ^ prbs_state[27];
      prbs_state = order == 7 ? {57'b0, prbs_state[5:0], bit_out} : {33'b0, prbs_state[29:0], bit_out};
      sent[sent_total % RING] = bit_out;
      sent_total++;
      symbol <= bit_out ? 1 : -1;
    end else if (source == SOURCE_ONE) begin
      symbol <= 1;
    end else if (source == SOURCE_ZERO) begin
      symbol <= -1;
    end else if (source == SOURCE_ALTERNATE) begin
      toggle = !toggle;
      symbol <= toggle ? 1 : -1;
    end else begin
      symbol <= 0;
    end
  end

  // received bits against the sent ones
  longint unsigned recent;
  longint          received_total;
  int              count_mode;
  longint          count_start;
  longint          count_limit;
  longint          count_bits;
  longint          count_errors;
  longint          count_pointer;
  longint          last_search;

  function automatic longint find_window();
    for (longint newest = sent_total - 1; newest >= 63 && newest > sent_total - RING + 63; newest--) begin
      bit same;
      same = 1;
      for (int i = 0; i < 64 && same; i++) same = sent[(newest - i) % RING] == recent[i];
      if (same) return newest;
    end
    return -1;
  endfunction

  longint word_edges;

  initial word_edges = 0;
  always @(posedge clk_word) word_edges++;

  // density of error ones among data ones, each half
  int     density_words;
  longint ones [2];
  longint above [2];

  always @(posedge clk_word) begin
    for (int i = 0; i < 8; i++) begin
      recent = {recent[62:0], dout[i]};
      received_total++;
      if (count_mode == 2) begin
        count_pointer++;
        if (count_pointer >= sent_total || sent[count_pointer % RING] != dout[i]) count_errors++;
        count_bits++;
        if (count_bits >= count_limit) count_mode = 3;
      end
    end
    if (count_mode == 1 && received_total - last_search >= 64) begin
      longint found;
      last_search = received_total;
      found = find_window();
      if (found >= 0) begin
        count_pointer = found;
        count_mode = 2;
      end else if (received_total - count_start > RING / 2) begin
        count_mode = 4;
      end
    end
    if (density_words > 0) begin
      for (int i = 0; i < 8; i++)
        if (dout[i]) begin
          ones[i % 2]++;
          if (eout[i]) above[i % 2]++;
        end
      density_words--;
    end
  end

  // physical ranges of the codes
  // Each condition counts once when it arises, because it holds for many cycles.
  localparam int LOCK_STATE = 4;
  localparam int TRACK_STATE = 5;

  bit rail_checks;
  bit [5:0] out_of_range;

  function automatic bit [5:0] range_faults();
    int sum_even, sum_odd;
    bit tracking;
    sum_even = int'(core.cal_ee) + int'(core.level_even);
    sum_odd = int'(core.cal_eo) + int'(core.level_odd);
    tracking = rail_checks && (core.state == LOCK_STATE || core.state == TRACK_STATE);
    return {core.code_enable && (sum_even > 63 || sum_even < -63),
            core.code_enable && (sum_odd > 63 || sum_odd < -63),
            tracking && (core.level_even == 0 || core.level_even == 63),
            tracking && (core.level_odd == 0 || core.level_odd == 63),
            tracking && (core.boost == 0 || core.boost == 15),
            tracking && (core.tap_code == 31 || core.tap_code == -31)};
  endfunction

  always @(posedge clk_core) begin
    bit [5:0] faults;
    faults = range_faults();
    if (faults[5] && !out_of_range[5])
      lane.failure($sformatf("calibration code of ee %0d plus dLev %0d leaves the DAC's range", core.cal_ee, core.level_even));
    if (faults[4] && !out_of_range[4])
      lane.failure($sformatf("calibration code of eo %0d plus dLev %0d leaves the DAC's range", core.cal_eo, core.level_odd));
    if (faults[3] && !out_of_range[3]) lane.failure($sformatf("dLev even at its rail %0d while tracking", core.level_even));
    if (faults[2] && !out_of_range[2]) lane.failure($sformatf("dLev odd at its rail %0d while tracking", core.level_odd));
    if (faults[1] && !out_of_range[1]) lane.failure($sformatf("boost at its rail %0d while tracking", core.boost));
    if (faults[0] && !out_of_range[0]) lane.failure($sformatf("tap at its rail %0d while tracking", core.tap_code));
    out_of_range = faults;
  end

  // trace of the codes against time
  int       trace_file;
  int       trace_rows;
  logic [127:0] traced;
  real      errors_written;

  function automatic int searching();
    return core.calibrating ? int'(core.offset_cal.slicer) : -1;
  endfunction

  function automatic logic [127:0] trace_key();
    return {core.state, core.boost, tap, core.level_even, core.level_odd, trim_de, trim_do, trim_ee, trim_eo, lock, charge,
            pd, cal_done, idle, clock_stop, 3'(source), core.calibrating, core.offset_cal.slicer};
  endfunction

  task automatic write_trace();
    traced = trace_key();
    errors_written = $realtime;
    trace_rows++;
    $fwrite(trace_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime / 1000.0,
            core.state, core.boost, signed_tap(tap), core.level_even, core.level_odd, signed_trim(trim_de),
            signed_trim(trim_do), signed_trim(trim_ee), signed_trim(trim_eo), lock, core.error_count, core.bit_count, charge,
            pd, cal_done, idle, clock_stop, source, searching());
  endtask

  // Error counts are written at most once a microsecond, because a lane out of lock counts on
  // every core cycle and would fill the trace.
  initial begin
    trace_file = 0;
    trace_rows = 0;
    wait (trace_file != 0);
    write_trace();
    forever begin
      #10000;
      if (trace_key() != traced || (core.error_count != 0 && $realtime - errors_written >= 1.0e6)) write_trace();
    end
  end

  // register bus
  bit edge_seen;

  task automatic core_edge(input string what);
    edge_seen = 0;
    fork
      begin
        @(negedge clk_core);
        edge_seen = 1;
      end
      #100000;
    join_any
    disable fork;
    if (!edge_seen) begin
      bench_failures++;
      $display("bench: no clk_core for %s at %0.1f ns", what, $realtime / 1000.0);
    end
  endtask

  task automatic write_register(input int address, input int value);
    core_edge("a write");
    if (!edge_seen) return;
    reg_addr = 6'(address);
    reg_wdata = 16'(value);
    reg_we = 1;
    core_edge("a write");
    reg_we = 0;
  endtask

  task automatic read_register(input int address, output int value);
    value = -1;
    core_edge("a read");
    if (!edge_seen) return;
    reg_addr = 6'(address);
    core_edge("a read");
    if (edge_seen) value = int'(reg_rdata);
  endtask

  // script
  task automatic report_codes(input string label);
    $display("%s_time_ns = %.3f", label, $realtime / 1000.0);
    $display("%s_state = %0d", label, core.state);
    $display("%s_boost = %0d", label, core.boost);
    $display("%s_tap = %0d", label, signed_tap(tap));
    $display("%s_level_even = %0d", label, core.level_even);
    $display("%s_level_odd = %0d", label, core.level_odd);
    $display("%s_trim_de = %0d", label, signed_trim(trim_de));
    $display("%s_trim_do = %0d", label, signed_trim(trim_do));
    $display("%s_trim_ee = %0d", label, signed_trim(trim_ee));
    $display("%s_trim_eo = %0d", label, signed_trim(trim_eo));
    $display("%s_lock = %0d", label, lock);
    $display("%s_cal_done = %0d", label, cal_done);
    $display("%s_calibration_fail = %0d", label, core.cal_fail);
    $display("%s_alarms = %0d", label, core.regs.alarms);
    $display("%s_error_count = %0d", label, core.error_count);
    $display("%s_bit_count = %0d", label, core.bit_count);
    $display("%s_discarded = %0d", label, core.regs.discarded_windows);
    $display("%s_pd = %0d", label, pd);
    $display("%s_charge = %0d", label, charge);
    $display("%s_word_edges = %0d", label, word_edges);
  endtask

  task automatic wait_for(input string label, input string what, input int wanted, input real limit);
    real start;
    bit met;
    start = $realtime;
    forever begin
      met = what == "state" ? int'(core.state) == wanted : what == "lock" ? lock == 1'(wanted) : cal_done == 1'(wanted);
      if (met || $realtime - start >= limit) break;
      #10000;
    end
    $display("%s_met = %0d", label, met);
    $display("%s_ns = %.3f", label, $realtime / 1000.0);
  endtask

  task automatic count(input string label, input longint bits);
    count_limit = bits;
    count_bits = 0;
    count_errors = 0;
    count_start = received_total;
    last_search = received_total;
    count_mode = 1;
    wait (count_mode >= 3);
    $display("%s_synced = %0d", label, count_mode == 3);
    $display("%s_errors = %0d", label, count_mode == 3 ? count_errors : bits);
    $display("%s_bits = %0d", label, count_bits);
    count_mode = 0;
  endtask

  task automatic measure_density(input string label, input int words);
    ones = '{0, 0};
    above = '{0, 0};
    density_words = words;
    wait (density_words == 0);
    $display("%s_even_ones = %0d", label, ones[0]);
    $display("%s_even_above = %0d", label, above[0]);
    $display("%s_odd_ones = %0d", label, ones[1]);
    $display("%s_odd_above = %0d", label, above[1]);
  endtask

  // Each adaptation window's four sums as the decision reads them, dLev even and odd, the tap and
  // boost, for setting the thresholds. The sum is the signed count, not the biased one of rx_window_sum.
  int sum_file = 0;
  always @(posedge clk_core)
    if (sum_file != 0 && core.adapt.decide)
      $fwrite(sum_file, "%.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime / 1000.0, core.state,
              core.adapt.decide_bad, core.adapt.agreed[1:0] == 2'b00 || core.adapt.quiet,
              $signed(core.adapt.sums[0].up.sum) + int'(core.adapt.level_threshold) + 1,
              $signed(core.adapt.sums[1].up.sum) + int'(core.adapt.level_threshold) + 1,
              $signed(core.adapt.sums[2].up.sum) + int'(core.adapt.equaliser_threshold) + 1,
              $signed(core.adapt.sums[3].up.sum) + int'(core.adapt.boost_threshold) + 1,
              core.level_even, core.level_odd, signed_tap(tap), core.boost);

  // transmitter stopped and started at set times
  initial begin
    real stop_at, start_at;
    stop_at = -1.0;
    start_at = -1.0;
    void'($value$plusargs("source_stop_ns=%f", stop_at));
    void'($value$plusargs("source_start_ns=%f", start_at));
    if (stop_at >= 0.0) begin
      #(stop_at * 1000.0);
      source = SOURCE_IDLE;
    end
    if (start_at >= 0.0) begin
      if ($realtime < start_at * 1000.0) #(start_at * 1000.0 - $realtime);
      source = SOURCE_AUTO;
    end
  end

  // A script that waits for a clock that never returns would otherwise run forever.
  initial begin
    real limit;
    limit = 0.0;
    if ($value$plusargs("limit_ns=%f", limit) && limit > 0.0) begin
      #(limit * 1000.0);
      $display("bench: simulated time limit of %.0f ns reached", limit);
      $finish;
    end
  end

  initial begin
    string path, name, command, label, word;
    int script, value, address;
    real number;

    rst_n = 1;
    idle = 0;
    reg_addr = 0;
    reg_wdata = 0;
    reg_we = 0;
    clock_stop = 0;
    symbol = 0;
    bench_failures = 0;
    out_of_range = '0;
    rail_checks = 1;
    if ($value$plusargs("rail_checks=%d", value)) rail_checks = value != 0;
    recent = 0;
    received_total = 0;
    count_mode = 0;
    density_words = 0;
    sent_total = 0;
    toggle = 0;
    order = 31;
    void'($value$plusargs("prbs=%d", order));
    if (order != 7 && order != 31) $fatal(1, "+prbs must be 7 or 31");
    value = 1;
    void'($value$plusargs("prbs_seed=%d", value));
    prbs_state = longint'(value);
    if (prbs_state == 0) $fatal(1, "+prbs_seed must not be 0");
    source = SOURCE_AUTO;
    if ($value$plusargs("source=%s", name)) source = source_code(name);
    clock_phase = 0.0;
    if ($value$plusargs("phase=%f", number)) clock_phase = number;
    blend = 0.0;
    if ($value$plusargs("blend=%f", number)) blend = number;
    if ($value$plusargs("trace=%s", path)) trace_file = $fopen(path, "w");
    if ($value$plusargs("sum_file=%s", path)) sum_file = $fopen(path, "w");
    if (!$value$plusargs("script=%s", path)) $fatal(1, "no +script=FILE");
    script = $fopen(path, "r");
    if (script == 0) $fatal(1, "script %s cannot be opened", path);

    while ($fscanf(script, "%s", command) == 1) begin
      case (command)
        "reset": begin
          #1000 rst_n = 0;
          #50000 rst_n = 1;
        end
        "wait": begin
          void'($fscanf(script, "%f", number));
          #(number * 1000.0);
        end
        "write": begin
          void'($fscanf(script, "%d %d", address, value));
          write_register(address, value);
        end
        "add": begin
          int delta;
          void'($fscanf(script, "%d %d", address, delta));
          read_register(address, value);
          if (edge_seen) write_register(address, value + delta);
        end
        "read": begin
          void'($fscanf(script, "%s %d", label, address));
          read_register(address, value);
          $display("%s = %0d", label, value);
        end
        "state", "lock", "cal_done": begin
          void'($fscanf(script, "%s %d %f", label, value, number));
          wait_for(label, command, value, number * 1000.0);
        end
        "idle": begin
          void'($fscanf(script, "%d", value));
          idle = value != 0;
        end
        "clock": begin
          void'($fscanf(script, "%d", value));
          clock_stop = value == 0;
        end
        "phase": begin
          void'($fscanf(script, "%f", number));
          clock_phase = number;
        end
        "blend": begin
          void'($fscanf(script, "%f", number));
          blend = number;
        end
        "source": begin
          void'($fscanf(script, "%s", word));
          source = source_code(word);
        end
        "count": begin
          longint bits;
          void'($fscanf(script, "%s %d", label, bits));
          count(label, bits);
        end
        "density": begin
          void'($fscanf(script, "%s %d", label, value));
          measure_density(label, value);
        end
        "codes": begin
          void'($fscanf(script, "%s", label));
          report_codes(label);
        end
        "mark": begin
          void'($fscanf(script, "%s", label));
          $display("%s_ns = %.3f", label, $realtime / 1000.0);
        end
        default: $fatal(1, "unknown script command %s", command);
      endcase
    end
    $fclose(script);
    if (trace_file != 0) begin
      write_trace();
      $fclose(trace_file);
    end
    $display("trace_rows = %0d", trace_rows);
    $display("bench_failures = %0d", bench_failures);
    $display("script_done = 1");
    $finish;
  end

endmodule
