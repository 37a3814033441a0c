// atslice_fa_1: full adder
// Written by atslice.verilog; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF).
`timescale 1ns / 1ps
module atslice_fa_1 (S, CO, A, B, CI);
  output S;
  output CO;
  input A, B, CI;

  assign S = (A ^ B) ^ CI;
  assign CO = ((A & B) | (A & CI)) | (B & CI);

  specify
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.305, 0.307);
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.367, 0.369);
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.265, 0.266);
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.326, 0.329);
    ifnone (A => S) = (0.367, 0.369);
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.300, 0.301);
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.361, 0.365);
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.263, 0.264);
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.324, 0.327);
    ifnone (B => S) = (0.361, 0.365);
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.183, 0.190);
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.207, 0.218);
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.207, 0.218);
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.183, 0.190);
    ifnone (CI => S) = (0.207, 0.218);
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.212, 0.217);
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.215, 0.221);
    ifnone (A => CO) = (0.215, 0.221);
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.214, 0.216);
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.213, 0.203);
    ifnone (B => CO) = (0.214, 0.216);
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.221, 0.222);
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.212, 0.208);
    ifnone (CI => CO) = (0.221, 0.222);
  endspecify
endmodule
