`timescale 1ns/1ps

// One input vector and one output vector keep the port order fixed, because
// Verilator's vlnggen reorders separate ports.
// The first node of each XSPICE bracket list drives the most significant bit.
// READY_CYCLES of 0 keeps the encoder's own count. The benches that judge
// conversion alone set 1, so that the count does not add its cycles to
// every converter run, and the ready bench keeps the encoder's own.
module remtap_encoder_cosim #(
  parameter int READY_CYCLES = 0
) (
  input  wire [17:0] inputs,
  output wire [4:0]  outputs
);

  if (READY_CYCLES > 0) begin : given_count
    remtap_encoder #(.READY_CYCLES(READY_CYCLES)) encoder (
      .clk     (inputs[15]),
      .rst_n   (inputs[16]),
      .bias_ok (inputs[17]),
      .therm   (inputs[14:0]),
      .ready   (outputs[4]),
      .code    (outputs[3:0])
    );
  end else begin : own_count
    remtap_encoder encoder (
      .clk     (inputs[15]),
      .rst_n   (inputs[16]),
      .bias_ok (inputs[17]),
      .therm   (inputs[14:0]),
      .ready   (outputs[4]),
      .code    (outputs[3:0])
    );
  end

endmodule
