jl_tglatchr_1 retention with D at the opposite level
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Write 0 and 1 with the latch open from the start, close it at 1 ns, then move D to the other level
Vclk clk 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vclkn clkn 0 PWL(0 0 1n 0 1.05n {vdd})
Vrise drise 0 PWL(0 0 1.2n 0 1.25n {vdd})
Vfall dfall 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0)
xhold0 drise clk clkn qn0 vdd vss jl_tglatchr_1
xhold1 dfall clk clkn qn1 vdd vss jl_tglatchr_1

* Keep 0 and 1 closed from the start with D at the other level. A DC sweep of pin lets go of
* the stored node step by step, because a plain operating point at -40 C needs gmin stepping,
* which can settle a latch in either state.
Vhi hi 0 {vdd}
Vlo lo 0 0
Vpin pin 0 1
xdc0 hi lo hi qndc0 vdd vss jl_tglatchr_1
xdc1 lo lo hi qndc1 vdd vss jl_tglatchr_1
Bpin0 xdc0.x 0 I = 1m * v(pin) * v(xdc0.x)
Bpin1 xdc1.x 0 I = 1m * v(pin) * (v(xdc1.x) - v(vdd))

.control
set num_threads = 1

* read the stored levels in DC once the pin has let go
dc Vpin 1 0 -0.05
let up = v(vdd)[20]
let droop = 100 * (up - v(qndc0)[20]) / up
echo "droop_dc0_pct = $&droop"
let droop = 100 * v(qndc1)[20] / up
echo "droop_dc1_pct = $&droop"
destroy all

* hold for 1 ms and keep the furthest QN has moved from its rail
tran 1u 1m 0 1u
let up = v(vdd)[0]
meas tran low0 min v(qn0) from=1.1n to=1m
meas tran high1 max v(qn1) from=1.1n to=1m
let droop = 100 * (up - low0) / up
echo "droop_hold0_pct = $&droop"
let droop = 100 * high1 / up
echo "droop_hold1_pct = $&droop"
quit
.endc
.end
