// taps and fill are placed by block/flow.tcl; the function cells carry the placeholder topology WINNER
// until the topology study names one
module ncl_pipe (d0_0, d0_1, d1_0, d1_1, ko, q0_0, q0_1, q1_0, q1_1, ki, hi);
  input d0_0, d0_1, d1_0, d1_1;
  output ko;
  output q0_0, q0_1, q1_0, q1_1;
  input ki;
  output hi;

  wire k1, k1_buf, k2, k2_buf, ki_buf, lo;
  wire r1_a0, r1_a1, r1_b0, r1_b1, done1;
  wire r2_a0, r2_a1, r2_b0, r2_b1, done2;
  wire f_x0, f_x1, f_y0, f_y1, a0_b;
  wire done3;

  // stage 1, static
  hc_buf_x2 s1_ack (.A(k1), .Y(k1_buf));
  hc_th22_static_x1 s1_a0 (.A(d0_0), .B(k1_buf), .Q(r1_a0));
  hc_th22_static_x1 s1_a1 (.A(d0_1), .B(k1_buf), .Q(r1_a1));
  hc_th22_static_x1 s1_b0 (.A(d1_0), .B(k1_buf), .Q(r1_b0));
  hc_th22_static_x1 s1_b1 (.A(d1_1), .B(k1_buf), .Q(r1_b1));
  hc_th34w22_static_x1 s1_done (.A(r1_a0), .B(r1_a1), .C(r1_b0), .D(r1_b1), .Q(done1));
  hc_inv_x4 s1_ko (.A(done1), .Y(ko));

  // stage 2, semi-static; b1 drives six gate inputs, so its register gate is the X4 one
  hc_buf_x2 s2_ack (.A(k2), .Y(k2_buf));
  hc_th22_semistatic_x1 s2_a0 (.A(r1_a0), .B(k2_buf), .Q(r2_a0));
  hc_th22_semistatic_x1 s2_a1 (.A(r1_a1), .B(k2_buf), .Q(r2_a1));
  hc_th22_semistatic_x1 s2_b0 (.A(r1_b0), .B(k2_buf), .Q(r2_b0));
  hc_th22_semistatic_x4 s2_b1 (.A(r1_b1), .B(k2_buf), .Q(r2_b1));
  hc_th34w22_semistatic_x1 s2_done (.A(r2_a0), .B(r2_a1), .C(r2_b0), .D(r2_b1), .Q(done2));
  hc_inv_x1 s2_ko (.A(done2), .Y(k1));

  // function, bit 0: a xor b on the crossed rails
  hc_ao24_WINNER_x1 f0_0 (.A(r2_a0), .B(r2_b0), .C(r2_a1), .D(r2_b1), .Q(f_x0));
  hc_ao24_WINNER_x1 f0_1 (.A(r2_a1), .B(r2_b0), .C(r2_a0), .D(r2_b1), .Q(f_x1));

  // function, bit 1: a and b
  // a 2-of-3 over a0, b0, b1 sets on a0 once b has arrived, because b0 and b1 are never high together
  hc_th23_WINNER_x1 f1_a0 (.A(r2_a0), .B(r2_b0), .C(r2_b1), .Q(a0_b));
  hc_ao24_WINNER_x1 f1_0 (.A(a0_b), .B(a0_b), .C(r2_a1), .D(r2_b0), .Q(f_y0));
  // 3-of-4 with D tied low and b1 on two inputs sets on a1 and b1 alone
  hc_th34_WINNER_x1 f1_1 (.A(r2_a1), .B(r2_b1), .C(r2_b1), .D(lo), .Q(f_y1));
  hc_tielo tie_lo (.Y(lo));

  // stage 3, hold loop; the X4 gate drives an output port
  hc_buf_x2 s3_ack (.A(ki), .Y(ki_buf));
  hc_th22_loop_x1 s3_x0 (.A(f_x0), .B(ki_buf), .Q(q0_0));
  hc_th22_loop_x4 s3_x1 (.A(f_x1), .B(ki_buf), .Q(q0_1));
  hc_th22_loop_x1 s3_y0 (.A(f_y0), .B(ki_buf), .Q(q1_0));
  hc_th22_loop_x1 s3_y1 (.A(f_y1), .B(ki_buf), .Q(q1_1));
  hc_th34w22_loop_x1 s3_done (.A(q0_0), .B(q0_1), .C(q1_0), .D(q1_1), .Q(done3));
  hc_inv_x1 s3_ko (.A(done3), .Y(k2));

  hc_tiehi tie_hi (.Y(hi));
endmodule
