// Four-bit match detector with latched bits and a gated clock.
module eghv_ctrl (clk, en, a, b, gclk, match, lo);
  input clk;
  input en;
  input [3:0] a;
  input [3:0] b;
  output gclk;
  output match;
  output lo;
  wire [3:0] n_ab, n_a, n_b, diff, same, held;
  wire p0, p1, q0, q1, r, g;

  // bitwise equality, one XNOR of four NAND2 and an inverter per bit
  eg_nand2_1 u_ab0 (.A(a[0]), .B(b[0]), .Y(n_ab[0]));
  eg_nand2_1 u_a0 (.A(a[0]), .B(n_ab[0]), .Y(n_a[0]));
  eg_nand2_1 u_b0 (.A(b[0]), .B(n_ab[0]), .Y(n_b[0]));
  eg_nand2_1 u_x0 (.A(n_a[0]), .B(n_b[0]), .Y(diff[0]));
  eg_inv_1 u_s0 (.A(diff[0]), .Y(same[0]));
  eg_nand2_1 u_ab1 (.A(a[1]), .B(b[1]), .Y(n_ab[1]));
  eg_nand2_1 u_a1 (.A(a[1]), .B(n_ab[1]), .Y(n_a[1]));
  eg_nand2_1 u_b1 (.A(b[1]), .B(n_ab[1]), .Y(n_b[1]));
  eg_nand2_1 u_x1 (.A(n_a[1]), .B(n_b[1]), .Y(diff[1]));
  eg_inv_1 u_s1 (.A(diff[1]), .Y(same[1]));
  eg_nand2_1 u_ab2 (.A(a[2]), .B(b[2]), .Y(n_ab[2]));
  eg_nand2_1 u_a2 (.A(a[2]), .B(n_ab[2]), .Y(n_a[2]));
  eg_nand2_1 u_b2 (.A(b[2]), .B(n_ab[2]), .Y(n_b[2]));
  eg_nand2_1 u_x2 (.A(n_a[2]), .B(n_b[2]), .Y(diff[2]));
  eg_inv_1 u_s2 (.A(diff[2]), .Y(same[2]));
  eg_nand2_1 u_ab3 (.A(a[3]), .B(b[3]), .Y(n_ab[3]));
  eg_nand2_1 u_a3 (.A(a[3]), .B(n_ab[3]), .Y(n_a[3]));
  eg_nand2_1 u_b3 (.A(b[3]), .B(n_ab[3]), .Y(n_b[3]));
  eg_nand2_1 u_x3 (.A(n_a[3]), .B(n_b[3]), .Y(diff[3]));
  eg_inv_1 u_s3 (.A(diff[3]), .Y(same[3]));

  // each bit's match held while clk is high
  eg_rhllat_1 u_hold0 (.D(same[0]), .CLK(clk), .Q(held[0]));
  eg_rhllat_1 u_hold1 (.D(same[1]), .CLK(clk), .Q(held[1]));
  eg_rhllat_1 u_hold2 (.D(same[2]), .CLK(clk), .Q(held[2]));
  eg_rhllat_1 u_hold3 (.D(same[3]), .CLK(clk), .Q(held[3]));

  // AND of the four held bits
  eg_nand2_1 u_p0 (.A(held[0]), .B(held[1]), .Y(p0));
  eg_nand2_1 u_p1 (.A(held[2]), .B(held[3]), .Y(p1));
  eg_inv_1 u_q0 (.A(p0), .Y(q0));
  eg_inv_1 u_q1 (.A(p1), .Y(q1));
  eg_nand2_1 u_r (.A(q0), .B(q1), .Y(r));
  eg_inv_1 u_m (.A(r), .Y(match));

  // clock gate and constant output
  eg_nand2_1 u_g (.A(clk), .B(en), .Y(g));
  eg_inv_1 u_gclk (.A(g), .Y(gclk));
  eg_tiel_1 u_lo (.L_LO(lo));
endmodule
