// Register file, four words of eight bits
module regfile (clk, we, waddr, wdata, raddr, rdata);
  input clk;
  input we;
  input [1:0] waddr;
  input [7:0] wdata;
  input [1:0] raddr;
  output [7:0] rdata;

  // Keep the words in jl_array4x8 for the macro build, in flip-flops otherwise. The array writes
  // in the high half of the cycle whose rising edge samples the write, so a word reads back at the
  // next edge in both builds.
`ifdef JOLATCH_ARRAY
  reg [7:0] wdata_q;
  wire [3:0] select;
  wire [3:0] wsel;
  wire wph_gated;
  wire wph;

  // Launch the write data into the open word at the rising edge
  always @(posedge clk)
    wdata_q <= wdata;

  // Hold each word's select through the high phase in a latch that is open while clk is low
  assign select = 4'b0001 << waddr;
  sg13g2_dllrq_1 select_latch0 (.D(select[0]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[0]));
  sg13g2_dllrq_1 select_latch1 (.D(select[1]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[1]));
  sg13g2_dllrq_1 select_latch2 (.D(select[2]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[2]));
  sg13g2_dllrq_1 select_latch3 (.D(select[3]), .GATE_N(clk), .RESET_B(1'b1), .Q(wsel[3]));

  // Open the selected word while clk is high in a cycle whose edge samples we
  sg13g2_lgcp_1 write_gate (.CLK(clk), .GATE(we), .GCLK(wph_gated));
  // Buffer the gated clock: alone it reaches WPH in 0.25 ns at slow, past WPH's max_transition of 0.174 ns
  sg13g2_buf_4 write_buffer (.A(wph_gated), .X(wph));
  jl_array4x8 words (.WD(wdata_q), .WSEL(wsel), .WPH(wph), .RA(raddr), .Q(rdata));
`else
  reg [7:0] words [0:3];

  always @(posedge clk)
    if (we)
      words[waddr] <= wdata;

  assign rdata = words[raddr];
`endif
endmodule
