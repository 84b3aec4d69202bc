// uxel_cml2c_2: CML-to-CMOS converter. Z follows the sign of AP - AN.
// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.
`timescale 1ns/1ps
module uxel_cml2c_2 (input AP, input AN, output Z, input VBN);
  assign Z = (AP === ~AN) ? AP : 1'bx;
endmodule
