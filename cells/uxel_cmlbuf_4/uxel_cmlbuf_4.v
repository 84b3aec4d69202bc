// uxel_cmlbuf_4: CML buffer. A CML pair carries the sign of XP - XN; ZP follows AP.
// VBN is the tail bias (analog), VDD/VSS are the supplies; neither changes the logic.
`timescale 1ns/1ps
module uxel_cmlbuf_4 (input AP, input AN, output ZP, output ZN, input VBN);
  assign ZP = (AP === ~AN) ? AP : 1'bx;
  assign ZN = ~ZP;
endmodule
