`timescale 1ns/1ps

module remtap_encoder_tb;

  localparam int RANDOM_WORDS = 4000;
  localparam int REPORTED = 10;

  logic        clk;
  logic        rst_n;
  logic [14:0] therm;
  logic [3:0]  code;

  // expected codes of the last two words, oldest first
  logic [3:0]  pipeline [2];
  logic [14:0] sent [2];

  int unsigned failures = 0;
  int unsigned checks = 0;
  bit [31:0]   state = 32'h2545_f491;

  remtap_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .code  (code)
  );

  initial clk = 1'b0;
  always #10 clk = ~clk;

  function automatic logic [14:0] thermometer(input int level);
    logic [14:0] word = '0;
    for (int bit_index = 0; bit_index < level; bit_index++) word[bit_index] = 1'b1;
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

  // The code of a word appears after the second rising edge, so each falling
  // edge checks the word sent two falling edges earlier.
  task automatic send(input logic [14:0] word, input logic [3:0] expected);
    @(negedge clk);
    checks++;
    if (code !== pipeline[0]) begin
      failures++;
      if (failures <= REPORTED) begin
        $display("mismatch: therm %015b gave code %0d, expected %0d", sent[0], code, pipeline[0]);
      end
    end
    pipeline[0] = pipeline[1];
    sent[0] = sent[1];
    pipeline[1] = expected;
    sent[1] = word;
    therm = word;
  endtask

  initial begin
    rst_n = 1'b0;
    therm = '0;

    // Reset leaves both registers at zero, so the first two checks expect code 0.
    pipeline[0] = '0;
    pipeline[1] = '0;
    sent[0] = '0;
    sent[1] = '0;
    repeat (2) @(negedge clk);
    #5 rst_n = 1'b1;

    // clean thermometer codes
    for (int level = 0; level <= 15; level++) begin
      send(thermometer(level), 4'(level));
    end

    // one zero inside the ones, with two ones above it
    for (int level = 3; level <= 15; level++) begin
      for (int hole = 0; hole <= level - 3; hole++) begin
        send(thermometer(level) & ~(15'd1 << hole), 4'(level));
      end
    end

    // one stray one at least two places above the top
    for (int level = 0; level <= 12; level++) begin
      for (int stray = level + 2; stray < 15; stray++) begin
        send(thermometer(level) | (15'd1 << stray), 4'(level));
      end
    end

    // A zero right below the top one makes a lone one that the vote removes
    // while it fills the zero, so the code lands one below the top.
    for (int level = 2; level <= 15; level++) begin
      send(thermometer(level) & ~(15'd1 << (level - 2)), 4'(level - 1));
    end

    // random words
    for (int count = 0; count < RANDOM_WORDS; count++) begin
      logic [14:0] word;
      word = next_random();
      send(word, reference(word));
    end

    // flush the last two words
    repeat (2) send('0, 4'd0);

    $display("checks = %0d", checks);
    $display("random_state = %08h", state);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
