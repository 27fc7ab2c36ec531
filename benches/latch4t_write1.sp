jl_latch4t_1 shortest pulse that writes a 1 into a stored 0
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive D from the weakest driver the datasheet allows, low until 1 ns and then high
Vdrive drive 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
xdriver d drive vdd vss sg13g2_inv_1

* Scale a unit clock to VDD: open at the start to store 0, close at 0.5 ns, then one pulse
Vunit unit 0 PWL(0 1 0.5n 1 0.531n 0 10n 0)
Eclk clk 0 unit 0 {vdd}
xdut d clk qn vdd vss jl_latch4t_1
xload qnb qn vdd vss sg13g2_inv_1

.control
set num_threads = 1

* Edges of 0.031 ns make the Liberty's sharpest slew of 0.0186 ns from 20 to 80 %
let ramp = 0.031e-9
let start = 2e-9
let settle = 3e-9
let high = 8e-9
let low = ramp
let width = high
let trial = 0

* bisect the width at 50 %, longest first
while trial < 13
  let flat = width - ramp
  let top = start + ramp
  let drop = top + flat
  let end = drop + ramp
  let tstop = end + settle
  alter @vunit[pwl] = [ 0 1 0.5e-9 1 0.531e-9 0 $&start 0 $&top 1 $&drop 1 $&end 0 $&tstop 0 ]
  tran 5p $&tstop 0 10p
  let up = v(vdd)[0]
  let last = v(qn)[length(v(qn)) - 1]
  echo "trial $&trial: width $&width s, QN $&last V of $&up V"
  if last <= 0.1 * up
    let high = width
  else
    let low = width
    if trial = 0
      break
    end
  end
  let width = (low + high) / 2
  let trial = trial + 1
  destroy all
end
quit
.endc
.end
