// Bus wrapper that puts the correction logic behind one input and one output vector for d_cosim.
`timescale 1ns/1ps
module hompipe_correct_cosim (
  input  logic [20:0] in_bus,   // clk, rst_n, test, raw[17:0]
  output logic [10:0] out_bus   // valid, code[9:0]
);

  hompipe_correct correct (
    .clk   (in_bus[20]),
    .rst_n (in_bus[19]),
    .test  (in_bus[18]),
    .raw   (in_bus[17:0]),
    .code  (out_bus[9:0]),
    .valid (out_bus[10])
  );

endmodule
