// 4:1 multiplexer
module mux41 (CK, RST_N, D1, D2, D3, D4, Y);
  input CK;
  input RST_N;
  input D1;
  input D2;
  input D3;
  input D4;
  output Y;

  wire half, half_n, half_buf;
  wire high_p, high_n;
  wire low_p, low_n;
  wire reg_p, reg_n;
  wire d1_n, d2_n, d3_n, d4_n;
  wire d1_a, d4_b;
  wire low1_a1, low1_a2, low1_b1, low1_b2, low1_b3, low1_y;
  wire low2_a1, low2_a2, low2_b1, low2_b2, low2_b3, low2_y;
  wire high_a1, high_a2, high_b1, high_b2, high_b3, high_y;

  // Divide CK by two for the low-speed units and the input register
  sg13g2_dfrbp_1 div_ff (.CLK(CK), .D(half_n), .RESET_B(RST_N), .Q(half), .Q_N(half_n));

  // Buffer the divided clock. The SDC puts the generated clock on this gate, not on the flip-flop.
  sg13g2_buf_2 div_buf (.A(half), .X(half_buf));

  // Make each complementary pair in one clock buffer
  jl_clkbuf_4 high_clkbuf (.CK(CK), .CKP(high_p), .CKN(high_n));
  jl_clkbuf_2 low_clkbuf (.CK(half_buf), .CKP(low_p), .CKN(low_n));
  jl_clkbuf_1 reg_clkbuf (.CK(half_buf), .CKP(reg_p), .CKN(reg_n));

  // Hold the four inputs while the divided clock is low
  jl_tglatchr_1 reg_d1 (.D(D1), .CLK(reg_p), .CLKN(reg_n), .QN(d1_n));
  jl_tglatchr_1 reg_d2 (.D(D2), .CLK(reg_p), .CLKN(reg_n), .QN(d2_n));
  jl_tglatchr_1 reg_d3 (.D(D3), .CLK(reg_p), .CLKN(reg_n), .QN(d3_n));
  jl_tglatchr_1 reg_d4 (.D(D4), .CLK(reg_p), .CLKN(reg_n), .QN(d4_n));

  // Invert D1 and D4 once more. Every latch inverts, so the register and a two-latch path leave
  // a path inverted, and only D2 and D3 pass an even number of latches on their own.
  sg13g2_inv_1 inv_d1 (.A(d1_n), .Y(d1_a));
  sg13g2_inv_1 inv_d4 (.A(d4_n), .Y(d4_b));

  // Interleave D1 and D3 in the first low-speed unit
  jl_latch4t_1 low1_la1 (.D(d1_a), .CLK(low_n), .QN(low1_a1));
  jl_latch4t_1 low1_la2 (.D(low1_a1), .CLK(low_p), .QN(low1_a2));
  jl_latch4t_1 low1_lb1 (.D(d3_n), .CLK(low_n), .QN(low1_b1));
  jl_latch4t_1 low1_lb2 (.D(low1_b1), .CLK(low_p), .QN(low1_b2));
  jl_latch4t_1 low1_lb3 (.D(low1_b2), .CLK(low_n), .QN(low1_b3));
  jl_tgsel_1 low1_sel (.A0(low1_a2), .A1(low1_b3), .S(low_p), .SN(low_n), .Y(low1_y));

  // Interleave D2 and D4 in the second low-speed unit, whose output is inverted
  jl_latch4t_1 low2_la1 (.D(d2_n), .CLK(low_n), .QN(low2_a1));
  jl_latch4t_1 low2_la2 (.D(low2_a1), .CLK(low_p), .QN(low2_a2));
  jl_latch4t_1 low2_lb1 (.D(d4_b), .CLK(low_n), .QN(low2_b1));
  jl_latch4t_1 low2_lb2 (.D(low2_b1), .CLK(low_p), .QN(low2_b2));
  jl_latch4t_1 low2_lb3 (.D(low2_b2), .CLK(low_n), .QN(low2_b3));
  jl_tgsel_1 low2_sel (.A0(low2_a2), .A1(low2_b3), .S(low_p), .SN(low_n), .Y(low2_y));

  // Interleave the two low-speed streams in the high-speed unit
  jl_tglatch_1 high_la1 (.D(low1_y), .CLK(high_n), .CLKN(high_p), .QN(high_a1));
  jl_tglatch_1 high_la2 (.D(high_a1), .CLK(high_p), .CLKN(high_n), .QN(high_a2));
  jl_tglatch_1 high_lb1 (.D(low2_y), .CLK(high_n), .CLKN(high_p), .QN(high_b1));
  jl_tglatch_1 high_lb2 (.D(high_b1), .CLK(high_p), .CLKN(high_n), .QN(high_b2));
  jl_tglatch_1 high_lb3 (.D(high_b2), .CLK(high_n), .CLKN(high_p), .QN(high_b3));
  jl_tgsel_1 high_sel (.A0(high_a2), .A1(high_b3), .S(high_p), .SN(high_n), .Y(high_y));

  // Buffer the selector before the port, because a pass-gate output cannot drive a pin's load
  sg13g2_buf_4 out_buf (.A(high_y), .X(Y));
endmodule
