// jl_clkbuf_2 model
`timescale 1ns / 1ps
`celldefine
module jl_clkbuf_2 (CK, CKP, CKN);
  input CK;
  output CKP;
  output CKN;

  // Drive both phases from CK
  assign CKP = CK;
  assign CKN = ~CK;
  // Delays from the typical Liberty, written by jolatch.specify; do not edit below
  specify
    (CK => CKP) = (0.1301, 0.1280);
    (CK => CKN) = (0.1289, 0.1283);
  endspecify
  // End of the delays from the typical Liberty
endmodule
`endcelldefine
