// jl_slice4 model
`timescale 1ns / 1ps
`celldefine
module jl_slice4 (WD, WCK, WCKN, RS, RSN, Q);
  input WD;
  input [3:0] WCK;
  input [3:0] WCKN;
  input [1:0] RS;
  input [1:0] RSN;
  output Q;

  reg [3:0] word;

  // Store WD in each word while its write clock is high; WCKN[w] is the complement of WCK[w]
  always @(WD or WCK[0]) if (WCK[0]) word[0] = WD;
  always @(WD or WCK[1]) if (WCK[1]) word[1] = WD;
  always @(WD or WCK[2]) if (WCK[2]) word[2] = WD;
  always @(WD or WCK[3]) if (WCK[3]) word[3] = WD;

  // Read the word that RS addresses; RSN is the complement of RS
  assign Q = word[RS];
endmodule
`endcelldefine
