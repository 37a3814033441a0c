// atslice_tsdly_1: delay element, X follows A after the separation delay TD
// Written by atslice.verilog; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF).
`timescale 1ns / 1ps
module atslice_tsdly_1 (X, A);
  output X;
  input A;

  assign X = A;

  specify
    ifnone (A => X) = (0.703, 0.707);
  endspecify
endmodule
