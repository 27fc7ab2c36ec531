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
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (RS *> Q) = (0.2622, 0.2913);
    if ((WCK[0] & !RS[1] & !RS[0]) | (WCK[1] & !RS[1] & RS[0]) | (WCK[2] & RS[1] & !RS[0]) | (WCK[3] & RS[1] & RS[0])) (WD => Q) = (0.5143, 0.4833);
    if (!RS[1] & !RS[0]) (WCK *> Q) = (0.4230, 0.3981);
    if (!RS[1] & RS[0]) (WCK *> Q) = (0.4130, 0.3887);
    if (RS[1] & !RS[0]) (WCK *> Q) = (0.4106, 0.3847);
    if (RS[1] & RS[0]) (WCK *> Q) = (0.4079, 0.3834);
    $width(posedge WCK[0], 0.6126);
    $width(posedge WCK[1], 0.6066);
    $width(posedge WCK[2], 0.6066);
    $width(posedge WCK[3], 0.6066);
    $setuphold(negedge WCK[0], WD, 0.6615, -0.4839);
    $setuphold(negedge WCK[1], WD, 0.6492, -0.4778);
    $setuphold(negedge WCK[2], WD, 0.6492, -0.4778);
    $setuphold(negedge WCK[3], WD, 0.6492, -0.4778);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
