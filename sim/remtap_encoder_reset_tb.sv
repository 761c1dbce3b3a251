`timescale 1ns/1ps

module remtap_encoder_reset_tb;

  // cycles checked after the ready count's end
  localparam int CHECKED_CYCLES = 8;

  logic        clk;
  logic        rst_n;
  logic        bias_ok;
  logic [14:0] therm;
  logic        ready;
  logic [3:0]  code;

  int unsigned unknown_outputs = 0;

  remtap_encoder encoder (
    .clk     (clk),
    .rst_n   (rst_n),
    .bias_ok (bias_ok),
    .therm   (therm),
    .ready   (ready),
    .code    (code)
  );

  task automatic count_unknown();
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      if (code[bit_index] === 1'bx || code[bit_index] === 1'bz) unknown_outputs++;
    end
    if (ready === 1'bx || ready === 1'bz) unknown_outputs++;
  endtask

  // A fall of rst_n at time 0 reaches the registers only if they already wait
  // on it, which Icarus 13 gives in either file order.
  initial begin
    rst_n = 1'b0;
    bias_ok = 1'b1;
    clk = 1'bx;
    therm = 'x;

    // start the clock and drive the inputs
    #50 clk = 1'b0;
    therm = 15'h007f;
    fork
      forever #10 clk = ~clk;
    join_none

    // Release reset before the first rising edge, so that only the
    // asynchronous reset can have set the registers.
    #5 rst_n = 1'b1;
    count_unknown();

    for (int cycle = 0; cycle < encoder.READY_CYCLES + 2 + CHECKED_CYCLES; cycle++) begin
      @(negedge clk);
      count_unknown();
      therm = (therm == '1) ? '0 : {therm[13:0], 1'b1};
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
