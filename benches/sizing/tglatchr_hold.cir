jl_tglatchr_1 sizing: hold a 1 and a 0 in DC with the gate off and D at the opposite level
* Read the corner, models and cell from corner.inc, which jolatch.sizing_rows writes beside this deck.
.include corner.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}

* Force X to find the switching threshold, with the gate off
Vxn xn 0 0
Ex xvm.x 0 xn 0 {vdd}
xvm lo lo hi qnvm vdd vss jl_tglatchr_1

* Hold a 1 with D driven low
xdrv1 d1 hi vdd vss sg13g2_inv_1
xh1 d1 lo hi qn1 vdd vss jl_tglatchr_1

* Hold a 0 with D driven high
xdrv0 d0 lo vdd vss sg13g2_inv_1
xh0 d0 lo hi qn0 vdd vss jl_tglatchr_1

* Start the operating point from the stored levels, because the latch has two
.nodeset v(xh1.x)={vdd} v(qn1)=0 v(xh0.x)=0 v(qn0)={vdd}

.control
* Set one thread here too, because OMP_NUM_THREADS=1 alone still left ngspice running two.
set num_threads = 1
set rndseed = 1

* find the held levels
op
let hold1_x = v(xh1.x)
let hold1_qn = v(qn1)
let hold0_x = v(xh0.x)
let hold0_qn = v(qn0)
let hold1_d = v(d1)
let hold0_d = v(d0)
echo "tglatchr_hold.hold1_x = $&hold1_x"
echo "tglatchr_hold.hold1_qn = $&hold1_qn"
echo "tglatchr_hold.hold1_d = $&hold1_d"
echo "tglatchr_hold.hold0_x = $&hold0_x"
echo "tglatchr_hold.hold0_qn = $&hold0_qn"
echo "tglatchr_hold.hold0_d = $&hold0_d"

* find the switching threshold
dc Vxn 0 1.01 0.5e-3
meas dc vm find v(xvm.x) when v(qnvm)=v(xvm.x)
echo "tglatchr_hold.vm = $&vm"

echo "tglatchr_hold.done = 1"
quit
.endc
.end
