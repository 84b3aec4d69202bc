// uxel_cmlpair_1: tail-less CML pair with open drains. T is a current input: 1 = it carries a tail current
// (as uxel_isteer4's I0..I3 in its model). While T = 1 the pair pulls ZN low when AP is high and ZP low when
// AN is high; an output it does not pull is released (z), and a load (uxel_cmlload_1) pulls it high, so
// ZP follows AP once loaded. T = 0: both outputs released. VDD/VSS are the supplies; no logic.
`timescale 1ns/1ps
module uxel_cmlpair_1 (input AP, input AN, output ZP, output ZN, input T);
  wire ok = (T === 1'b1) && (AP === ~AN);
  assign ZN = (T === 1'b0) ? 1'bz : ok ? (AP ? 1'b0 : 1'bz) : 1'bx;
  assign ZP = (T === 1'b0) ? 1'bz : ok ? (AN ? 1'b0 : 1'bz) : 1'bx;
endmodule
