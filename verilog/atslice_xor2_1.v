// atslice_xor2_1: two-input exclusive OR
// Written by atslice.verilog; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF).
`timescale 1ns / 1ps
module atslice_xor2_1 (X, A, B);
  output X;
  input A, B;

  assign X = A ^ B;

  specify
    if (B == 1'b0) (A => X) = (0.233, 0.226);
    if (B == 1'b1) (A => X) = (0.190, 0.185);
    ifnone (A => X) = (0.233, 0.226);
    if (A == 1'b0) (B => X) = (0.225, 0.219);
    if (A == 1'b1) (B => X) = (0.189, 0.182);
    ifnone (B => X) = (0.225, 0.219);
  endspecify
endmodule
