// pass_sta bench netlist
module pass_sta (IN0, IN1, SIDE0, SIDE1, S0, SN0, S1, SN1, Y0, Y1);
  input IN0, IN1, SIDE0, SIDE1, S0, SN0, S1, SN1;
  output Y0, Y1;
  wire drive0, drive1;

  // Drive A0 of one selector and A1 of the other from a kit inv_1 each
  sg13g2_inv_1 driver0 (.A(IN0), .Y(drive0));
  jl_tgsel_1 dut0 (.A0(drive0), .A1(SIDE0), .S(S0), .SN(SN0), .Y(Y0));
  sg13g2_inv_1 driver1 (.A(IN1), .Y(drive1));
  jl_tgsel_1 dut1 (.A0(SIDE1), .A1(drive1), .S(S1), .SN(SN1), .Y(Y1));
endmodule
