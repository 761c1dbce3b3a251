`timescale 1ns/1ps

// One input vector and one output vector keep the port order fixed, because
// Verilator's vlnggen reorders separate ports.
// The first node of each XSPICE bracket list drives the most significant bit.
module remtap_encoder_cosim (
  input  wire [16:0] inputs,
  output wire [3:0]  outputs
);

  remtap_encoder encoder (
    .clk   (inputs[15]),
    .rst_n (inputs[16]),
    .therm (inputs[14:0]),
    .code  (outputs)
  );

endmodule
