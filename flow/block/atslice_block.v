// atslice_block: a registered 8-bit adder. Kit flip-flops with reset register
// the operands, the carry in and the carry out. Bits 0 to 3 are our full adder,
// bits 4 to 7 our XOR2 pair and MAJ3. Every sum bit is registered by TSDFF, which
// gets the bit directly on DP and through TSDLY on DN, so it stores the bit only
// once both rails agree. Structural, so that our row cells reach the routed
// block as drawn.
module atslice_block (clk, rst_n, a, b, ci, s, co);
  input clk, rst_n;
  input [7:0] a, b;
  input ci;
  output [7:0] s;
  output co;

  wire [7:0] a_q, b_q, p, sum, sum_late;
  wire [8:0] c;

  sg13g2_dfrbpq_1 reg_ci (.CLK(clk), .RESET_B(rst_n), .D(ci), .Q(c[0]));
  sg13g2_dfrbpq_1 reg_co (.CLK(clk), .RESET_B(rst_n), .D(c[8]), .Q(co));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : adder_bit
      sg13g2_dfrbpq_1 reg_a (.CLK(clk), .RESET_B(rst_n), .D(a[i]), .Q(a_q[i]));
      sg13g2_dfrbpq_1 reg_b (.CLK(clk), .RESET_B(rst_n), .D(b[i]), .Q(b_q[i]));
    end
    for (i = 0; i < 8; i = i + 1) begin : sum_bit
      atslice_tsdly_1 delay (.A(sum[i]), .X(sum_late[i]));
      atslice_tsdff_1 reg_s (.DP(sum[i]), .DN(sum_late[i]), .CK(clk), .Q(s[i]), .QN());
    end
    for (i = 0; i < 4; i = i + 1) begin : full_adder_bit
      atslice_fa_1 add (.A(a_q[i]), .B(b_q[i]), .CI(c[i]), .S(sum[i]), .CO(c[i+1]));
    end
    for (i = 4; i < 8; i = i + 1) begin : split_adder_bit
      atslice_xor2_1 half (.A(a_q[i]), .B(b_q[i]), .X(p[i]));
      atslice_xor2_1 full (.A(p[i]), .B(c[i]), .X(sum[i]));
      atslice_maj3_1 carry (.A(a_q[i]), .B(b_q[i]), .C(c[i]), .X(c[i+1]));
    end
  endgenerate
endmodule
