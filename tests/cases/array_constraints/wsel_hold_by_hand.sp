* jl_array4x8 by hand: word 2's select rises its hold after WPH falls while word 1 is written
* Written for the tests of the array_constraints bench, apart from its deck writer: WD carries the new
* byte {new}, words 1 and 2 hold its complement, word {read} is read, and every ramp is 0.031 ns (0.0186
* ns 20-80 % slews)
.lib {models} mos_tt
.temp 25
.include {netlist}
.option klu method=gear reltol=1e-4
Xdut WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7] WSEL[0] WSEL[1] WSEL[2] WSEL[3] WPH RA[0] RA[1] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS jl_array4x8
VVDD VDD 0 1.2
VVSS VSS 0 0
VWD0 WD[0] 0 {d0}
VWD1 WD[1] 0 {d1}
VWD2 WD[2] 0 {d2}
VWD3 WD[3] 0 {d3}
VWD4 WD[4] 0 {d4}
VWD5 WD[5] 0 {d5}
VWD6 WD[6] 0 {d6}
VWD7 WD[7] 0 {d7}
VWSEL0 WSEL[0] 0 0
VWSEL3 WSEL[3] 0 0
VRA0 RA[0] 0 {ra0}
VRA1 RA[1] 0 {ra1}
* WPH high from 1.0 to 2.5 ns at its 50 % points
VWPH WPH 0 PWL(0 0 0.9845n 0 1.0155n 1.2 2.4845n 1.2 2.5155n 0)
VWSEL1 WSEL[1] 0 PWL(0 1.2 3.3n 1.2 3.331n 0)
* Word 2's select ramps from {start} to {stop} ns, centred the hold after WPH's fall at 2.5 ns
VWSEL2 WSEL[2] 0 PWL(0 0 {start}n 0 {stop}n 1.2 4.2n 1.2 4.231n 0)
.ic v(Xdut.xbit0_xword1_x)={o0}
.ic v(Xdut.xbit1_xword1_x)={o1}
.ic v(Xdut.xbit2_xword1_x)={o2}
.ic v(Xdut.xbit3_xword1_x)={o3}
.ic v(Xdut.xbit4_xword1_x)={o4}
.ic v(Xdut.xbit5_xword1_x)={o5}
.ic v(Xdut.xbit6_xword1_x)={o6}
.ic v(Xdut.xbit7_xword1_x)={o7}
.ic v(Xdut.xbit0_xword2_x)={o0}
.ic v(Xdut.xbit1_xword2_x)={o1}
.ic v(Xdut.xbit2_xword2_x)={o2}
.ic v(Xdut.xbit3_xword2_x)={o3}
.ic v(Xdut.xbit4_xword2_x)={o4}
.ic v(Xdut.xbit5_xword2_x)={o5}
.ic v(Xdut.xbit6_xword2_x)={o6}
.ic v(Xdut.xbit7_xword2_x)={o7}
.tran 10p 7.5n 0 50p
.meas tran word1_bit0 find v(Xdut.xbit0_xword1_x) at=7.4n
.meas tran word1_bit1 find v(Xdut.xbit1_xword1_x) at=7.4n
.meas tran word1_bit2 find v(Xdut.xbit2_xword1_x) at=7.4n
.meas tran word1_bit3 find v(Xdut.xbit3_xword1_x) at=7.4n
.meas tran word1_bit4 find v(Xdut.xbit4_xword1_x) at=7.4n
.meas tran word1_bit5 find v(Xdut.xbit5_xword1_x) at=7.4n
.meas tran word1_bit6 find v(Xdut.xbit6_xword1_x) at=7.4n
.meas tran word1_bit7 find v(Xdut.xbit7_xword1_x) at=7.4n
.meas tran word2_bit0 find v(Xdut.xbit0_xword2_x) at=7.4n
.meas tran word2_bit1 find v(Xdut.xbit1_xword2_x) at=7.4n
.meas tran word2_bit2 find v(Xdut.xbit2_xword2_x) at=7.4n
.meas tran word2_bit3 find v(Xdut.xbit3_xword2_x) at=7.4n
.meas tran word2_bit4 find v(Xdut.xbit4_xword2_x) at=7.4n
.meas tran word2_bit5 find v(Xdut.xbit5_xword2_x) at=7.4n
.meas tran word2_bit6 find v(Xdut.xbit6_xword2_x) at=7.4n
.meas tran word2_bit7 find v(Xdut.xbit7_xword2_x) at=7.4n
.end
