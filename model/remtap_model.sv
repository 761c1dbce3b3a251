`timescale 1ns/1fs

`include "remtap_encoder.sv"

module remtap_model #(
  parameter int HISTORY = 4096
) (
  input  logic       clk,
  input  logic       rst_n,
  // the bias detector's level, high when the bias current is present
  input  logic       bias_ok,
  input  real        vin,
  output logic       ready,
  output logic [3:0] code
);

  // trip level in volts and sampling delays in ns of units 1 to 15
  real level         [1:15];
  real rising_delay  [1:15];
  real falling_delay [1:15];

  logic [14:0] therm;
  logic        clkd;

  // The last HISTORY changes of vin are kept in a ring with their times, and
  // vin counts as held between two changes, as the port holds it.
  real change_time  [HISTORY];
  real change_value [HISTORY];
  int  newest;
  int  stored;

  always @(vin) begin
    newest = newest == HISTORY - 1 ? 0 : newest + 1;
    change_time[newest]  = $realtime;
    change_value[newest] = vin;
    if (stored < HISTORY) stored++;
  end

  // ring slot of the kept change with this rank, 0 being the oldest
  function automatic int slot(int rank);
    return (newest + HISTORY - stored + 1 + rank) % HISTORY;
  endfunction

  function automatic real input_at(real when);
    int low;
    int high;
    int middle;
    if (stored == 0) return vin;
    if (when < change_time[slot(0)]) begin
      if (stored == HISTORY)
        $fatal(1, "remtap_model: the last %0d changes of vin do not reach %.3f ns back",
               HISTORY, $realtime - when);
      return change_value[slot(0)];
    end
    // last change at or before the instant
    low  = 0;
    high = stored - 1;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (change_time[slot(middle)] <= when) low = middle;
      else high = middle - 1;
    end
    return change_value[slot(low)];
  endfunction

  // input that one unit sees at an instant
  // Where vin crosses the level between the two delayed instants, the crossing's
  // direction picks the delay. Elsewhere both delays give the same decision.
  function automatic real sampled(int unit, real now);
    real at_rising_delay;
    real at_falling_delay;
    logic rising;
    at_rising_delay  = input_at(now - rising_delay[unit]);
    at_falling_delay = input_at(now - falling_delay[unit]);
    if (rising_delay[unit] > falling_delay[unit]) rising = at_falling_delay > at_rising_delay;
    else rising = at_rising_delay > at_falling_delay;
    return rising ? at_rising_delay : at_falling_delay;
  endfunction

  // comparator decisions
  always @(posedge clk) begin
    for (int unit = 1; unit <= 15; unit++)
      therm[unit - 1] <= sampled(unit, $realtime) > level[unit];
  end

  // encoder on the inverted clock
  assign clkd = ~clk;

  remtap_encoder encoder (
    .clk     (clkd),
    .rst_n   (rst_n),
    .bias_ok (bias_ok),
    .therm   (therm),
    .ready   (ready),
    .code    (code)
  );

endmodule
