jl_tglatch_1 hold with D at the opposite level
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Open the latch from the start and close it at 1 ns
Vclk clk 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Vclkn clkn 0 PWL(0 0 1n 0 1.05n {vdd})

* Store 0 and 1, then move D to the other level
Vrise drise 0 PWL(0 0 1.2n 0 1.25n {vdd})
Vfall dfall 0 PWL(0 {vdd} 1.2n {vdd} 1.25n 0)
xstore0 drise clk clkn qn0 vdd vss jl_tglatch_1
xstore1 dfall clk clkn qn1 vdd vss jl_tglatch_1

.control
set num_threads = 1
compose windows values 1e-6 1e-5 1e-4 1e-3
let tclose = 1.025e-9
let found0 = 0
let found1 = 0
let hold0 = 0
let hold1 = 0
let tstop = 0
let end0 = 0
let end1 = 0
let index = 0

* lengthen the run by decades until a latch loses its level, which fixes the shortest hold
while index < length(windows)
  let tstop = windows[index]
  let tmax = tstop / 1000
  tran $&tmax $&tstop 0 $&tmax
  let up = v(vdd)[0]
  let after = time gt tclose

  * find the first sample outside the band, and keep the one before it
  if found0 = 0
    let out0 = after * (v(qn0) lt 0.9 * up)
    if vecmax(out0) > 0
      let first0 = vecmin(time + 2 * tstop * (1 - out0))
      let hold0 = vecmax(time * (time lt first0)) - tclose
      let found0 = 1
    end
  end
  if found1 = 0
    let out1 = after * (v(qn1) gt 0.1 * up)
    if vecmax(out1) > 0
      let first1 = vecmin(time + 2 * tstop * (1 - out1))
      let hold1 = vecmax(time * (time lt first1)) - tclose
      let found1 = 1
    end
  end
  * keep where each QN ended, which shows mismatch where no latch loses its level
  let end0 = v(qn0)[length(time) - 1]
  let end1 = v(qn1)[length(time) - 1]
  echo "window $&index: $&tstop s, lost 0 $&found0, lost 1 $&found1"
  if found0 + found1 > 0
    break
  end
  let index = index + 1
  destroy all
end

* report a latch that held through the last run at that run's length
if found0 = 0
  let hold0 = tstop - tclose
end
if found1 = 0
  let hold1 = tstop - tclose
end
echo "hold0_s = $&hold0"
echo "lost0 = $&found0"
echo "end0_v = $&end0"
echo "hold1_s = $&hold1"
echo "lost1 = $&found1"
echo "end1_v = $&end1"
quit
.endc
.end
