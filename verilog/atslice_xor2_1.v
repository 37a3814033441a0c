// atslice_xor2_1: two-input exclusive OR
`timescale 1ns / 1ps
module atslice_xor2_1 (X, A, B);
  output X;
  input A, B;

  assign X = A ^ B;
endmodule
