// Register file, four words of eight bits
module regfile (clk, we, waddr, wdata, raddr, rdata);
  input clk;
  input we;
  input [1:0] waddr;
  input [7:0] wdata;
  input [1:0] raddr;
  output [7:0] rdata;

  // Keep the words in jl_array4x8 for the macro build, in flip-flops otherwise. The array writes
  // in the low half of the cycle after the edge that registers the write, so a word reads back
  // at the same edge in both builds.
`ifdef JOLATCH_ARRAY
  reg we_q;
  reg [1:0] waddr_q;
  reg [7:0] wdata_q;
  wire clk_n;
  wire wph_gated;
  wire wph;

  // Register the write port
  always @(posedge clk) begin
    we_q <= we;
    waddr_q <= waddr;
    wdata_q <= wdata;
  end

  // Open the selected word for the low half of the cycle after the edge
  sg13g2_inv_1 clock_invert (.A(clk), .Y(clk_n));
  sg13g2_lgcp_1 write_gate (.CLK(clk_n), .GATE(we_q), .GCLK(wph_gated));
  // Buffer the gated clock: alone it reaches WPH in 0.25 ns at slow, past WPH's max_transition of 0.174 ns
  sg13g2_buf_4 write_buffer (.A(wph_gated), .X(wph));
  jl_array4x8 words (.WD(wdata_q), .WSEL(4'b0001 << waddr_q), .WPH(wph), .RA(raddr), .Q(rdata));
`else
  reg [7:0] words [0:3];

  always @(posedge clk)
    if (we)
      words[waddr] <= wdata;

  assign rdata = words[raddr];
`endif
endmodule
