// jl_latch4t_1 model
`timescale 1ns / 1ps
`celldefine
module jl_latch4t_1 (D, CLK, QN);
  input D;
  input CLK;
  output QN;

  reg stored;

  // Store D while CLK is high
  always @(D or CLK)
    if (CLK)
      stored = D;

  assign QN = ~stored;
endmodule
`endcelldefine
