// uxel_cml2c_cmp_1: CML-to-CMOS converter. Z follows the sign of AP - AN, ZN is its complement.
// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.
`timescale 1ns/1ps
module uxel_cml2c_cmp_1 (input AP, input AN, output Z, output ZN, input VBN);
  assign Z = (AP === ~AN) ? AP : 1'bx;
  assign ZN = ~Z;
endmodule
