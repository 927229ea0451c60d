`timescale 1ps/1fs

module rx_lane_model (
  input  logic       pd,
  input  logic       rst,
  input  logic       charge,
  input  logic [3:0] rs,
  input  logic [1:0] cs,
  input  logic [1:0] rd,
  input  logic [1:0] peak,
  input  logic [5:0] tap,
  input  logic [6:0] trim_de,
  input  logic [6:0] trim_do,
  input  logic [6:0] trim_ee,
  input  logic [6:0] trim_eo,
  output logic [7:0] dout,
  output logic [7:0] eout,
  output logic       clk_word,
  input  int         symbol,
  output logic       symbol_clock,
  input  real        clock_phase,
  input  logic       clock_stop,
  input  real        blend
);

  localparam int CODES = 16;
  localparam int SECTIONS = 3;
  localparam int TAP_CODES = 32;
  localparam int MAX_SAMPLES = 64;
  localparam int MAX_PULSE = 8192;
  localparam int MAX_DAC = 64;
  localparam int TRIM_CODES = 127;
  localparam int MAX_GROUPS = 16;
  localparam int AGES = 320;
  localparam int PAIRS = 64;
  localparam real PICO = 1.0e12;

  // parameters of points a and b, times in ps
  real unit_interval [2];
  real clock_period [2];
  real temperature [2];
  real supply [2];
  int  samples [2];
  int  bank [2][4][CODES];
  int  pulse_start [2];
  int  pulse_length [2];
  real pulse [2][CODES][MAX_PULSE];
  real section [2][2][CODES][SECTIONS][5];
  real compression [2][CODES];
  real tap_weight [2][2][TAP_CODES];
  int  dac_points [2];
  real dac_code [2][MAX_DAC];
  real dac_volts [2][4][MAX_DAC];
  real dac_table [2][4][TRIM_CODES];
  real noise [2][2][CODES];
  real jitter [2];
  real clock_delay [2][2];
  real slicer_delay [2];
  real sampling_instant [2];
  int  word_edges [2];
  real word_rise_delay [2];
  real word_fall_delay [2];
  real turn_on [2];
  real data_delay [2][CODES];
  bit  two_points;
  bit  loaded;

  // blended values in use
  real step;
  real period;
  int  spu;
  int  code_now;
  real blend_now;
  int  groups [2];
  real subset [2][MAX_GROUPS][256][MAX_SAMPLES];
  real compression_now;
  real noise_now [2];
  real jitter_now;
  real clock_delay_now [2];
  real slicer_delay_now;
  real sampling_instant_now;
  real turn_on_now;
  int  word_edges_now;
  real word_rise_now;
  real word_fall_now;
  real offset [4];

  // state
  logic [AGES-1:0] plus_symbols;
  logic [AGES-1:0] minus_symbols;
  real state [2][2][SECTIONS][2];
  real previous_time;
  real previous_output [2];
  int  tap_decision [2];
  int  pending_decision [2];
  real pending_time [2];
  real even_instant [$];
  real odd_instant [$];
  longint even_edge [$];
  longint odd_edge [$];
  bit  pair_data [PAIRS][2];
  bit  pair_error [PAIRS][2];
  bit  pair_done [PAIRS][2];
  real pair_time [PAIRS];
  longint edge_number;
  real wake_time;
  real last_rise;
  int  release_count;
  bit  running;
  int  word_phase;
  int  generation;
  longint unsigned seed_state;
  bit  spare_ready;
  real spare;
  bit  noise_on;
  int  assertion_failures;
  int  summer_file;
  int  decision_file;
  real record_from;
  real record_to;

  // checks
  // the message is formatted only on a failure, because these checks run every unit interval
  task automatic failure(input string message);
    assertion_failures++;
    if (assertion_failures <= 10) $display("assertion: %s at %0t", message, $realtime);
  endtask

  // reader
  function automatic void fail(input string path, input string message);
    $fatal(1, "model parameters %s: %s", path, message);
  endfunction

  // poles of z^2 + a1 z + a2 inside the unit circle
  function automatic bit stable(input real a1, input real a2);
    return a2 < 1.0 && a2 > -1.0 && (a1 < 0 ? -a1 : a1) < 1.0 + a2;
  endfunction

  task automatic record(input int fd, input string path, input string name, input int count, output real values [$]);
    string word;
    int found;
    real value;
    values.delete();
    if ($fscanf(fd, "%s", word) != 1) fail(path, {"ends before ", name});
    if (word != name) fail(path, {"expected ", name, ", found ", word});
    if ($fscanf(fd, "%d", found) != 1) fail(path, {name, " has no count"});
    if (found != count) fail(path, $sformatf("%s holds %0d values, not %0d", name, found, count));
    for (int i = 0; i < count; i++) begin
      if ($fscanf(fd, "%f", value) != 1) fail(path, {name, " is cut short or holds a word that is not a number"});
      values.push_back(value);
    end
  endtask

  // lines that start with # before the format line
  task automatic skip_comments(input int fd);
    int c;
    string line;
    forever begin
      c = $fgetc(fd);
      if (c != "#") break;
      void'($fgets(line, fd));
    end
    void'($ungetc(c, fd));
  endtask

  task automatic load(input int p, input string path);
    int fd;
    string word;
    int version;
    real v [$];
    fd = $fopen(path, "r");
    if (fd == 0) fail(path, "cannot be opened");
    skip_comments(fd);
    if ($fscanf(fd, "%s %d", word, version) != 2 || word != "mesorx_model" || version != 2)
      fail(path, "does not start with 'mesorx_model 2'");
    record(fd, path, "unit_interval", 1, v); unit_interval[p] = v[0] * PICO;
    record(fd, path, "samples_per_ui", 1, v); samples[p] = int'(v[0]);
    if (samples[p] < 2 || samples[p] > MAX_SAMPLES || samples[p] % 2 != 0) fail(path, "samples_per_ui out of range");
    record(fd, path, "clock_period", 1, v); clock_period[p] = v[0] * PICO;
    record(fd, path, "temperature", 1, v); temperature[p] = v[0];
    record(fd, path, "supply", 1, v); supply[p] = v[0];
    for (int b = 0; b < 4; b++) begin
      record(fd, path, b == 0 ? "bank_rs" : b == 1 ? "bank_cs" : b == 2 ? "bank_rd" : "bank_peak", CODES, v);
      for (int c = 0; c < CODES; c++) bank[p][b][c] = int'(v[c]);
    end
    record(fd, path, "pulse_start_ui", 1, v); pulse_start[p] = int'(v[0]);
    record(fd, path, "pulse_length_ui", 1, v); pulse_length[p] = int'(v[0]);
    if (pulse_start[p] < 1 || pulse_length[p] < 1 || pulse_length[p] * samples[p] > MAX_PULSE
        || pulse_length[p] > 8 * MAX_GROUPS || pulse_start[p] + 8 * MAX_GROUPS + 2 > AGES)
      fail(path, "pulse window out of range");
    record(fd, path, "pulse", CODES * pulse_length[p] * samples[p], v);
    for (int c = 0; c < CODES; c++)
      for (int i = 0; i < pulse_length[p] * samples[p]; i++) pulse[p][c][i] = v[c * pulse_length[p] * samples[p] + i];
    for (int h = 0; h < 2; h++) begin
      record(fd, path, h == 0 ? "sections_even" : "sections_odd", CODES * SECTIONS * 5, v);
      for (int c = 0; c < CODES; c++)
        for (int s = 0; s < SECTIONS; s++) begin
          for (int i = 0; i < 5; i++) section[p][h][c][s][i] = v[(c * SECTIONS + s) * 5 + i];
          if (!stable(section[p][h][c][s][3], section[p][h][c][s][4])) fail(path, $sformatf("a section of code %0d is unstable", c));
        end
    end
    record(fd, path, "compression", CODES, v);
    for (int c = 0; c < CODES; c++) begin
      compression[p][c] = v[c];
      if (v[c] < 0) fail(path, "a compression coefficient is negative");
    end
    for (int sign = 0; sign < 2; sign++) begin
      record(fd, path, sign == 0 ? "tap_positive" : "tap_negative", TAP_CODES, v);
      for (int c = 0; c < TAP_CODES; c++) tap_weight[p][sign][c] = v[c];
    end
    record(fd, path, "dac_points", 1, v); dac_points[p] = int'(v[0]);
    if (dac_points[p] < 2 || dac_points[p] > MAX_DAC) fail(path, "dac_points out of range");
    record(fd, path, "dac_codes", dac_points[p], v);
    for (int i = 0; i < dac_points[p]; i++) begin
      dac_code[p][i] = v[i];
      if (i > 0 && v[i] <= v[i - 1]) fail(path, "dac_codes do not rise");
    end
    if (dac_code[p][0] > -(TRIM_CODES / 2) || dac_code[p][dac_points[p] - 1] < TRIM_CODES / 2)
      fail(path, "dac_codes do not span the trim range");
    for (int s = 0; s < 4; s++) begin
      record(fd, path, s == 0 ? "dac_de" : s == 1 ? "dac_do" : s == 2 ? "dac_ee" : "dac_eo", dac_points[p], v);
      for (int i = 0; i < dac_points[p]; i++) dac_volts[p][s][i] = v[i];
    end
    for (int h = 0; h < 2; h++) begin
      record(fd, path, h == 0 ? "noise_even" : "noise_odd", CODES, v);
      for (int c = 0; c < CODES; c++) noise[p][h][c] = v[c];
    end
    record(fd, path, "jitter", 1, v); jitter[p] = v[0] * PICO;
    record(fd, path, "clock_delay_even", 1, v); clock_delay[p][0] = v[0] * PICO;
    record(fd, path, "clock_delay_odd", 1, v); clock_delay[p][1] = v[0] * PICO;
    record(fd, path, "slicer_delay", 1, v); slicer_delay[p] = v[0] * PICO;
    record(fd, path, "sampling_instant", 1, v); sampling_instant[p] = v[0] * PICO;
    if (!(sampling_instant[p] >= 0.0 && sampling_instant[p] < slicer_delay[p])) fail(path, "sampling_instant lies outside 0 to slicer_delay");
    record(fd, path, "word_edges", 1, v); word_edges[p] = int'(v[0]);
    record(fd, path, "word_rise_delay", 1, v); word_rise_delay[p] = v[0] * PICO;
    record(fd, path, "word_fall_delay", 1, v); word_fall_delay[p] = v[0] * PICO;
    record(fd, path, "turn_on", 1, v); turn_on[p] = v[0] * PICO;
    record(fd, path, "data_delay", CODES, v);
    for (int c = 0; c < CODES; c++) data_delay[p][c] = v[c] * PICO;
    record(fd, path, "end", 0, v);
    if ($fscanf(fd, "%s", word) == 1) fail(path, "runs on after its end");
    $fclose(fd);
    for (int s = 0; s < 4; s++) monotonic_table(p, s);
  endtask

  // dac curve, piecewise cubic hermite with Fritsch-Carlson slopes, so that it stays monotonic
  function automatic int sign_of(real x);
    return x > 0 ? 1 : x < 0 ? -1 : 0;
  endfunction

  function automatic real end_slope(real h0, real h1, real d0, real d1);
    real slope;
    slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
    if (sign_of(slope) != sign_of(d0)) slope = 0;
    else if (sign_of(d0) != sign_of(d1) && (slope > 0 ? slope : -slope) > 3 * (d0 > 0 ? d0 : -d0)) slope = 3 * d0;
    return slope;
  endfunction

  task automatic monotonic_table(input int p, input int s);
    int n;
    real h [MAX_DAC];
    real delta [MAX_DAC];
    real slope [MAX_DAC];
    n = dac_points[p];
    for (int i = 0; i < n - 1; i++) begin
      h[i] = dac_code[p][i + 1] - dac_code[p][i];
      delta[i] = (dac_volts[p][s][i + 1] - dac_volts[p][s][i]) / h[i];
    end
    if (n == 2) begin
      slope[0] = delta[0];
      slope[1] = delta[0];
    end else begin
      for (int i = 1; i < n - 1; i++) begin
        if (delta[i - 1] * delta[i] <= 0) slope[i] = 0;
        else slope[i] = (3 * h[i - 1] + 3 * h[i]) / ((2 * h[i] + h[i - 1]) / delta[i - 1] + (h[i] + 2 * h[i - 1]) / delta[i]);
      end
      slope[0] = end_slope(h[0], h[1], delta[0], delta[1]);
      slope[n - 1] = end_slope(h[n - 2], h[n - 3], delta[n - 2], delta[n - 3]);
    end
    for (int code = -(TRIM_CODES / 2); code <= TRIM_CODES / 2; code++) begin
      int i;
      real x, t, t2, t3;
      i = 0;
      while (i < n - 2 && code > dac_code[p][i + 1]) i++;
      x = code - dac_code[p][i];
      t = x / h[i];
      t2 = t * t;
      t3 = t2 * t;
      dac_table[p][s][code + TRIM_CODES / 2] = (2 * t3 - 3 * t2 + 1) * dac_volts[p][s][i] + (t3 - 2 * t2 + t) * h[i] * slope[i]
                                               + (-2 * t3 + 3 * t2) * dac_volts[p][s][i + 1] + (t3 - t2) * h[i] * slope[i + 1];
    end
  endtask

  // random numbers, xorshift64* and Box-Muller
  function automatic real uniform();
    longint unsigned x;
    x = seed_state;
    x = x ^ (x >> 12);
    x = x ^ (x << 25);
    x = x ^ (x >> 27);
    seed_state = x;
    x = x * 64'h2545F4914F6CDD1D;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  function automatic real mix(real a, real b);
    return two_points ? (1.0 - blend_now) * a + blend_now * b : a;
  endfunction

  function automatic int boost_code();
    for (int c = 0; c < CODES; c++)
      if (bank[0][0][c] == rs && bank[0][1][c] == cs && bank[0][2][c] == rd && bank[0][3][c] == peak) return c;
    return -1;
  endfunction

  function automatic int signed_code(input logic [6:0] trim);
    return trim[6] ? -int'(trim[5:0]) : int'(trim[5:0]);
  endfunction

  // subset sums of each group of eight symbols' pulses, so that a sample of the pad costs two
  // look-ups a group instead of a multiply-add a symbol
  task automatic tabulate(input int p, input int code);
    groups[p] = (pulse_length[p] + 7) / 8;
    for (int g = 0; g < groups[p]; g++)
      for (int m = 0; m < spu; m++) begin
        subset[p][g][0][m] = 0.0;
        for (int mask = 1; mask < 256; mask++) begin
          int b, u;
          b = 0;
          while (!mask[b]) b++;
          u = 8 * g + b;
          subset[p][g][mask][m] = subset[p][g][mask & ~(1 << b)][m] + (u < pulse_length[p] ? pulse[p][code][u * spu + m] : 0.0);
        end
      end
  endtask

  // values for the boost code and blend now applied
  task automatic update();
    int code;
    real b;
    code = boost_code();
    if (code < 0) code = code_now < 0 ? 0 : code_now;
    b = blend;
    if (!(b >= 0.0)) b = 0.0;
    if (b > 1.0) b = 1.0;
    if (code == code_now && b == blend_now) return;
    if (code != code_now) begin
      tabulate(0, code);
      if (two_points) tabulate(1, code);
    end
    code_now = code;
    blend_now = b;
    compression_now = mix(compression[0][code], compression[1][code]);
    for (int h = 0; h < 2; h++) begin
      noise_now[h] = noise_on ? mix(noise[0][h][code], noise[1][h][code]) : 0.0;
      clock_delay_now[h] = mix(clock_delay[0][h], clock_delay[1][h]);
    end
    jitter_now = noise_on ? mix(jitter[0], jitter[1]) : 0.0;
    slicer_delay_now = mix(slicer_delay[0], slicer_delay[1]);
    sampling_instant_now = mix(sampling_instant[0], sampling_instant[1]);
    turn_on_now = mix(turn_on[0], turn_on[1]);
    word_edges_now = int'(mix(real'(word_edges[0]), real'(word_edges[1])));
    word_rise_now = mix(word_rise_delay[0], word_rise_delay[1]);
    word_fall_now = mix(word_fall_delay[0], word_fall_delay[1]);
  endtask

  // tanh(c x) / c, by its series where c x is small, because $tanh dominates the run time
  function automatic real compress(input real x);
    real y, y2;
    y = compression_now * x;
    y2 = y * y;
    if (y2 < 0.0625) return x * (1.0 - y2 * (1.0 / 3.0 - y2 * (2.0 / 15.0 - y2 * 17.0 / 315.0)));
    return $tanh(y) / compression_now;
  endfunction

  function automatic real threshold(input int s, input logic [6:0] trim);
    int code;
    code = signed_code(trim);
    return mix(dac_table[0][s][code + TRIM_CODES / 2], dac_table[1][s][code + TRIM_CODES / 2]) + offset[s];
  endfunction

  function automatic real tap_term(input int h);
    real weight;
    weight = mix(tap_weight[0][tap[5]][tap[4:0]], tap_weight[1][tap[5]][tap[4:0]]);
    return tap_decision[h] ? weight : -weight;
  endfunction

  function automatic real run_sections(input int p, input int h, input real x);
    real value;
    value = x;
    for (int s = 0; s < SECTIONS; s++) begin
      real y;
      y = section[p][h][code_now][s][0] * value + state[p][h][s][0];
      state[p][h][s][0] = section[p][h][code_now][s][1] * value - section[p][h][code_now][s][3] * y + state[p][h][s][1];
      state[p][h][s][1] = section[p][h][code_now][s][2] * value - section[p][h][code_now][s][4] * y;
      value = y;
    end
    return value;
  endfunction

  // one decision of half h at instant t, sampling_instant after its clock edge at the slicers,
  // between samples at previous_time and now
  task automatic decide(input int h, input real t, input longint number, input real now, input real output_now [2]);
    real clock_edge, when, fraction, value, sampled;
    bit data, error;
    int slot;
    clock_edge = t - sampling_instant_now;
    when = t + (jitter_now > 0 ? jitter_now * normal() : 0.0);
    fraction = (when - previous_time) / (now - previous_time);
    value = previous_output[h] + fraction * (output_now[h] - previous_output[h]);
    sampled = value + (noise_now[h] > 0 ? noise_now[h] * normal() : 0.0);
    if (pd) begin
      data = 0;
      error = 0;
    end else if (t < wake_time + turn_on_now) begin
      data = uniform() > 0.5;
      error = uniform() > 0.5;
    end else begin
      data = sampled > threshold(h, h == 0 ? trim_de : trim_do);
      error = sampled > threshold(h + 2, h == 0 ? trim_ee : trim_eo);
    end
    slot = int'(number & (PAIRS - 1));
    pair_data[slot][h] = data;
    pair_error[slot][h] = error;
    pair_done[slot][h] = 1;
    if (h == 1) pair_time[slot] = clock_edge;
    pending_decision[1 - h] = data;
    pending_time[1 - h] = clock_edge + slicer_delay_now;
    if (decision_file != 0 && t >= record_from && t <= record_to) $fwrite(decision_file, "%.3f %0d %.9e %0d %0d\n", t, h, value, data, error);
  endtask

  // the samples from half a unit interval before the symbol k was read to half a unit interval after
  task automatic process(input longint k);
    real output_now [2];
    int plus [2][MAX_GROUPS];
    int minus [2][MAX_GROUPS];
    int phase, late;
    real first;
    update();
    first = (real'(k) - 0.5) * unit_interval[0];
    phase = spu / 2;
    for (int m = 0; m < spu; m++) begin
      real now, pad [2];
      now = first + m * step;
      if (m == 0 || phase == 0) begin
        late = m == 0 ? 1 : 0;
        for (int p = 0; p < (two_points ? 2 : 1); p++)
          for (int g = 0; g < groups[p]; g++) begin
            int age;
            age = late + pulse_start[p] + 8 * g;
            plus[p][g] = int'(plus_symbols[age +: 8]);
            minus[p][g] = int'(minus_symbols[age +: 8]);
          end
      end
      for (int p = 0; p < (two_points ? 2 : 1); p++) begin
        pad[p] = 0.0;
        for (int g = 0; g < groups[p]; g++) pad[p] += subset[p][g][plus[p][g]][phase] - subset[p][g][minus[p][g]][phase];
      end
      if (two_points) pad[0] = mix(pad[0], pad[1]);
      for (int h = 0; h < 2; h++) begin
        real linear;
        if (pd) begin
          for (int p = 0; p < 2; p++)
            for (int s = 0; s < SECTIONS; s++) state[p][h][s] = '{0.0, 0.0};
          output_now[h] = 0.0;
        end else begin
          linear = run_sections(0, h, pad[0]);
          if (two_points) linear = mix(linear, run_sections(1, h, pad[0]));
          if (compression_now > 0) linear = compress(linear);
          if (now >= pending_time[h]) tap_decision[h] = pending_decision[h];
          output_now[h] = linear + tap_term(h);
        end
      end
      if (summer_file != 0 && now >= record_from && now <= record_to) $fwrite(summer_file, "%.3f %.9e %.9e\n", now, output_now[0], output_now[1]);
      while (even_instant.size() > 0 && even_instant[0] <= now) begin
        decide(0, even_instant[0], even_edge[0], now, output_now);
        void'(even_instant.pop_front());
        void'(even_edge.pop_front());
      end
      while (odd_instant.size() > 0 && odd_instant[0] <= now) begin
        decide(1, odd_instant[0], odd_edge[0], now, output_now);
        void'(odd_instant.pop_front());
        void'(odd_edge.pop_front());
      end
      previous_time = now;
      previous_output = output_now;
      phase = phase == spu - 1 ? 0 : phase + 1;
    end
  endtask

  // unit intervals: the symbol is read half way through its interval
  initial begin
    string path_a, path_b, name;
    int seed;
    real value;
    if (!$value$plusargs("model_a=%s", path_a)) $fatal(1, "no +model_a=FILE");
    load(0, path_a);
    two_points = $value$plusargs("model_b=%s", path_b) && path_b != path_a;
    if (two_points) begin
      load(1, path_b);
      if (unit_interval[1] != unit_interval[0] || samples[1] != samples[0] || clock_period[1] != clock_period[0] || bank[1] != bank[0])
        $fatal(1, "model parameters %s and %s differ in unit interval, samples, clock period or code table", path_a, path_b);
    end
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    seed_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
    noise_on = 1;
    if ($value$plusargs("noise=%d", seed)) noise_on = seed != 0;
    foreach (offset[s]) begin
      offset[s] = 0.0;
      name = s == 0 ? "offset_de=%f" : s == 1 ? "offset_do=%f" : s == 2 ? "offset_ee=%f" : "offset_eo=%f";
      if ($value$plusargs(name, value)) offset[s] = value;
    end
    summer_file = 0;
    decision_file = 0;
    if ($value$plusargs("summer_file=%s", name)) summer_file = $fopen(name, "w");
    if ($value$plusargs("decision_file=%s", name)) decision_file = $fopen(name, "w");
    record_from = 0.0;
    record_to = 1.0e300;
    if ($value$plusargs("record_from_ns=%f", value)) record_from = value * 1e3;
    if ($value$plusargs("record_to_ns=%f", value)) record_to = value * 1e3;
    step = unit_interval[0] / samples[0];
    period = clock_period[0];
    spu = samples[0];
    code_now = -1;
    blend_now = -1.0;
    loaded = 1;
    wake_time = 0.0;
    update();
    if ($value$plusargs("dump_dac=%s", name)) begin
      int fd;
      fd = $fopen(name, "w");
      for (int p = 0; p < (two_points ? 2 : 1); p++)
        for (int s = 0; s < 4; s++)
          for (int code = 0; code < TRIM_CODES; code++) $fwrite(fd, "%0d %0d %0d %.12e\n", p, s, code - TRIM_CODES / 2, dac_table[p][s][code]);
      $fclose(fd);
    end
    $display("model_points = %s %s", path_a, two_points ? path_b : path_a);
    $display("model_noise_mv = %.3f", noise_now[0] * 1e3);
    $display("model_jitter_ps = %.4f", jitter_now);
    $display("model_turn_on_ns = %.2f", turn_on_now / 1e3);

    plus_symbols = '0;
    minus_symbols = '0;
    symbol_clock = 0;
    for (longint k = 0; ; k++) begin
      symbol_clock = 1;
      #(unit_interval[0] / 2);
      symbol_clock = 0;
      if (!(symbol >= -1 && symbol <= 1)) failure($sformatf("symbol %0d is not -1, 0 or 1", symbol));
      plus_symbols = {plus_symbols[AGES-2:0], symbol > 0};
      minus_symbols = {minus_symbols[AGES-2:0], symbol < 0};
      process(k);
      #(unit_interval[0] / 2);
    end
  end

  always @(negedge pd) wake_time = $realtime;

  // bench clock edges, sampling instants and the word clock dividers
  initial begin
    real now, next, phase;
    clk_word = 0;
    edge_number = 0;
    release_count = 0;
    running = 0;
    generation = 0;
    last_rise = -1.0e30;
    wait (loaded);
    forever begin
      if (clock_stop) @(negedge clock_stop);
      now = $realtime;
      phase = clock_phase;
      if (!(phase == phase && phase < 1.0e300 && phase > -1.0e300)) failure("clock phase is not a finite number");
      next = phase + period * ($floor((now - phase) / period + 1.0e-9) + 1.0);
      #(next - now);
      if (clock_stop) continue;
      even_instant.push_back(next + clock_delay_now[0] + sampling_instant_now);
      even_edge.push_back(edge_number);
      odd_instant.push_back(next + period / 2 + clock_delay_now[1] + sampling_instant_now);
      odd_edge.push_back(edge_number);
      pair_done[edge_number & (PAIRS - 1)] = '{0, 0};
      edge_number++;
      divider(next);
    end
  end

  always @(posedge pd or posedge rst) begin
    generation++;
    running = 0;
    release_count = 0;
    clk_word = 0;
  end

  task automatic divider(input real start);
    if (pd || rst) return;
    if (!running) begin
      release_count++;
      if (release_count < word_edges_now) return;
      running = 1;
      word_phase = 0;
    end else begin
      word_phase = (word_phase + 1) % 4;
    end
    if (word_phase == 0) rise(generation, start + word_rise_now);
    if (word_phase == 2) fall(generation, start + word_fall_now);
  endtask

  task automatic rise(input int issued, input real when);
    fork
      begin
        #(when - $realtime);
        if (issued == generation) begin
          clk_word = 1;
          last_rise = when;
        end
      end
    join_none
  endtask

  task automatic fall(input int issued, input real when);
    fork
      begin
        #(when - $realtime);
        if (issued == generation) begin
          clk_word = 0;
          launch(last_rise);
        end
      end
    join_none
  endtask

  // the word of the last four whole pairs whose odd clock edge came before the word clock's last rise, bit 0 the oldest
  task automatic launch(input real latest);
    longint newest;
    newest = -1;
    for (longint n = edge_number - 1; n >= 0 && n >= edge_number - PAIRS + 4; n--)
      if (pair_done[n & (PAIRS - 1)][1] && pair_done[n & (PAIRS - 1)][0] && pair_time[n & (PAIRS - 1)] <= latest) begin
        newest = n;
        break;
      end
    if (newest < 3) return;
    for (int i = 0; i < 4; i++) begin
      longint n;
      n = newest - 3 + i;
      dout[2 * i] = pair_data[n & (PAIRS - 1)][0];
      dout[2 * i + 1] = pair_data[n & (PAIRS - 1)][1];
      eout[2 * i] = pair_error[n & (PAIRS - 1)][0];
      eout[2 * i + 1] = pair_error[n & (PAIRS - 1)][1];
    end
  endtask

  // code ranges
  always @(rs or cs or rd or peak or tap or trim_de or trim_do or trim_ee or trim_eo or pd or rst or loaded) begin
    if (loaded) begin
      if ($isunknown({rs, cs, rd, peak})) failure("a boost bank input is unknown");
      else if (boost_code() < 0) failure($sformatf("boost banks rs %0d cs %0d rd %0d peak %0d are in no row of the code table", rs, cs, rd, peak));
      if ($isunknown(tap)) failure("the tap code is unknown");
      if ($isunknown({trim_de, trim_do, trim_ee, trim_eo})) failure("a trim code is unknown");
      if ($isunknown({pd, rst})) failure("pd or rst is unknown");
    end
  end

  always @(blend or loaded) begin
    if (loaded && !(blend >= 0.0 && blend <= 1.0)) failure($sformatf("blend %f outside 0 to 1", blend));
  end

  final begin
    if (summer_file != 0) $fclose(summer_file);
    if (decision_file != 0) $fclose(decision_file);
    $display("assertion_failures = %0d", assertion_failures);
  end

endmodule
