// jl_tglatchr_1 model
`timescale 1ns / 1ps
`celldefine
module jl_tglatchr_1 (D, CLK, CLKN, QN);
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
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (D => QN) = (0.1763, 0.1850);
    (CLK => QN) = (0.1782, 0.1892);
    $width(posedge CLK, 0.3738);
    $setuphold(negedge CLK, D, 0.5680, -0.4949);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
