// uxel_c2cml_mux2_2: 2:1 selector from CMOS inputs to a CML output pair (200 uA tail).
// ZP = S ? A1 : A0, ZN = ~ZP. VBN is the tail bias (analog), VDD/VSS are the supplies.
`timescale 1ns/1ps
module uxel_c2cml_mux2_2 (input S, input A0, input A1, output ZP, output ZN, input VBN);
  wire a0 = (A0 === 1'b1) ? 1'b1 : (A0 === 1'b0) ? 1'b0 : 1'bx;
  wire a1 = (A1 === 1'b1) ? 1'b1 : (A1 === 1'b0) ? 1'b0 : 1'bx;
  assign ZP = (S === 1'b1) ? a1 : (S === 1'b0) ? a0 : 1'bx;
  assign ZN = ~ZP;
endmodule
