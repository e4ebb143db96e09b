// tarc_add8: the operands and results of every 8-bit adder topology sit in the kit's
// sg13g2_dfrbp_1 registers, and all adders read the same operand registers, so each
// topology's register-to-register path can be timed and routed beside the others.

module tarc_add8 (
    input        clk,
    input        rst_n,
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    input        sleep_n,
    output [7:0] s_kit,
    output       co_kit,
    output [7:0] s_mirror,
    output       co_mirror,
    output [7:0] s_ripple,
    output       co_ripple,
    output [7:0] s_manchester,
    output       co_manchester,
    output [7:0] s_dynamic,
    output       co_dynamic,
    output       x_spare,
    output       y_spare
);

  wire [7:0] a_q, b_q;
  wire       ci_q;
  wire [7:0] sum_kit, sum_mirror, sum_ripple, sum_manchester, sum_dynamic;
  wire       carry_kit, carry_mirror, carry_ripple, carry_manchester, carry_dynamic;

  // operand registers
  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : operands
      sg13g2_dfrbp_1 reg_a (.CLK(clk), .RESET_B(rst_n), .D(a[i]), .Q(a_q[i]), .Q_N());
      sg13g2_dfrbp_1 reg_b (.CLK(clk), .RESET_B(rst_n), .D(b[i]), .Q(b_q[i]), .Q_N());
    end
  endgenerate
  sg13g2_dfrbp_1 reg_ci (.CLK(clk), .RESET_B(rst_n), .D(ci), .Q(ci_q), .Q_N());

  // The footer, on a VGND net of its own until a gated adder shares it. Its enable comes from a
  // register, as the gated adder's will; nothing reads the footer, so it is kept by name.
  wire en_q, vgnd;
  sg13g2_dfrbp_1 reg_en (.CLK(clk), .RESET_B(rst_n), .D(sleep_n), .Q(en_q), .Q_N());
  (* keep *) tarc_sleep_ft_x4 footer (.EN(en_q), .VGND(vgnd));

  // adders
  kit_add8 kit (.a(a_q), .b(b_q), .ci(ci_q), .s(sum_kit), .co(carry_kit));
  mirror_add8 mirror (.a(a_q), .b(b_q), .ci(ci_q), .s(sum_mirror), .co(carry_mirror));
  ripple_add8 ripple (.a(a_q), .b(b_q), .ci(ci_q), .s(sum_ripple), .co(carry_ripple));
  manchester_add8 manchester (.a(a_q), .b(b_q), .ci(ci_q), .s(sum_manchester), .co(carry_manchester));

  // The dynamic adder evaluates while the clock is low: ADD is the inverted clock, so P and G
  // have the clock's high half to settle and the sums are captured as ADD falls.
  wire add;
  sg13g2_inv_1 add_driver (.A(clk), .Y(add));
  dynamic_add8 dynamic (.add(add), .a(a_q), .b(b_q), .ci(ci_q), .s(sum_dynamic), .co(carry_dynamic));

  // The XOR and XNOR cells as a spare pair on bit 0's operands, each into a register. They read
  // operand registers of their own, since the adders' already drive the fanout limit of 8.
  wire spare_a, spare_b, spare_xor, spare_xnor;
  sg13g2_dfrbp_1 reg_spare_a (.CLK(clk), .RESET_B(rst_n), .D(a[0]), .Q(spare_a), .Q_N());
  sg13g2_dfrbp_1 reg_spare_b (.CLK(clk), .RESET_B(rst_n), .D(b[0]), .Q(spare_b), .Q_N());
  tarc_xor2_x1 spare_x (.A(spare_a), .B(spare_b), .X(spare_xor));
  tarc_xnor2_x1 spare_y (.A(spare_a), .B(spare_b), .Y(spare_xnor));
  sg13g2_dfrbp_1 reg_x_spare (.CLK(clk), .RESET_B(rst_n), .D(spare_xor), .Q(x_spare), .Q_N());
  sg13g2_dfrbp_1 reg_y_spare (.CLK(clk), .RESET_B(rst_n), .D(spare_xnor), .Q(y_spare), .Q_N());

  // result registers
  generate
    for (i = 0; i < 8; i = i + 1) begin : results
      sg13g2_dfrbp_1 reg_s_kit (.CLK(clk), .RESET_B(rst_n), .D(sum_kit[i]), .Q(s_kit[i]), .Q_N());
      sg13g2_dfrbp_1 reg_s_mirror (.CLK(clk), .RESET_B(rst_n), .D(sum_mirror[i]), .Q(s_mirror[i]), .Q_N());
      sg13g2_dfrbp_1 reg_s_ripple (.CLK(clk), .RESET_B(rst_n), .D(sum_ripple[i]), .Q(s_ripple[i]), .Q_N());
      sg13g2_dfrbp_1 reg_s_manchester (.CLK(clk), .RESET_B(rst_n), .D(sum_manchester[i]), .Q(s_manchester[i]), .Q_N());
      sg13g2_dfrbp_1 reg_s_dynamic (.CLK(clk), .RESET_B(rst_n), .D(sum_dynamic[i]), .Q(s_dynamic[i]), .Q_N());
    end
  endgenerate
  sg13g2_dfrbp_1 reg_co_kit (.CLK(clk), .RESET_B(rst_n), .D(carry_kit), .Q(co_kit), .Q_N());
  sg13g2_dfrbp_1 reg_co_mirror (.CLK(clk), .RESET_B(rst_n), .D(carry_mirror), .Q(co_mirror), .Q_N());
  sg13g2_dfrbp_1 reg_co_ripple (.CLK(clk), .RESET_B(rst_n), .D(carry_ripple), .Q(co_ripple), .Q_N());
  sg13g2_dfrbp_1 reg_co_manchester (.CLK(clk), .RESET_B(rst_n), .D(carry_manchester), .Q(co_manchester), .Q_N());
  sg13g2_dfrbp_1 reg_co_dynamic (.CLK(clk), .RESET_B(rst_n), .D(carry_dynamic), .Q(co_dynamic), .Q_N());

endmodule

// Eight full adders of kit cells: P = A xor B, S = P xor C, and the carry
// CO = not(not(P and C) and not(A and B)) from sg13g2_a21oi_1 with inverters.
module kit_add8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

  wire [8:0] c;
  wire [7:0] p, g_n, g, c_n;
  assign c[0] = ci;
  assign co = c[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bits
      sg13g2_xor2_1 half (.A(a[i]), .B(b[i]), .X(p[i]));
      sg13g2_xor2_1 sum (.A(p[i]), .B(c[i]), .X(s[i]));
      sg13g2_nand2_1 generate_n (.A(a[i]), .B(b[i]), .Y(g_n[i]));
      sg13g2_inv_1 generate_p (.A(g_n[i]), .Y(g[i]));
      sg13g2_a21oi_1 carry_n (.A1(p[i]), .A2(c[i]), .B1(g[i]), .Y(c_n[i]));
      sg13g2_inv_1 carry (.A(c_n[i]), .Y(c[i+1]));
    end
  endgenerate

endmodule

// Eight tarc_fa_mirror_x1 in a ripple chain.
module mirror_add8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

  wire [8:0] c;
  assign c[0] = ci;
  assign co = c[8];

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bits
      tarc_fa_mirror_x1 fa (.A(a[i]), .B(b[i]), .CI(c[i]), .S(s[i]), .CO(c[i+1]));
    end
  endgenerate

endmodule

// Two tarc_cc_rca4 slices with the carry chained.
module ripple_add8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

  wire c4;

  tarc_cc_rca4 low (
      .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .B0(b[0]), .B1(b[1]), .B2(b[2]), .B3(b[3]), .CI(ci),
      .S0(s[0]), .S1(s[1]), .S2(s[2]), .S3(s[3]), .CO(c4));
  tarc_cc_rca4 high (
      .A0(a[4]), .A1(a[5]), .A2(a[6]), .A3(a[7]), .B0(b[4]), .B1(b[5]), .B2(b[6]), .B3(b[7]), .CI(c4),
      .S0(s[4]), .S1(s[5]), .S2(s[6]), .S3(s[7]), .CO(co));

endmodule

// Two tarc_cc_manch4 slices with the carry chained, each with a tarc_sum4 sum row:
// S[i] = P[i] xor C[i], with C[0] the carry-in and C[4] the lower slice's carry-out.
module manchester_add8 (
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

  wire [7:0] p, c;
  assign c[0] = ci;

  tarc_cc_manch4 low (
      .A0(a[0]), .A1(a[1]), .A2(a[2]), .A3(a[3]), .B0(b[0]), .B1(b[1]), .B2(b[2]), .B3(b[3]), .CI(c[0]),
      .C1(c[1]), .C2(c[2]), .C3(c[3]), .CO(c[4]), .P0(p[0]), .P1(p[1]), .P2(p[2]), .P3(p[3]));
  tarc_cc_manch4 high (
      .A0(a[4]), .A1(a[5]), .A2(a[6]), .A3(a[7]), .B0(b[4]), .B1(b[5]), .B2(b[6]), .B3(b[7]), .CI(c[4]),
      .C1(c[5]), .C2(c[6]), .C3(c[7]), .CO(co), .P0(p[4]), .P1(p[5]), .P2(p[6]), .P3(p[7]));

  sum_row8 sums (.p(p), .c(c), .s(s));

endmodule

// Two tarc_cc_dyn4 slices on one ADD with the carry chained. P and G come from tarc_pg_x1, so
// they are never both high, and each slice has a tarc_sum4 sum row: S[i] = P[i] xor C[i], with
// C[0] the carry-in.
module dynamic_add8 (
    input        add,
    input  [7:0] a,
    input  [7:0] b,
    input        ci,
    output [7:0] s,
    output       co
);

  wire [7:0] p, g, c;
  assign c[0] = ci;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bits
      tarc_pg_x1 pg (.A(a[i]), .B(b[i]), .P(p[i]), .G(g[i]));
    end
  endgenerate

  tarc_cc_dyn4 low (
      .P0(p[0]), .P1(p[1]), .P2(p[2]), .P3(p[3]), .G0(g[0]), .G1(g[1]), .G2(g[2]), .G3(g[3]), .CI(c[0]),
      .ADD(add), .C1(c[1]), .C2(c[2]), .C3(c[3]), .CO(c[4]));
  tarc_cc_dyn4 high (
      .P0(p[4]), .P1(p[5]), .P2(p[6]), .P3(p[7]), .G0(g[4]), .G1(g[5]), .G2(g[6]), .G3(g[7]), .CI(c[4]),
      .ADD(add), .C1(c[5]), .C2(c[6]), .C3(c[7]), .CO(co));

  sum_row8 sums (.p(p), .c(c), .s(s));

endmodule

// The sum row of an 8-bit adder: two tarc_sum4, S[i] = P[i] xor C[i].
module sum_row8 (
    input  [7:0] p,
    input  [7:0] c,
    output [7:0] s
);

  tarc_sum4 low (
      .P0(p[0]), .P1(p[1]), .P2(p[2]), .P3(p[3]), .C0(c[0]), .C1(c[1]), .C2(c[2]), .C3(c[3]),
      .S0(s[0]), .S1(s[1]), .S2(s[2]), .S3(s[3]));
  tarc_sum4 high (
      .P0(p[4]), .P1(p[5]), .P2(p[6]), .P3(p[7]), .C0(c[4]), .C1(c[5]), .C2(c[6]), .C3(c[7]),
      .S0(s[4]), .S1(s[5]), .S2(s[6]), .S3(s[7]));

endmodule
