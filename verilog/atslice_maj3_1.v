// atslice_maj3_1: three-input majority, the carry of a full adder
// Written by atslice.verilog; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF).
`timescale 1ns / 1ps
module atslice_maj3_1 (X, A, B, C);
  output X;
  input A, B, C;

  assign X = ((A & B) | (A & C)) | (B & C);

  specify
    if (B == 1'b0 && C == 1'b1) (A => X) = (0.208, 0.212);
    if (B == 1'b1 && C == 1'b0) (A => X) = (0.211, 0.217);
    ifnone (A => X) = (0.211, 0.217);
    if (A == 1'b0 && C == 1'b1) (B => X) = (0.210, 0.212);
    if (A == 1'b1 && C == 1'b0) (B => X) = (0.209, 0.199);
    ifnone (B => X) = (0.210, 0.212);
    if (A == 1'b0 && B == 1'b1) (C => X) = (0.217, 0.219);
    if (A == 1'b1 && B == 1'b0) (C => X) = (0.209, 0.204);
    ifnone (C => X) = (0.217, 0.219);
  endspecify
endmodule
