jl_slice4 read disturb: 1000 alternating reads of a stored 0 and a stored 1
* Word 0 holds 0 and word 1 holds 1; RS[0] then toggles every 1 ns for 1000 reads.
Xdut WD WCK[0] WCK[1] WCK[2] WCK[3] WCKN[0] WCKN[1] WCKN[2] WCKN[3] RS[0] RS[1] RSN[0] RSN[1] Q VDD VSS jl_slice4
VVDD VDD 0 {vdd}
VVSS VSS 0 0

* Write 0 into word 0, then 1 into word 1; words 2 and 3 stay opaque
VWD WD 0 PWL(0 0 2.5n 0 2.55n {vdd})
VWCK0 WCK[0] 0 PWL(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0)
VWCKN0 WCKN[0] 0 PWL(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd})
VWCK1 WCK[1] 0 PWL(0 0 3.0n 0 3.05n {vdd} 4.0n {vdd} 4.05n 0)
VWCKN1 WCKN[1] 0 PWL(0 {vdd} 3.0n {vdd} 3.05n 0 4.0n 0 4.05n {vdd})
VWCK2 WCK[2] 0 0
VWCKN2 WCKN[2] 0 {vdd}
VWCK3 WCK[3] 0 0
VWCKN3 WCKN[3] 0 {vdd}

* Read word 0 and word 1 in turn from 5 ns on, 1 ns each
VRS0 RS[0] 0 PULSE(0 {vdd} 6n 50p 50p 0.95n 2n)
VRSN0 RSN[0] 0 PULSE({vdd} 0 6n 50p 50p 0.95n 2n)
VRS1 RS[1] 0 0
VRSN1 RSN[1] 0 {vdd}
* Let the step grow between edges: the run is 2 us long
.tran 0.5n 2006n

* Judge the stored nodes and the last two reads
.meas tran x0 find v(xdut.xword0.x) at=2005.9n
.meas tran x1 find v(xdut.xword1.x) at=2005.9n
.meas tran q0 find v(Q) at=2005.9n
.meas tran q1 find v(Q) at=2004.9n
.meas tran flips param='(x0 > 0.5 * vdd) + (x1 < 0.5 * vdd)'
.meas tran read_errors param='(q0 > 0.5 * vdd) + (q1 < 0.5 * vdd)'
.end
