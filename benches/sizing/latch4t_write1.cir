jl_latch4t_1 sizing: write a 1 through the pass gate
* Read the corner, models and cell from corner.inc, which jolatch.sizing writes beside this deck.
.include corner.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}

* Force X to find the switching threshold
Vxn xn 0 0
Ex xvm.x 0 xn 0 {vdd}
xvm lo lo qnvm vdd vss jl_latch4t_1

* Charge X through the pass gate alone, with QN tied to VDD to keep the restorer off
xdrvpass dpass lo vdd vss sg13g2_inv_1
Vclkpass clkpass 0 PULSE(0 {vdd} 200p 50p 50p 1 2)
xpass dpass clkpass vdd vdd vss jl_latch4t_1
.ic v(xpass.x)=0

* Hold a 1 with CLK and D low, QN tied to VSS
xdrvhold dhold hi vdd vss sg13g2_inv_1
xhold dhold lo vss vdd vss jl_latch4t_1

* Write a 1 into a stored 0 with one CLK pulse
xdrv d lo vdd vss sg13g2_inv_1
Vclkn clkn 0 PULSE(0 1 200p 50p 50p 1n 1)
Eclk clk 0 clkn 0 {vdd}
xw d clk qn vdd vss jl_latch4t_1
Cqn qn 0 2f
.ic v(xw.x)=0 v(qn)={vdd}

.control
* Set one thread here too, because OMP_NUM_THREADS=1 alone still left ngspice running two.
set num_threads = 1
set rndseed = 1
set width_max = 8e-9
set steps = 12
set settle = 10e-9
set edge = 50e-12
set tstep = 20e-12

* find the held 1
op
let hold_x = v(xhold.x)
let hold_ratio = v(xhold.x) / v(vdd)
set hold_ratio = "$&hold_ratio"
echo "latch4t_write1.hold_x = $&hold_x"

* find the switching threshold and QN at the held 1
dc Vxn 0 1.01 0.5e-3
meas dc vm find v(xvm.x) when v(qnvm)=v(xvm.x)
meas dc hold_qn find v(qnvm) at=$hold_ratio
echo "latch4t_write1.vm = $&vm"
echo "latch4t_write1.hold_qn = $&hold_qn"

* bisect the pulse width, longest first
set lo = 0
set hi = $width_max
set width = $width_max
set step = 0
while $step <= $steps
  let flat = $width - $edge
  let tstop = 200e-12 + $width + $settle
  alter @vclkn[pulse] = [ 0 1 200e-12 $edge $edge $&flat 1 ]
  tran $tstep $&tstop
  * read X 1 ns after the 50% point of the CLK edge
  if $step = 0
    meas tran x_pass find v(xpass.x) at=1.225e-9
    echo "latch4t_write1.x_pass = $&x_pass"
  end
  meas tran clk_width trig v(clkn) val=0.5 rise=1 targ v(clkn) val=0.5 fall=1
  let x_end = v(xw.x)[length(v(xw.x)) - 1]
  let qn_end = v(qn)[length(v(qn)) - 1]
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  echo "latch4t_write1.trial = $step $width $&clk_width $&x_end $&qn_end"
  if x_end >= 0.9 * vdd_end & qn_end <= 0.1 * vdd_end
    set hi = $width
  else
    set lo = $width
    if $step = 0
      break
    end
  end
  let mid = ($lo + $hi) / 2
  set width = "$&mid"
  let next = $step + 1
  set step = "$&next"
end

echo "latch4t_write1.done = 1"
quit
.endc
.end
