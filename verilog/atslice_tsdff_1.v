// atslice_tsdff_1: dual-rail flip-flop on CK rising
// Written by atslice.verilog from cells/atslice_tsdff_1.v; no path delays, because atslice_tt_1p20V_25C has no atslice_tsdff_1.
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
endmodule
