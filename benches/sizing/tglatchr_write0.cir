jl_tglatchr_1 sizing: write a 0 into a stored 1 through the transmission gate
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

* Pull X down through the open gate, with QN tied to VSS to turn the feedback PMOS fully on
xdrvfight dfight hi vdd vss sg13g2_inv_1
xfight dfight hi lo vss vdd vss jl_tglatchr_1

* Write a 0 into a stored 1 with one CLK pulse and CLKN its exact complement
xdrv d hi vdd vss sg13g2_inv_1
Vpulse pulse 0 PULSE(0 1 200p 50p 50p 1n 1)
Eclk clk 0 pulse 0 {vdd}
Eclkn clkn 0 vdd clk 1
xw d clk clkn qn vdd vss jl_tglatchr_1
Cqn qn 0 2f
.ic v(xw.x)={vdd} v(qn)=0

.control
* Set one thread here too, because OMP_NUM_THREADS=1 alone still left ngspice running two.
set num_threads = 1
set rndseed = 1
set width_max = 2e-9
set steps = 11
set settle = 10e-9
set edge = 50e-12
set tstep = 5e-12

* find the fight level
op
let fight_x = v(xfight.x)
echo "tglatchr_write0.fight_x = $&fight_x"

* find the switching threshold
dc Vxn 0 1.01 0.5e-3
meas dc vm find v(xvm.x) when v(qnvm)=v(xvm.x)
echo "tglatchr_write0.vm = $&vm"

* bisect the pulse width, longest first
set lo = 0
set hi = $width_max
set width = $width_max
set step = 0
while $step <= $steps
  * Narrow the edges of a pulse shorter than two edges, so that it still reaches VDD.
  let ramp = $edge
  if $width < 2 * $edge
    let ramp = $width / 2
  end
  let flat = $width - ramp
  let tstop = 200e-12 + $width + ramp + $settle
  alter @vpulse[pulse] = [ 0 1 200e-12 $&ramp $&ramp $&flat 1 ]
  tran $tstep $&tstop
  let half = v(vdd)[0] / 2
  meas tran clk_width trig v(clk) val=$&half rise=1 targ v(clk) val=$&half fall=1
  meas tran clkn_width trig v(clkn) val=$&half fall=1 targ v(clkn) val=$&half rise=1
  let x_end = v(xw.x)[length(v(xw.x)) - 1]
  let qn_end = v(qn)[length(v(qn)) - 1]
  let vdd_end = v(vdd)[length(v(vdd)) - 1]
  echo "tglatchr_write0.trial = $step $width $&clk_width $&clkn_width $&x_end $&qn_end"
  if x_end <= 0.1 * vdd_end & qn_end >= 0.9 * vdd_end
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

echo "tglatchr_write0.done = 1"
quit
.endc
.end
