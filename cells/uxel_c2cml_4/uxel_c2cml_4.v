// uxel_c2cml_4: CMOS-to-CML converter (400 uA tail). CMOS input A, CML output pair Z: ZP follows A.
// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.
`timescale 1ns/1ps
module uxel_c2cml_4 (input A, output ZP, output ZN, input VBN);
  assign ZP = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
  assign ZN = ~ZP;
endmodule
