jl_latch4t_1 writes a 1 with the shortest CLK pulse that the views allow
* Written by python3 -m jolatch.cold_pulse from the slow Liberty (0.203 ns) and
* lib/jolatch.sdc (0.5 ns); the larger, 0.5 ns, is the pulse.
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive D from the weakest driver the datasheet allows, low until 1 ns and then high
Vdrive drive 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
xdriver d drive vdd vss sg13g2_inv_1

* Scale a unit clock to VDD: open at the start to store 0, close at 0.5 ns, then the pulse,
* 0.5 ns wide at 50 % with edges of 0.031 ns
Vunit unit 0 PWL(0 1 0.5n 1 0.531n 0 2n 0 2.031n 1 2.5n 1 2.531n 0 22.531n 0)
Eclk clk 0 unit 0 {vdd}
xdut d clk qn vdd vss jl_latch4t_1
xload qnb qn vdd vss sg13g2_inv_1

.control
set num_threads = 1
tran 5p 22.531n 0 10p
let up = v(vdd)[0]
let last = v(qn)[length(v(qn)) - 1]
* Time from the pulse's closing edge to QN's last entry within 10 % of VSS; a QN that
* has not settled by the end prints the window's length, 20 ns
let m_level = 0.1 * up
if last > m_level
  let m_settle = 20
else
  meas tran m_entry when v(qn)=$&m_level fall=last
  let m_settle = (m_entry - 2.5155e-9) * 1e9
end
echo "pulse_ns = 0.5"
echo "settle_ns = $&m_settle"
quit
.endc
.end
