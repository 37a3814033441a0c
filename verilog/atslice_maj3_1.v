// atslice_maj3_1: three-input majority, the carry of a full adder
// Written by atslice.verilog; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF).
`timescale 1ns / 1ps
module atslice_maj3_1 (X, A, B, C);
  output X;
  input A, B, C;

  assign X = ((A & B) | (A & C)) | (B & C);

  specify
    if (B == 1'b0 && C == 1'b1) (A => X) = (0.202, 0.214);
    if (B == 1'b1 && C == 1'b0) (A => X) = (0.205, 0.218);
    ifnone (A => X) = (0.205, 0.218);
    if (A == 1'b0 && C == 1'b1) (B => X) = (0.204, 0.214);
    if (A == 1'b1 && C == 1'b0) (B => X) = (0.203, 0.200);
    ifnone (B => X) = (0.204, 0.214);
    if (A == 1'b0 && B == 1'b1) (C => X) = (0.211, 0.220);
    if (A == 1'b1 && B == 1'b0) (C => X) = (0.203, 0.206);
    ifnone (C => X) = (0.211, 0.220);
  endspecify
endmodule
