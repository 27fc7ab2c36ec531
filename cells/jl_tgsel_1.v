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
endmodule
`endcelldefine
