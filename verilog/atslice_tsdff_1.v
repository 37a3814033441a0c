// atslice_tsdff_1: dual-rail flip-flop on CK rising
// Written by atslice.verilog from cells/atslice_tsdff_1.v; path delays are atslice_tt_1p20V_25C's table centres (slew 0.1 ns, load 20 fF), and setup, hold and widths its constraint tables' centres, the larger of rise and fall.
// The master is transparent while CK is low and loads only while DP and DN agree, so
// with the inputs apart it keeps its last agreed value (IQM). The slave takes the master
// on CK rising. With DP = DN the cell is a D flip-flop.
`timescale 1ns / 1ps
module atslice_tsdff_1 (Q, QN, DP, DN, CK);
  output Q, QN;
  input DP, DN, CK;
  reg IQM, IQ;

  always @(DP or DN or CK)
    if (!CK)
      IQM <= (DP & DN) | (IQM & (DP | DN));

  always @(posedge CK)
    IQ <= IQM;

  assign Q = IQ;
  assign QN = !IQ;

  specify
    (CK => Q) = (0.475, 0.512);
    (CK => QN) = (0.494, 0.472);
    $setup(DP, posedge CK, 0.127);
    $hold(posedge CK, DP, 0.101);
    $setup(DN, posedge CK, 0.126);
    $hold(posedge CK, DN, 0.027);
    $width(posedge CK, 0.252);
    $width(negedge CK, 0.201);
  endspecify
endmodule
