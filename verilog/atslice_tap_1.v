// atslice_tap_1: well and substrate ties, no logic
// Written by atslice.verilog.
`timescale 1ns / 1ps
module atslice_tap_1 ();
endmodule
