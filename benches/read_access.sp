jl_array4x8 read_access: RA[0] and RA[1] to every Q at 0.174 ns and 23.4 fF, in the slowest read states
* For RA[0], words 2 and 3 hold 1 and 0 so that the other first-stage selector switches against the path.
* For RA[1], both address bits move at once and the words between hold the old level.
* Every word is written first and closed when RA moves, as in the Liberty's runs.
Xdut WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7] WSEL[0] WSEL[1] WSEL[2] WSEL[3] WPH RA[0] RA[1]
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS jl_array4x8
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* Write 1 into word 2, 0 into word 3, 0 into word 0 and 1 into word 1, then keep WPH low.
* From 20 ns write 0 into words 1 and 2 and 1 into word 3; from 32 ns write 1 into words 1 and 2.
VWD WD 0 PWL(0 0 0.5n 0 0.55n {vdd} 3.0n {vdd} 3.05n 0 8.0n 0 8.05n {vdd} 20.0n {vdd} 20.05n 0
+ 25.0n 0 25.05n {vdd})
VWD0 WD[0] WD 0
VWD1 WD[1] WD 0
VWD2 WD[2] WD 0
VWD3 WD[3] WD 0
VWD4 WD[4] WD 0
VWD5 WD[5] WD 0
VWD6 WD[6] WD 0
VWD7 WD[7] WD 0
VWSEL0 WSEL[0] 0 PWL(0 0 5.5n 0 5.55n {vdd} 7.5n {vdd} 7.55n 0)
VWSEL1 WSEL[1] 0 PWL(0 0 8.0n 0 8.05n {vdd} 10.0n {vdd} 10.05n 0 20.0n 0 20.05n {vdd} 22.0n {vdd} 22.05n 0
+ 32.0n 0 32.05n {vdd} 34.0n {vdd} 34.05n 0)
VWSEL2 WSEL[2] 0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0 22.5n 0 22.55n {vdd} 24.5n {vdd} 24.55n 0
+ 34.5n 0 34.55n {vdd} 36.5n {vdd} 36.55n 0)
VWSEL3 WSEL[3] 0 PWL(0 0 3.0n 0 3.05n {vdd} 5.0n {vdd} 5.05n 0 25.0n 0 25.05n {vdd} 27.0n {vdd} 27.05n 0)
VWPH WPH 0 PWL(0 0 1.0n 0 1.05n {vdd} 2.0n {vdd} 2.05n 0 3.5n 0 3.55n {vdd} 4.5n {vdd} 4.55n 0
+ 6.0n 0 6.05n {vdd} 7.0n {vdd} 7.05n 0 8.5n 0 8.55n {vdd} 9.5n {vdd} 9.55n 0
+ 20.5n 0 20.55n {vdd} 21.5n {vdd} 21.55n 0 23.0n 0 23.05n {vdd} 24.0n {vdd} 24.05n 0
+ 25.5n 0 25.55n {vdd} 26.5n {vdd} 26.55n 0 32.5n 0 32.55n {vdd} 33.5n {vdd} 33.55n 0
+ 35.0n 0 35.05n {vdd} 36.0n {vdd} 36.05n 0)

* RA[0] reads word 1 at 11 ns (Q rises) and word 0 at 18 ns (Q falls). Both bits move at 29 ns,
* from word 0 to word 3 (Q rises), and at 38 ns back to word 0 (Q falls).
* A slew of 0.174 ns is a full ramp of 0.29 ns.
VRA0 RA[0] 0 PWL(0 0 11n 0 11.29n {vdd} 18n {vdd} 18.29n 0 29n 0 29.29n {vdd} 38n {vdd} 38.29n 0)
VRA1 RA[1] 0 PWL(0 0 29n 0 29.29n {vdd} 38n {vdd} 38.29n 0)
CQ0 Q[0] 0 23.4f
CQ1 Q[1] 0 23.4f
CQ2 Q[2] 0 23.4f
CQ3 Q[3] 0 23.4f
CQ4 Q[4] 0 23.4f
CQ5 Q[5] 0 23.4f
CQ6 Q[6] 0 23.4f
CQ7 Q[7] 0 23.4f
.tran 10p 42n 0 50p

.meas tran rise0 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[0]) val='vdd/2' rise=1 td=10n
.meas tran rise1 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[1]) val='vdd/2' rise=1 td=10n
.meas tran rise2 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[2]) val='vdd/2' rise=1 td=10n
.meas tran rise3 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[3]) val='vdd/2' rise=1 td=10n
.meas tran rise4 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[4]) val='vdd/2' rise=1 td=10n
.meas tran rise5 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[5]) val='vdd/2' rise=1 td=10n
.meas tran rise6 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[6]) val='vdd/2' rise=1 td=10n
.meas tran rise7 trig v(RA[0]) val='vdd/2' rise=1 td=10n targ v(Q[7]) val='vdd/2' rise=1 td=10n
.meas tran fall0 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[0]) val='vdd/2' fall=1 td=17n
.meas tran fall1 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[1]) val='vdd/2' fall=1 td=17n
.meas tran fall2 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[2]) val='vdd/2' fall=1 td=17n
.meas tran fall3 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[3]) val='vdd/2' fall=1 td=17n
.meas tran fall4 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[4]) val='vdd/2' fall=1 td=17n
.meas tran fall5 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[5]) val='vdd/2' fall=1 td=17n
.meas tran fall6 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[6]) val='vdd/2' fall=1 td=17n
.meas tran fall7 trig v(RA[0]) val='vdd/2' fall=1 td=17n targ v(Q[7]) val='vdd/2' fall=1 td=17n
.meas tran both_rise0 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[0]) val='vdd/2' rise=1 td=28n
.meas tran both_rise1 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[1]) val='vdd/2' rise=1 td=28n
.meas tran both_rise2 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[2]) val='vdd/2' rise=1 td=28n
.meas tran both_rise3 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[3]) val='vdd/2' rise=1 td=28n
.meas tran both_rise4 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[4]) val='vdd/2' rise=1 td=28n
.meas tran both_rise5 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[5]) val='vdd/2' rise=1 td=28n
.meas tran both_rise6 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[6]) val='vdd/2' rise=1 td=28n
.meas tran both_rise7 trig v(RA[1]) val='vdd/2' rise=1 td=28n targ v(Q[7]) val='vdd/2' rise=1 td=28n
.meas tran both_fall0 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[0]) val='vdd/2' fall=1 td=37n
.meas tran both_fall1 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[1]) val='vdd/2' fall=1 td=37n
.meas tran both_fall2 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[2]) val='vdd/2' fall=1 td=37n
.meas tran both_fall3 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[3]) val='vdd/2' fall=1 td=37n
.meas tran both_fall4 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[4]) val='vdd/2' fall=1 td=37n
.meas tran both_fall5 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[5]) val='vdd/2' fall=1 td=37n
.meas tran both_fall6 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[6]) val='vdd/2' fall=1 td=37n
.meas tran both_fall7 trig v(RA[1]) val='vdd/2' fall=1 td=37n targ v(Q[7]) val='vdd/2' fall=1 td=37n
.end
