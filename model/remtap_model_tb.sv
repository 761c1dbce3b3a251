`timescale 1fs/1fs

module remtap_model_tb;

  localparam longint WARMUP = 3;
  // longest wait in periods for ready before the record starts
  localparam longint READY_LIMIT = 4096;
  // step of the input grid in fs
  localparam longint GRID = 10000;
  localparam real    PI = 3.141592653589793;

  logic       clk;
  logic       rst_n;
  logic       bias_ok;
  real        vin;
  logic       ready;
  logic [3:0] code;

  longint period;
  // start of the input's time axis and of the clock's edges counted from it, in fs
  longint origin;
  longint samples;
  string  words [$];
  logic   sine;
  real    offset;
  real    amplitude;
  real    frequency;
  real    pwl_time  [$];
  real    pwl_value [$];
  int     cursor;

  remtap_model converter (
    .clk     (clk),
    .rst_n   (rst_n),
    .bias_ok (bias_ok),
    .vin     (vin),
    .ready   (ready),
    .code    (code)
  );

  // whitespace-separated words of one line
  task automatic split(input string line);
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n"
          || line[i] == "\r") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic logic is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic logic is_count(string text);
    if (text.len() == 0 || text.len() > 9) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  function automatic logic is_number(string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic logic is_comment_or_blank();
    string first;
    if (words.size() == 0) return 1;
    first = words[0];
    return first[0] == "#";
  endfunction

  function automatic real number_argument(string name, real default_value, logic required);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (required) $fatal(1, "remtap_model_tb: +%s= is missing", name);
      return default_value;
    end
    if (!is_number(text)) $fatal(1, "remtap_model_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  task automatic load_parameters(input string file);
    int    channel;
    int    number;
    int    unit;
    string line;
    logic  given [1:15];
    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "remtap_model_tb: cannot read the parameter file %s", file);
    for (int k = 1; k <= 15; k++) given[k] = 0;
    number = 0;
    while ($fgets(line, channel) > 0) begin
      number++;
      split(line);
      if (is_comment_or_blank()) continue;
      if (words.size() != 4 || !is_count(words[0]) || !is_number(words[1])
          || !is_number(words[2]) || !is_number(words[3]))
        $fatal(1, "remtap_model_tb: %s line %0d is not 'unit level_v rising_delay_ns falling_delay_ns'",
               file, number);
      unit = words[0].atoi();
      if (unit < 1 || unit > 15)
        $fatal(1, "remtap_model_tb: %s line %0d names unit %0d, outside 1 to 15", file, number, unit);
      if (given[unit])
        $fatal(1, "remtap_model_tb: %s line %0d gives unit %0d a second time", file, number, unit);
      if (words[2].atoreal() < 0.0 || words[3].atoreal() < 0.0)
        $fatal(1, "remtap_model_tb: %s line %0d has a negative delay", file, number);
      given[unit] = 1;
      converter.level[unit]         = words[1].atoreal();
      converter.rising_delay[unit]  = words[2].atoreal();
      converter.falling_delay[unit] = words[3].atoreal();
    end
    $fclose(channel);
    for (int k = 1; k <= 15; k++)
      if (!given[k]) $fatal(1, "remtap_model_tb: %s gives no unit %0d", file, k);
  endtask

  task automatic load_pwl(input string file);
    int    channel;
    int    number;
    string line;
    channel = $fopen(file, "r");
    if (channel == 0) $fatal(1, "remtap_model_tb: cannot read the input file %s", file);
    number = 0;
    while ($fgets(line, channel) > 0) begin
      number++;
      split(line);
      if (is_comment_or_blank()) continue;
      if (words.size() != 2 || !is_number(words[0]) || !is_number(words[1]))
        $fatal(1, "remtap_model_tb: %s line %0d is not 'time_ns volts'", file, number);
      if (pwl_time.size() > 0 && words[0].atoreal() < pwl_time[pwl_time.size() - 1])
        $fatal(1, "remtap_model_tb: %s line %0d goes back in time", file, number);
      pwl_time.push_back(words[0].atoreal());
      pwl_value.push_back(words[1].atoreal());
    end
    $fclose(channel);
    if (pwl_time.size() == 0) $fatal(1, "remtap_model_tb: %s holds no point", file);
  endtask

  // input in volts at a time in ns
  // The times asked for never decrease, so the search of the points goes on
  // from where it stopped.
  function automatic real source(real now);
    int last;
    if (sine) return offset + amplitude * $sin(2.0 * PI * frequency * 1.0e-3 * now);
    last = pwl_time.size() - 1;
    while (cursor < last && pwl_time[cursor + 1] <= now) cursor++;
    if (now <= pwl_time[0] || cursor == last) return pwl_value[cursor];
    return pwl_value[cursor] + (pwl_value[cursor + 1] - pwl_value[cursor])
           * (now - pwl_time[cursor]) / (pwl_time[cursor + 1] - pwl_time[cursor]);
  endfunction

  // rising edge n of the input's time axis
  function automatic longint rising_edge(longint n);
    return origin + n * period + period / 2;
  endfunction

  // The clock runs from time 0, before the origin, whose edges it shares.
  task automatic drive_clock;
    for (longint n = 0; ; n++) begin
      #(n * period + period / 2 - $time) clk = 1;
      #((n + 1) * period - $time) clk = 0;
    end
  endtask

  // The input holds its first value up to the origin and then changes every
  // GRID, halfway between multiples of GRID, where no clock edge falls. Each
  // change holds the input's value at the middle of its interval, so that a
  // rising edge sees the input at its own instant.
  task automatic drive_input;
    #(origin + GRID / 2 - $time);
    forever begin
      vin = source(($time - origin + GRID / 2) * 1.0e-6);
      #(GRID);
    end
  endtask

  initial begin
    string parameters;
    string codes;
    string pwl;
    int    channel;
    real   count;

    clk     = 0;
    rst_n   = 0;
    bias_ok = 1;
    origin  = 0;

    // arguments
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "remtap_model_tb: +parameters= is missing");
    if (!$value$plusargs("codes=%s", codes)) $fatal(1, "remtap_model_tb: +codes= is missing");
    period = longint'(number_argument("period_ns", 20.0, 0) * 1.0e6);
    if (period <= 0 || period % (2 * GRID) != 0)
      $fatal(1, "remtap_model_tb: +period_ns= must be a positive multiple of %0d ps", 2 * GRID / 1000);
    count = number_argument("samples", 0.0, 1);
    if (count < 1 || count != $floor(count)) $fatal(1, "remtap_model_tb: +samples= needs a whole number");
    samples = longint'(count);
    sine = !$value$plusargs("pwl=%s", pwl);
    if (sine) begin
      offset    = number_argument("offset", 0.0, 1);
      amplitude = number_argument("amplitude", 0.0, 1);
      frequency = number_argument("frequency_mhz", 0.0, 1);
    end else begin
      if ($test$plusargs("offset=") || $test$plusargs("amplitude=")
          || $test$plusargs("frequency_mhz="))
        $fatal(1, "remtap_model_tb: give either +pwl= or a sine, not both");
      load_pwl(pwl);
    end
    load_parameters(parameters);
    channel = $fopen(codes, "w");
    if (channel == 0) $fatal(1, "remtap_model_tb: cannot write %s", codes);

    vin = source(0.0);
    fork
      drive_clock();
    join_none

    // The bias is present from time 0 and reset is released between the
    // first falling and the second rising edge. The encoder holds the code at
    // 0 until its ready count ends, so the input's time axis starts at the
    // first whole period after ready has risen, and the record, whose first
    // sample is decided WARMUP periods later, holds the same codes as without
    // the count.
    #(period + period / 4 - $time) rst_n = 1;
    for (longint n = 0; !ready; n++) begin
      if (n == READY_LIMIT) $fatal(1, "remtap_model_tb: ready did not rise within %0d periods", n);
      #(period);
    end
    origin = ($time / period + 1) * period;
    fork
      drive_input();
    join_none

    // code of each sample, 1.75 periods after its rising edge
    for (longint n = 0; n < samples; n++) begin
      #(rising_edge(WARMUP + n) + 7 * period / 4 - $time);
      if ($isunknown(code)) $fdisplay(channel, "%0d x", n);
      else $fdisplay(channel, "%0d %0d", n, code);
    end
    $fclose(channel);
    $finish(0);
  end

endmodule
