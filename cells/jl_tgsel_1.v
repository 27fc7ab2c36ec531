// jl_tgsel_1 model
`timescale 1ns / 1ps
`celldefine
module jl_tgsel_1 (A0, A1, S, SN, Y);
  input A0;
  input A1;
  input S;
  input SN;
  output Y;

  // SN is the complement of S; the pair comes from one jl_clkbuf
  assign Y = S ? A1 : A0;
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (A0 => Y) = (0.0840, 0.0821);
    (A1 => Y) = (0.0840, 0.0821);
    if (!A0 & A1) (S => Y) = (0.1103, 0.1012);
    if (A0 & !A1) (S => Y) = (0.1103, 0.1013);
    (S => Y) = (0.1103, 0.1013);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
