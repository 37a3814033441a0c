// atslice_maj3_1: three-input majority, the carry of a full adder
`timescale 1ns / 1ps
module atslice_maj3_1 (X, A, B, C);
  output X;
  input A, B, C;

  assign X = (A & B) | (A & C) | (B & C);
endmodule
