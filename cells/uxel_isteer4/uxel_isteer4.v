// uxel_isteer4: 1-of-4 current-steering decoder. I0..I3 are current outputs (sinks); the model's
// output bit is 1 on the output that carries the tail current. EN = 0 parks the current (no output).
// VBN is the tail bias (analog) and does not change the logic.
`timescale 1ns/1ps
module uxel_isteer4 (input S0, input S1, input EN, output I0, output I1, output I2, output I3, input VBN);
  assign I0 = EN & ~S1 & ~S0;
  assign I1 = EN & ~S1 &  S0;
  assign I2 = EN &  S1 & ~S0;
  assign I3 = EN &  S1 &  S0;
endmodule
