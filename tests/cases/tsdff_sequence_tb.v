// Replays a sequence of (DP, DN) pairs on atslice_tsdff_1, one every 2 ns with CK low,
// then raises CK and prints Q. The sequence comes in as +seq=<pairs>, for example
// +seq=11011000 for 11, then 01, then 10 and 00; the first pair is stored by a CK rise of its own.
`timescale 1ns / 1ps
module tsdff_sequence_tb;
  reg DP, DN, CK;
  wire Q, QN;
  reg [8*64-1:0] seq;
  integer count, i;

  atslice_tsdff_1 dut (.Q(Q), .QN(QN), .DP(DP), .DN(DN), .CK(CK));

  initial begin
    if (!$value$plusargs("seq=%s", seq)) begin
      $display("error: no +seq");
      $finish;
    end
    count = 0;
    while (count < 64 && seq[8*count +: 8] != 0) count = count + 1;
    if (count < 4 || count % 2) begin
      $display("error: +seq needs two or more pairs");
      $finish;
    end
    CK = 0;
    DP = seq[8*(count-1) +: 8] == "1";
    DN = seq[8*(count-2) +: 8] == "1";
    #2 CK = 1;
    #2 CK = 0;
    for (i = count - 3; i >= 1; i = i - 2) begin
      DP = seq[8*i +: 8] == "1";
      DN = seq[8*(i-1) +: 8] == "1";
      #2;
    end
    CK = 1;
    #1 $display("Q = %b QN = %b", Q, QN);
    $finish;
  end
endmodule
