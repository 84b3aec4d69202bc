// uxel_cmlload_1: the two rppd loads of a CML stage, VDD -> ZP and VDD -> ZN: a pull-up on each output,
// which a conducting CML pair (uxel_cmlpair_1, strong 0) overrides. No pair conducting: both high.
`timescale 1ns/1ps
module uxel_cmlload_1 (inout ZP, inout ZN);
  pullup (ZP);
  pullup (ZN);
endmodule
