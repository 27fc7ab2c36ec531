// jl_tglatch_1 model
`timescale 1ns / 1ps
`celldefine
module jl_tglatch_1 (D, CLK, CLKN, QN);
  input D;
  input CLK;
  input CLKN;
  output QN;

  reg stored;

  // Store D while CLK is high; CLKN is its complement from one jl_clkbuf
  always @(D or CLK)
    if (CLK)
      stored = D;

  assign QN = ~stored;
endmodule
`endcelldefine
