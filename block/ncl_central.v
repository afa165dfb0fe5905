// taps and fill are placed by block/flow.tcl
module ncl_central (a, b, c, y0, y1, y2, y3, y4, y5, y6, y7);
  input a, b, c;
  output y0, y1, y2, y3, y4, y5, y6, y7;

  wire n0_1, n0_2, n0_3, n0_4, n0_5, n0_6, n0_7;
  wire n1_1, n1_2, n1_3, n1_4, n1_5;
  wire n2_1, n2_2, n2_3, n2_4;
  wire n3_1, n3_2;

  // a to y0, eight stages
  hc_inv_x1 u0_0 (.A(a), .Y(n0_1));
  hc_inv_x1 u0_1 (.A(n0_1), .Y(n0_2));
  hc_inv_x1 u0_2 (.A(n0_2), .Y(n0_3));
  hc_inv_x1 u0_3 (.A(n0_3), .Y(n0_4));
  hc_inv_x1 u0_4 (.A(n0_4), .Y(n0_5));
  hc_inv_x1 u0_5 (.A(n0_5), .Y(n0_6));
  hc_inv_x1 u0_6 (.A(n0_6), .Y(n0_7));
  hc_inv_x1 u0_7 (.A(n0_7), .Y(y0));

  // b to y1, six stages
  hc_inv_x1 u1_0 (.A(b), .Y(n1_1));
  hc_inv_x1 u1_1 (.A(n1_1), .Y(n1_2));
  hc_inv_x1 u1_2 (.A(n1_2), .Y(n1_3));
  hc_inv_x1 u1_3 (.A(n1_3), .Y(n1_4));
  hc_inv_x1 u1_4 (.A(n1_4), .Y(n1_5));
  hc_inv_x1 u1_5 (.A(n1_5), .Y(y1));

  // c to y2, five stages
  hc_inv_x1 u2_0 (.A(c), .Y(n2_1));
  hc_inv_x1 u2_1 (.A(n2_1), .Y(n2_2));
  hc_inv_x1 u2_2 (.A(n2_2), .Y(n2_3));
  hc_inv_x1 u2_3 (.A(n2_3), .Y(n2_4));
  hc_inv_x1 u2_4 (.A(n2_4), .Y(y2));

  // branch of the first chain to y3, so that n0_4 drives two inputs
  hc_inv_x1 u3_0 (.A(n0_4), .Y(n3_1));
  hc_inv_x1 u3_1 (.A(n3_1), .Y(n3_2));
  hc_inv_x1 u3_2 (.A(n3_2), .Y(y3));

  // 2-of-2 gates, one of each topology, in a chain from the inverter chains
  wire q0, q1, q2;
  hc_th22_static_x1 g0 (.A(n0_2), .B(n1_2), .Q(q0));
  hc_th22_semistatic_x1 g1 (.A(q0), .B(n2_2), .Q(q1));
  hc_th22_loop_x1 g2 (.A(q1), .B(n3_1), .Q(q2));

  // 3W22-of-4 gates, one of each topology, after the 2-of-2 chain
  wire q3, q4, q5;
  hc_th34w22_static_x1 g3 (.A(n0_3), .B(n1_3), .C(n2_3), .D(q2), .Q(q3));
  hc_th34w22_semistatic_x1 g4 (.A(q3), .B(n0_5), .C(n1_4), .D(n3_2), .Q(q4));
  hc_th34w22_loop_x1 g5 (.A(q4), .B(n0_6), .C(n1_5), .D(n2_4), .Q(q5));

  // drive 4 cells, one of each, from the 3W22-of-4 chain to y4
  wire q7, q8;
  hc_th22_semistatic_x4 g7 (.A(q5), .B(n2_3), .Q(q7));
  hc_th22_loop_x4 g8 (.A(q7), .B(n3_2), .Q(q8));
  hc_inv_x4 u4_0 (.A(q8), .Y(y4));

  // core cells: a buffer off the third chain, and constant outputs from the ties
  hc_buf_x2 u5_0 (.A(n2_3), .Y(y5));
  hc_tiehi u6_0 (.Y(y6));
  hc_tielo u7_0 (.Y(y7));
endmodule
