`timescale 1ns/1ps

// One input vector and one output vector keep the port order fixed, because
// Verilator's vlnggen reorders separate ports.
// The first node of each XSPICE bracket list drives the most significant bit.
module remtap_encoder_cosim (
  input  wire [17:0] inputs,
  output wire [4:0]  outputs
);

  remtap_encoder encoder (
    .clk     (inputs[15]),
    .rst_n   (inputs[16]),
    .bias_ok (inputs[17]),
    .therm   (inputs[14:0]),
    .ready   (outputs[4]),
    .code    (outputs[3:0])
  );

endmodule
