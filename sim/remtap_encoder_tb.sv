`timescale 1ns/1fs

module remtap_encoder_tb;

  localparam real PERIOD = 20.0;
  // The input holds one value in each of CELLS cells of CELL ns before a
  // rising edge, and every delay falls inside a cell, so the bench knows
  // which value each unit sees.
  localparam int  CELLS = 16;
  localparam real CELL = 0.25;
  localparam real LOW = 0.0;
  localparam real HIGH = 2.9;
  localparam real RISING = 1.1;
  localparam real FALLING = 0.9;
  localparam real LATE = 2.6;
  localparam real SINE_FREQUENCY = 479.0 / 1024.0 * 0.05;
  localparam real PI = 3.141592653589793;
  localparam int  SINE_SAMPLES = 1024;
  localparam int  RANDOM_WORDS = 4000;
  localparam int  REPORTED = 10;
  // code of the input held through the ready sequences
  localparam int  HELD_CODE = 9;
  // time from an asynchronous clear to its check, within a quarter period
  localparam real CLEAR_CHECK = 0.1;

  logic       clk;
  logic       clock_running = 1'b1;
  logic       rst_n;
  logic       bias_ok;
  real        vin;
  logic       ready;
  logic [3:0] code;
  int         ready_cycles;

  // unit parameters as the bench gives them to the model
  real level   [1:15];
  real rising  [1:15];
  real falling [1:15];

  // input of the coming sample, cell 0 being the last before its rising edge
  real window [CELLS];

  real         edge_time;
  logic [3:0]  pending_code;
  logic [14:0] pending_word;
  int unsigned failures = 0;
  int unsigned checks = 0;
  int unsigned irregular_words = 0;
  int unsigned sine_irregular_words = 0;
  bit [31:0]   state = 32'h2545_f491;

  remtap_model converter (
    .clk     (clk),
    .rst_n   (rst_n),
    .bias_ok (bias_ok),
    .vin     (vin),
    .ready   (ready),
    .code    (code)
  );

  // A stopped clock stays low and keeps its phase when it restarts after a
  // whole number of periods.
  initial clk = 1'b0;
  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  function automatic real ideal_level(input int unit);
    return 0.2 + 2.6 * unit / 16.0;
  endfunction

  function automatic real code_centre(input int code_value);
    return 0.2 + 2.6 * (code_value + 0.5) / 16.0;
  endfunction

  function automatic logic [14:0] thermometer(input int top);
    logic [14:0] word = '0;
    for (int bit_index = 0; bit_index < top; bit_index++) word[bit_index] = 1'b1;
    return word;
  endfunction

  // A bit is kept when at least two of itself and its two neighbours are
  // ones, and each top of a run of ones then adds its level to the code.
  function automatic logic [3:0] reference(input logic [14:0] word);
    logic [14:0] kept = '0;
    logic [3:0]  result = '0;
    int          ones;
    for (int bit_index = 0; bit_index < 15; bit_index++) begin
      ones = 0;
      if (bit_index == 0 || word[bit_index - 1]) ones++;
      if (word[bit_index]) ones++;
      if (bit_index < 14 && word[bit_index + 1]) ones++;
      kept[bit_index] = (ones >= 2);
    end
    for (int bit_index = 0; bit_index < 15; bit_index++) begin
      if (kept[bit_index] && (bit_index == 14 || !kept[bit_index + 1])) begin
        result = result | 4'(bit_index + 1);
      end
    end
    return result;
  endfunction

  function automatic logic [14:0] next_random();
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return state[14:0];
  endfunction

  // A delay within a picosecond of a cell's edge would leave the value that
  // a unit sees to rounding, so it stops the bench.
  function automatic int cell_of(input real delay);
    int index;
    index = int'($floor(delay / CELL));
    if (delay <= 0.0 || index >= CELLS || delay - index * CELL < 1.0e-3
        || (index + 1) * CELL - delay < 1.0e-3)
      $fatal(1, "remtap_encoder_tb: a delay of %.4f ns falls on a cell's edge or outside the window", delay);
    return index;
  endfunction

  // Each unit compares the input at its rising and at its falling delay
  // with its level. Where the two differ, the input crossed the level
  // between them, and the slower direction decides: a unit slow to rise
  // reads one only where both instants are above its level, a unit slow
  // to fall reads zero only where both are below it.
  function automatic logic [14:0] predicted();
    logic [14:0] word;
    logic        above_at_rising;
    logic        above_at_falling;
    for (int unit = 1; unit <= 15; unit++) begin
      above_at_rising  = window[cell_of(rising[unit])] > level[unit];
      above_at_falling = window[cell_of(falling[unit])] > level[unit];
      if (rising[unit] > falling[unit]) word[unit - 1] = above_at_rising & above_at_falling;
      else                              word[unit - 1] = above_at_rising | above_at_falling;
    end
    return word;
  endfunction

  function automatic logic is_thermometer(input logic [14:0] word);
    return (word & (word + 15'd1)) == '0;
  endfunction

  task automatic nominal_units();
    for (int unit = 1; unit <= 15; unit++) begin
      level[unit]   = ideal_level(unit);
      rising[unit]  = RISING;
      falling[unit] = FALLING;
    end
  endtask

  task automatic hold(input real value);
    for (int index = 0; index < CELLS; index++) window[index] = value;
  endtask

  // The input moves from one value to another at the middle of the window.
  task automatic step(input real first, input real second);
    for (int index = 0; index < CELLS; index++) window[index] = index < CELLS / 2 ? second : first;
  endtask

  task automatic give_parameters();
    for (int unit = 1; unit <= 15; unit++) begin
      converter.level[unit]         = level[unit];
      converter.rising_delay[unit]  = rising[unit];
      converter.falling_delay[unit] = falling[unit];
    end
  endtask

  // Gives the model the units' parameters before the window, drives the
  // window up to the rising edge, and then checks the sample before this
  // one, whose code the falling edge after this rising edge registered.
  task automatic convert(input logic [3:0] expected);
    logic [14:0] word;
    word = predicted();
    if (!is_thermometer(word)) irregular_words++;
    #(edge_time - (CELLS + 1) * CELL - $realtime);
    give_parameters();
    for (int index = CELLS - 1; index >= 0; index--) begin
      #(edge_time - (index + 1) * CELL - $realtime);
      vin = window[index];
    end
    #(edge_time + 0.75 * PERIOD - $realtime);
    checks++;
    if (code !== pending_code || ready !== 1'b1) begin
      failures++;
      if (failures <= REPORTED) begin
        $display("mismatch at %.3f ns: units read %015b, code %0d, expected %0d, ready %b",
                 $realtime, pending_word, code, pending_code, ready);
      end
    end
    pending_code = expected;
    pending_word = word;
    edge_time = edge_time + PERIOD;
  endtask

  // Structured cases must make the units read the word they were built for.
  task automatic convert_word(input logic [14:0] word, input logic [3:0] expected);
    if (predicted() !== word) begin
      $fatal(1, "remtap_encoder_tb: the units read %015b where the case needs %015b",
             predicted(), word);
    end
    convert(expected);
  endtask

  // checks ready and the code in a ready sequence
  task automatic expect_state(input logic expected_ready, input logic [3:0] expected_code,
                              input string stage);
    checks++;
    if (ready !== expected_ready || code !== expected_code) begin
      failures++;
      if (failures <= REPORTED) begin
        $display("%s at %.3f ns: ready %b, code %0d, expected ready %b, code %0d",
                 stage, $realtime, ready, code, expected_ready, expected_code);
      end
    end
  endtask

  // a quarter period after the next rising edge of the encoder's clock, the
  // falling edge of clk
  task automatic next_edge();
    @(negedge clk);
    #(0.25 * PERIOD);
  endtask

  // Called a quarter period after the release of rst_n and bias_ok, or after
  // the clock's restart. ready stays low and the code 0 through the two
  // synchroniser edges and READY_CYCLES - 1 more, and ready rises at edge
  // READY_CYCLES + 2 together with the held input's code.
  task automatic count_to_ready(input string stage);
    for (int edge_count = 1; edge_count <= ready_cycles + 1; edge_count++) begin
      next_edge();
      expect_state(1'b0, 4'd0, stage);
    end
    next_edge();
    expect_state(1'b1, 4'(HELD_CODE), stage);
    next_edge();
    expect_state(1'b1, 4'(HELD_CODE), stage);
  endtask

  initial begin
    logic [14:0] word;
    int          top;

    ready_cycles = converter.encoder.READY_CYCLES;
    rst_n = 1'b0;
    bias_ok = 1'b0;
    nominal_units();
    give_parameters();
    vin = code_centre(HELD_CODE);

    // ready sequences on a held input

    // reset and bias absent from time 0
    #(0.25 * PERIOD);
    expect_state(1'b0, 4'd0, "reset");

    // rst_n released alone leaves ready low
    next_edge();
    rst_n = 1'b1;
    for (int edge_count = 0; edge_count < 4; edge_count++) begin
      next_edge();
      expect_state(1'b0, 4'd0, "bias absent");
    end

    // the detector's first rise, and ready held high after the count's end
    bias_ok = 1'b1;
    count_to_ready("first rise");
    for (int edge_count = 0; edge_count < ready_cycles + 4; edge_count++) begin
      next_edge();
      expect_state(1'b1, 4'(HELD_CODE), "after the count's end");
    end

    // A drop of one cycle clears ready and the code at once, and the whole
    // count runs again.
    bias_ok = 1'b0;
    #(CLEAR_CHECK);
    expect_state(1'b0, 4'd0, "one-cycle drop");
    next_edge();
    bias_ok = 1'b1;
    count_to_ready("after a one-cycle drop");

    // The clock stops, and the bias falls and returns before the clock
    // restarts. ready falls without an edge, and the whole count runs on the
    // restarted clock.
    next_edge();
    clock_running = 1'b0;
    #(2.0 * PERIOD);
    bias_ok = 1'b0;
    #(CLEAR_CHECK);
    expect_state(1'b0, 4'd0, "drop with the clock stopped");
    #(3.0 * PERIOD - CLEAR_CHECK);
    bias_ok = 1'b1;
    #(3.0 * PERIOD);
    expect_state(1'b0, 4'd0, "bias back with the clock stopped");
    clock_running = 1'b1;
    count_to_ready("clock restarted");

    // reset with the bias present
    next_edge();
    rst_n = 1'b0;
    #(CLEAR_CHECK);
    expect_state(1'b0, 4'd0, "reset with the bias present");
    next_edge();
    rst_n = 1'b1;
    count_to_ready("after reset");

    // Conversions start at the next rising edge but one. The edge before
    // them decides on the held input.
    pending_code = 4'(HELD_CODE);
    pending_word = thermometer(HELD_CODE);
    edge_time = ($floor($realtime / PERIOD) + 1.5) * PERIOD;

    // clean codes at the middle of each code and 2 mV each side of each level
    for (int code_value = 0; code_value <= 15; code_value++) begin
      hold(code_centre(code_value));
      convert_word(thermometer(code_value), 4'(code_value));
    end
    for (int unit = 1; unit <= 15; unit++) begin
      hold(ideal_level(unit) - 0.002);
      convert_word(thermometer(unit - 1), 4'(unit - 1));
      hold(ideal_level(unit) + 0.002);
      convert_word(thermometer(unit), 4'(unit));
    end

    // A unit slow to rise misses a step up and leaves a zero inside the
    // ones, with two ones above it.
    for (top = 3; top <= 15; top++) begin
      for (int hole = 1; hole <= top - 2; hole++) begin
        nominal_units();
        rising[hole] = LATE;
        step(LOW, code_centre(top));
        convert_word(thermometer(top) & ~(15'd1 << (hole - 1)), 4'(top));
      end
    end

    // A unit slow to fall misses a step down and leaves a stray one at least
    // two places above the top.
    for (top = 0; top <= 12; top++) begin
      for (int stray = top + 2; stray < 15; stray++) begin
        nominal_units();
        falling[stray + 1] = LATE;
        step(HIGH, code_centre(top));
        convert_word(thermometer(top) | (15'd1 << stray), 4'(top));
      end
    end

    // A zero right below the top one makes a lone one that the vote removes
    // while it fills the zero, so the code lands one below the top.
    for (top = 2; top <= 15; top++) begin
      nominal_units();
      rising[top - 1] = LATE;
      step(LOW, code_centre(top));
      convert_word(thermometer(top) & ~(15'd1 << (top - 2)), 4'(top - 1));
    end

    // A full-scale sine on units with two levels swapped, one level two
    // codes high, units slow to rise or fall and one fast unit. Each cell
    // holds the sine's value at its middle.
    nominal_units();
    level[5] = ideal_level(6);
    level[6] = ideal_level(5);
    level[11] = ideal_level(13) + 0.05;
    rising[3] = LATE;
    falling[9] = 2.35;
    rising[14] = 1.85;
    falling[14] = 1.85;
    rising[12] = 0.15;
    falling[12] = 0.15;
    for (int sample = 0; sample < SINE_SAMPLES; sample++) begin
      for (int index = 0; index < CELLS; index++) begin
        window[index] = 1.5 + 1.4 * $sin(2.0 * PI * SINE_FREQUENCY
                                        * (edge_time - (index + 0.5) * CELL));
      end
      word = predicted();
      if (!is_thermometer(word)) sine_irregular_words++;
      convert(reference(word));
    end

    // Random words, each made by an input that is high, then low, then at
    // the middle of a random code. A unit reads one from the high part, zero
    // from the low part, or its own decision at the end, as its delays place
    // it.
    for (int count = 0; count < RANDOM_WORDS; count++) begin
      word = next_random();
      top = int'(next_random()) % 16;
      nominal_units();
      for (int index = 0; index < CELLS; index++) begin
        window[index] = index >= 12 ? HIGH : (index >= 6 ? LOW : code_centre(top));
      end
      for (int unit = 1; unit <= 15; unit++) begin
        if (word[unit - 1] && unit > top) begin
          rising[unit] = 3.35;
          falling[unit] = 3.6;
        end else if (!word[unit - 1] && unit <= top) begin
          rising[unit] = 2.35;
          falling[unit] = 2.1;
        end
      end
      convert_word(word, reference(word));
    end

    // flush the last word
    nominal_units();
    hold(LOW);
    convert(4'd0);

    $display("sine_irregular_words = %0d", sine_irregular_words);
    $display("irregular_words = %0d", irregular_words);
    $display("checks = %0d", checks);
    $display("random_state = %08h", state);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
