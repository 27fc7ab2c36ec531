// Array write port from kit cells
// The write scheme of the register-file study: WPH is the clock gated by the write enable, WD
// comes from flip-flops launched at the rising edge, and each WSEL from a latch that is open while
// the clock is low, so that it is stable while WPH is high.
module write_port (clk, we, sel, wd, ra, q);
  input clk, we;
  input [3:0] sel;
  input [7:0] wd;
  input [1:0] ra;
  output [7:0] q;
  wire wph;
  wire [3:0] wsel;
  wire [7:0] wd_q;

  sg13g2_lgcp_1 u_gate (.GATE(we), .CLK(clk), .GCLK(wph));
  sg13g2_dllrq_1 u_sel0 (.D(sel[0]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[0]));
  sg13g2_dllrq_1 u_sel1 (.D(sel[1]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[1]));
  sg13g2_dllrq_1 u_sel2 (.D(sel[2]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[2]));
  sg13g2_dllrq_1 u_sel3 (.D(sel[3]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[3]));
  sg13g2_dfrbpq_1 u_wd0 (.D(wd[0]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[0]));
  sg13g2_dfrbpq_1 u_wd1 (.D(wd[1]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[1]));
  sg13g2_dfrbpq_1 u_wd2 (.D(wd[2]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[2]));
  sg13g2_dfrbpq_1 u_wd3 (.D(wd[3]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[3]));
  sg13g2_dfrbpq_1 u_wd4 (.D(wd[4]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[4]));
  sg13g2_dfrbpq_1 u_wd5 (.D(wd[5]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[5]));
  sg13g2_dfrbpq_1 u_wd6 (.D(wd[6]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[6]));
  sg13g2_dfrbpq_1 u_wd7 (.D(wd[7]), .CLK(clk), .RESET_B(1'b1), .Q(wd_q[7]));
  jl_array4x8 u_array (.WD(wd_q), .WSEL(wsel), .WPH(wph), .RA(ra), .Q(q));
endmodule
