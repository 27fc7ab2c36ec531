* jl_array4x8 by hand: leakage at slow with every word holding FF and every input low
* Written for the tests of the characteriser's leakage, apart from its deck writers: the words are
* written through the write port, with no .ic, then every input falls, and the supply current is
* taken 400 ns later, since it takes a few hundred ns to settle after the write
.lib {models} mos_ss
.temp 125
.include {netlist}
.option klu method=gear reltol=1e-4 abstol=1e-12
Xdut WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7] WSEL[0] WSEL[1] WSEL[2] WSEL[3] WPH RA[0] RA[1] Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS jl_array4x8
VVDD VDD 0 1.08
VVSS VSS 0 0
* WD high and all four selects high around one WPH pulse, then every input low from 6 ns
VWD WD 0 PWL(0 0 0.5n 0 0.55n 1.08 6n 1.08 6.05n 0)
VWD0 WD[0] WD 0
VWD1 WD[1] WD 0
VWD2 WD[2] WD 0
VWD3 WD[3] WD 0
VWD4 WD[4] WD 0
VWD5 WD[5] WD 0
VWD6 WD[6] WD 0
VWD7 WD[7] WD 0
VSEL SEL 0 PWL(0 0 0.5n 0 0.55n 1.08 5n 1.08 5.05n 0)
VWSEL0 WSEL[0] SEL 0
VWSEL1 WSEL[1] SEL 0
VWSEL2 WSEL[2] SEL 0
VWSEL3 WSEL[3] SEL 0
VWPH WPH 0 PWL(0 0 1n 0 1.05n 1.08 3n 1.08 3.05n 0)
VRA0 RA[0] 0 0
VRA1 RA[1] 0 0
.control
set num_threads=1
tran 0.1n 400n 0 1n
meas tran supply avg i(VVDD) from=395n to=400n
let power = -1.08 * supply
echo HAND power $&power
meas tran bit find v(Xdut.xbit5_xword2_x) at=400n
echo HAND word2_bit5 $&bit
quit
.endc
.end
