// uxel_bias_replica: analog replica swing bias (no logic). VBN: tail bias for the CML cells.
`timescale 1ns/1ps
module uxel_bias_replica (output VBN);
endmodule
