`timescale 1ps/1fs

package model_params;

  localparam int RESPONSE_SAMPLES = 8192;
  localparam int HISTORY_BITS = 4096;

  real values[string][$];
  bit requested[string];
  bit loaded;
  string source;

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  function automatic bit is_number(string token);
    bit digit;
    for (int i = 0; i < token.len(); i++) begin
      byte c;
      c = token[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "." || c == "-" || c == "+" || c == "e" || c == "E")) return 0;
    end
    return digit;
  endfunction

  // read once at the first request, and fatal on a missing or garbled value, a miscount or a name
  // that no block reads, so that nothing falls back to a default
  function automatic void load();
    int fd;
    int number;
    string line;
    if (!$value$plusargs("params=%s", source)) $fatal(1, "model: no parameter file, give +params=FILE");
    fd = $fopen(source, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", source);
    number = 0;
    while (!$feof(fd)) begin
      string name;
      int position;
      int count;
      line = "";
      if ($fgets(line, fd) == 0) break;
      number++;
      position = 0;
      count = 0;
      name = "";
      while (position < line.len()) begin
        int first;
        string token;
        while (position < line.len() && (line[position] == " " || line[position] == "\t"
                                          || line[position] == "\n" || line[position] == "\r"))
          position++;
        if (position >= line.len()) break;
        if (count == 0 && line[position] == "#") break;
        first = position;
        while (position < line.len() && !(line[position] == " " || line[position] == "\t"
                                           || line[position] == "\n" || line[position] == "\r"))
          position++;
        token = line.substr(first, position - 1);
        if (count == 0) begin
          name = token;
          if (values.exists(name)) $fatal(1, "model: %s line %0d: %s given twice", source, number, name);
        end else begin
          real value;
          if (!is_number(token) || $sscanf(token, "%f", value) != 1)
            $fatal(1, "model: %s line %0d: %s has a value that does not parse: '%s'", source, number, name, token);
          values[name].push_back(value);
        end
        count++;
      end
      if (count == 1) $fatal(1, "model: %s line %0d: %s has no value", source, number, name);
    end
    $fclose(fd);
    loaded = 1;
  endfunction

  function automatic int count(string name);
    if (!loaded) load();
    if (!values.exists(name)) $fatal(1, "model: parameter %s missing from %s", name, source);
    requested[name] = 1;
    return values[name].size();
  endfunction

  function automatic real vector(string name, int size, int index);
    if (count(name) != size)
      $fatal(1, "model: parameter %s has %0d values in %s, %0d expected", name, values[name].size(), source, size);
    return values[name][index];
  endfunction

  function automatic real scalar(string name);
    return vector(name, 1, 0);
  endfunction

  function automatic int integer_value(string name, int low, int high);
    real value;
    value = scalar(name);
    if (value != $floor(value) || value < low || value > high)
      $fatal(1, "model: parameter %s = %g is not an integer from %0d to %0d", name, value, low, high);
    return $rtoi(value);
  endfunction

  function automatic real positive(string name);
    real value;
    value = scalar(name);
    if (!(value > 0.0)) $fatal(1, "model: parameter %s = %g must be positive", name, value);
    return value;
  endfunction

  function automatic void check_all_requested();
    string name;
    if (!loaded) load();
    if (values.first(name) != 0) begin
      do begin
        if (!requested.exists(name)) $fatal(1, "model: parameter %s in %s is not a model parameter", name, source);
      end while (values.next(name) != 0);
    end
  endfunction

  // one pole, exact for a response that is linear between its samples
  function automatic void one_pole(inout real response [RESPONSE_SAMPLES], input int length, input real step_ps,
                                   input real tau_ps);
    real decay;
    real previous_in;
    real previous_out;
    if (tau_ps <= 0.0) return;
    decay = $exp(-step_ps / tau_ps);
    previous_in = response[0];
    previous_out = response[0];
    for (int i = 1; i < length; i++) begin
      real present;
      present = response[i];
      response[i] = present + decay * (previous_out - previous_in) - (present - previous_in) / step_ps * tau_ps * (1.0 - decay);
      previous_in = present;
      previous_out = response[i];
    end
  endfunction

  // xorshift64* streams with a Box-Muller pair, so every simulator draws the same numbers
  localparam bit NOISE = 1'b0;
  localparam bit JITTER = 1'b1;
  longint unsigned states[2];
  bit seeded;

  function automatic longint unsigned mix(longint unsigned value);
    longint unsigned z;
    z = value * 64'h9E3779B97F4A7C15 + 64'h94D049BB133111EB;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return (z == 0) ? 64'h1 : z;
  endfunction

  function automatic int seed();
    int given;
    int stated;
    stated = integer_value("seed", 0, 2147483647);
    if (!$value$plusargs("seed=%d", given)) return stated;
    if (given < 0) $fatal(1, "model: +seed=%0d must not be negative", given);
    return given;
  endfunction

  function automatic real uniform(bit stream);
    longint unsigned x;
    if (!seeded) begin
      states[NOISE] = mix(64'(seed()) * 2 + 1);
      states[JITTER] = mix(64'(seed()) * 2 + 2);
      seeded = 1;
    end
    x = states[stream];
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    states[stream] = x;
    x = x * 64'h2545F4914F6CDD1D;
    return ($itor(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(bit stream);
    real radius;
    real angle;
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    angle = 6.283185307179586 * uniform(stream);
    return radius * $cos(angle);
  endfunction

  // every delay of the model is computed, and none may be zero
  task automatic pause(real time_ps);
    if (!(time_ps > 0.0)) $fatal(1, "model: delay of %g ps at %t", time_ps, $realtime);
    /* verilator lint_off ZERODLY */
    #(time_ps);
    /* verilator lint_on ZERODLY */
  endtask

endpackage
