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
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (D => QN) = (0.4284, 0.4170);
    (CLK => QN) = (0.4254, 0.4654);
    $width(posedge CLK, 0.5906);
    $setuphold(negedge CLK, D, 0.4371, -0.3056);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
