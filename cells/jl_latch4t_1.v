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
    (D => QN) = (0.3877, 0.3279);
    (CLK => QN) = (0.3819, 0.3832);
    $width(posedge CLK, 0.5881);
    $setuphold(negedge CLK, D, 0.4126, -0.2996);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
