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
endmodule
`endcelldefine
