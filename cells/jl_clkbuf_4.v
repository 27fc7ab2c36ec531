// jl_clkbuf_4 model
`timescale 1ns / 1ps
`celldefine
module jl_clkbuf_4 (CK, CKP, CKN);
  input CK;
  output CKP;
  output CKN;

  // Drive both phases from CK
  assign CKP = CK;
  assign CKN = ~CK;
endmodule
`endcelldefine
