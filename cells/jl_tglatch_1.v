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
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (D => QN) = (0.1455, 0.1340);
    (CLK => QN) = (0.1444, 0.1336);
    $width(posedge CLK, 0.1056);
    $setuphold(negedge CLK, D, 0.3800, -0.2750);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
