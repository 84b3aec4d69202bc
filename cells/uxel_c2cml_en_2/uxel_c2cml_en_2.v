// uxel_c2cml_en_2: CMOS-to-CML converter (200 uA tail) with a CMOS enable.
// EN = 1: CML output pair Z follows A (ZP = A, ZN = ~A).
// EN = 0: disabled, the tail current flows into a dummy device to VDD: BOTH outputs high (ZP = ZN = 1).
// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.
`timescale 1ns/1ps
module uxel_c2cml_en_2 (input A, input EN, output ZP, output ZN, input VBN);
  wire z = (A === 1'b1) ? 1'b1 : (A === 1'b0) ? 1'b0 : 1'bx;
  assign ZP = (EN === 1'b1) ? z : (EN === 1'b0) ? 1'b1 : 1'bx;
  assign ZN = (EN === 1'b1) ? ~z : (EN === 1'b0) ? 1'b1 : 1'bx;
endmodule
