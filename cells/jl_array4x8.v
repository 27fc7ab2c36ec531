// jl_array4x8 model
`timescale 1ns / 1ps
`celldefine
module jl_array4x8 (WD, WSEL, WPH, RA, Q);
  input [7:0] WD;
  input [3:0] WSEL;
  input WPH;
  input [1:0] RA;
  output [7:0] Q;

  reg [7:0] word0;
  reg [7:0] word1;
  reg [7:0] word2;
  reg [7:0] word3;

  // Write the selected word while WPH is high
  always @(WD or WPH or WSEL[0]) if (WPH && WSEL[0]) word0 = WD;
  always @(WD or WPH or WSEL[1]) if (WPH && WSEL[1]) word1 = WD;
  always @(WD or WPH or WSEL[2]) if (WPH && WSEL[2]) word2 = WD;
  always @(WD or WPH or WSEL[3]) if (WPH && WSEL[3]) word3 = WD;

  // Read the addressed word
  assign Q = RA[1] ? (RA[0] ? word3 : word2) : (RA[0] ? word1 : word0);
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (RA *> Q) = (0.4064, 0.4358);
    if ((WPH & WSEL[0] & !RA[1] & !RA[0]) | (WPH & WSEL[1] & !RA[1] & RA[0]) | (WPH & WSEL[2] & RA[1] & !RA[0]) | (WPH & WSEL[3] & RA[1] & RA[0])) (WD *> Q) = (0.5229, 0.4907);
    if ((WSEL[0] & !RA[1] & !RA[0]) | (WSEL[1] & !RA[1] & RA[0]) | (WSEL[2] & RA[1] & !RA[0]) | (WSEL[3] & RA[1] & RA[0])) (WPH *> Q) = (0.6750, 0.6605);
    if (WPH & !RA[1] & !RA[0]) (WSEL *> Q) = (0.6695, 0.6556);
    if (WPH & !RA[1] & RA[0]) (WSEL *> Q) = (0.6639, 0.6504);
    if (WPH & RA[1] & !RA[0]) (WSEL *> Q) = (0.6668, 0.6523);
    if (WPH & RA[1] & RA[0]) (WSEL *> Q) = (0.6602, 0.6440);
    $width(posedge WPH, 0.4219);
    $setuphold(negedge WPH, WD, 0.0679, 0.0617);
    $setuphold(negedge WPH, WSEL[0], 0.2746, -0.1428);
    $setup(WSEL[0], posedge WPH, 0.0000);
    $setuphold(negedge WPH, WSEL[1], 0.2746, -0.1428);
    $setup(WSEL[1], posedge WPH, 0.0000);
    $setuphold(negedge WPH, WSEL[2], 0.2746, -0.1428);
    $setup(WSEL[2], posedge WPH, 0.0000);
    $setuphold(negedge WPH, WSEL[3], 0.2746, -0.1459);
    $setup(WSEL[3], posedge WPH, 0.0000);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
