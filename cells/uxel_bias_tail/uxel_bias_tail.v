// uxel_bias_tail: analog tail reference (no logic). IREF: reference current drawn out of the pin;
// VBN: tail bias for the CML cells. The model only declares the ports.
`timescale 1ns/1ps
module uxel_bias_tail (inout IREF, output VBN);
endmodule
