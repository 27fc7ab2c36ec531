jl_array4x8 read_race: RA[1] and RA[0] moving together to every Q at 0.174 ns and 23.4 fF
Xdut WD[0] WD[1] WD[2] WD[3] WD[4] WD[5] WD[6] WD[7] WSEL[0] WSEL[1] WSEL[2] WSEL[3] WPH RA[0] RA[1]
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] VDD VSS jl_array4x8
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* Write whole words, two before each read, so that the new word holds the new level and the
* other three the old level. WSEL is stable while WPH is high.
VWD WD 0 PWL(0 0 0.5n 0 0.55n {vdd} 3.5n {vdd} 3.55n 0 18.5n 0 18.55n {vdd} 31.5n {vdd} 31.55n 0 43.5n 0
+ 43.55n {vdd} 58.5n {vdd} 58.55n 0 80.5n 0 80.55n {vdd} 92.5n {vdd} 92.55n 0)
VWD0 WD[0] WD 0
VWD1 WD[1] WD 0
VWD2 WD[2] WD 0
VWD3 WD[3] WD 0
VWD4 WD[4] WD 0
VWD5 WD[5] WD 0
VWD6 WD[6] WD 0
VWD7 WD[7] WD 0
VWSEL0 WSEL[0] 0 PWL(0 0 3.5n 0 3.55n {vdd} 5.5n {vdd} 5.55n 0 43.5n 0 43.55n {vdd} 45.5n {vdd} 45.55n 0
+ 67.5n 0 67.55n {vdd} 69.5n {vdd} 69.55n 0 80.5n 0 80.55n {vdd} 82.5n {vdd} 82.55n 0)
VWSEL1 WSEL[1] 0 PWL(0 0 6.5n 0 6.55n {vdd} 8.5n {vdd} 8.55n 0 18.5n 0 18.55n {vdd} 20.5n {vdd} 20.55n 0
+ 31.5n 0 31.55n {vdd} 33.5n {vdd} 33.55n 0 55.5n 0 55.55n {vdd} 57.5n {vdd} 57.55n 0 92.5n 0 92.55n {vdd}
+ 94.5n {vdd} 94.55n 0)
VWSEL2 WSEL[2] 0 PWL(0 0 9.5n 0 9.55n {vdd} 11.5n {vdd} 11.55n 0 21.5n 0 21.55n {vdd} 23.5n {vdd}
+ 23.55n 0 58.5n 0 58.55n {vdd} 60.5n {vdd} 60.55n 0 83.5n 0 83.55n {vdd} 85.5n {vdd} 85.55n 0 95.5n 0
+ 95.55n {vdd} 97.5n {vdd} 97.55n 0)
VWSEL3 WSEL[3] 0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0 34.5n 0 34.55n {vdd} 36.5n {vdd} 36.55n 0
+ 46.5n 0 46.55n {vdd} 48.5n {vdd} 48.55n 0 70.5n 0 70.55n {vdd} 72.5n {vdd} 72.55n 0)
VWPH WPH 0 PWL(0 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd}
+ 8n {vdd} 8.05n 0 10n 0 10.05n {vdd} 11n {vdd} 11.05n 0 19n 0 19.05n {vdd} 20n {vdd} 20.05n 0 22n 0
+ 22.05n {vdd} 23n {vdd} 23.05n 0 32n 0 32.05n {vdd} 33n {vdd} 33.05n 0 35n 0 35.05n {vdd} 36n {vdd}
+ 36.05n 0 44n 0 44.05n {vdd} 45n {vdd} 45.05n 0 47n 0 47.05n {vdd} 48n {vdd} 48.05n 0 56n 0 56.05n {vdd}
+ 57n {vdd} 57.05n 0 59n 0 59.05n {vdd} 60n {vdd} 60.05n 0 68n 0 68.05n {vdd} 69n {vdd} 69.05n 0 71n 0
+ 71.05n {vdd} 72n {vdd} 72.05n 0 81n 0 81.05n {vdd} 82n {vdd} 82.05n 0 84n 0 84.05n {vdd} 85n {vdd}
+ 85.05n 0 93n 0 93.05n {vdd} 94n {vdd} 94.05n 0 96n 0 96.05n {vdd} 97n {vdd} 97.05n 0)

* Move both address bits with the same 0.29 ns ramp (a 20-80 % slew of 0.174 ns): 0 to 3 rising
* at 14 ns, 3 to 0 falling, 1 to 2 rising, 2 to 1 falling, 1 to 2 falling, 2 to 1 rising, 0 to 3
* falling and 3 to 0 rising at 100 ns. RA[0] alone sets the start word at 30.5 and 79.5 ns.
VRA0 RA[0] 0 PWL(0 0 14n 0 14.29n {vdd} 26n {vdd} 26.29n 0 30.5n 0 30.79n {vdd} 39n {vdd} 39.29n 0 51n 0
+ 51.29n {vdd} 63n {vdd} 63.29n 0 75n 0 75.29n {vdd} 79.5n {vdd} 79.79n 0 88n 0 88.29n {vdd} 100n {vdd}
+ 100.29n 0)
VRA1 RA[1] 0 PWL(0 0 14n 0 14.29n {vdd} 26n {vdd} 26.29n 0 39n 0 39.29n {vdd} 51n {vdd} 51.29n 0 63n 0
+ 63.29n {vdd} 75n {vdd} 75.29n 0 88n 0 88.29n {vdd} 100n {vdd} 100.29n 0)
CQ0 Q[0] 0 23.4f
CQ1 Q[1] 0 23.4f
CQ2 Q[2] 0 23.4f
CQ3 Q[3] 0 23.4f
CQ4 Q[4] 0 23.4f
CQ5 Q[5] 0 23.4f
CQ6 Q[6] 0 23.4f
CQ7 Q[7] 0 23.4f
.tran 10p 104n 0 50p

* Time each read from the common 50 % crossing of RA[1] and RA[0]
.meas tran rise_0to3_q0 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[0]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q1 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[1]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q2 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[2]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q3 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[3]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q4 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[4]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q5 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[5]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q6 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[6]) val='vdd/2' rise=1 td=13n
.meas tran rise_0to3_q7 trig v(RA[1]) val='vdd/2' cross=1 td=13n targ v(Q[7]) val='vdd/2' rise=1 td=13n
.meas tran fall_3to0_q0 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[0]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q1 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[1]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q2 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[2]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q3 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[3]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q4 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[4]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q5 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[5]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q6 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[6]) val='vdd/2' fall=1 td=25n
.meas tran fall_3to0_q7 trig v(RA[1]) val='vdd/2' cross=1 td=25n targ v(Q[7]) val='vdd/2' fall=1 td=25n
.meas tran rise_1to2_q0 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[0]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q1 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[1]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q2 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[2]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q3 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[3]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q4 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[4]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q5 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[5]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q6 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[6]) val='vdd/2' rise=1 td=38n
.meas tran rise_1to2_q7 trig v(RA[1]) val='vdd/2' cross=1 td=38n targ v(Q[7]) val='vdd/2' rise=1 td=38n
.meas tran fall_2to1_q0 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[0]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q1 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[1]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q2 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[2]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q3 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[3]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q4 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[4]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q5 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[5]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q6 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[6]) val='vdd/2' fall=1 td=50n
.meas tran fall_2to1_q7 trig v(RA[1]) val='vdd/2' cross=1 td=50n targ v(Q[7]) val='vdd/2' fall=1 td=50n
.meas tran fall_1to2_q0 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[0]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q1 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[1]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q2 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[2]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q3 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[3]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q4 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[4]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q5 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[5]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q6 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[6]) val='vdd/2' fall=1 td=62n
.meas tran fall_1to2_q7 trig v(RA[1]) val='vdd/2' cross=1 td=62n targ v(Q[7]) val='vdd/2' fall=1 td=62n
.meas tran rise_2to1_q0 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[0]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q1 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[1]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q2 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[2]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q3 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[3]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q4 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[4]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q5 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[5]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q6 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[6]) val='vdd/2' rise=1 td=74n
.meas tran rise_2to1_q7 trig v(RA[1]) val='vdd/2' cross=1 td=74n targ v(Q[7]) val='vdd/2' rise=1 td=74n
.meas tran fall_0to3_q0 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[0]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q1 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[1]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q2 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[2]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q3 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[3]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q4 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[4]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q5 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[5]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q6 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[6]) val='vdd/2' fall=1 td=87n
.meas tran fall_0to3_q7 trig v(RA[1]) val='vdd/2' cross=1 td=87n targ v(Q[7]) val='vdd/2' fall=1 td=87n
.meas tran rise_3to0_q0 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[0]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q1 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[1]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q2 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[2]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q3 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[3]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q4 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[4]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q5 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[5]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q6 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[6]) val='vdd/2' rise=1 td=99n
.meas tran rise_3to0_q7 trig v(RA[1]) val='vdd/2' cross=1 td=99n targ v(Q[7]) val='vdd/2' rise=1 td=99n
.end
