jl_clkbuf_1 sizing: duty, skew and crossing of CKP and CKN against load
* Read the corner, models and cell from corner.inc, which jolatch.sizing_rows writes beside this deck.
.include corner.inc

Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive CK from a kit buffer fed by an ideal 1 GHz clock with 50 ps edges
Vin in 0 PULSE(0 {vdd} 100p 50p 50p 450p 1n)
xdrv ck in vdd vss sg13g2_buf_2

* Load both outputs equally
xdut ck ckp ckn vdd vss jl_clkbuf_1
Cp ckp 0 1e-15
Cn ckn 0 1e-15

.control
* Set one thread here too, because OMP_NUM_THREADS=1 alone still left ngspice running two.
set num_threads = 1
set rndseed = 1
set loads = ( 1e-15 2e-15 5e-15 10e-15 20e-15 30e-15 50e-15 100e-15 )
set start = 3e-9
set tstop = 6e-9
set tmax = 1e-12

* Measure each load after three periods, on the CK edges that follow start
set index = 0
foreach load $loads
  alter cp = $load
  alter cn = $load
  tran $tmax $tstop 0 $tmax
  let half = v(vdd)[0] / 2
  meas tran ck_rise when v(ck)=$&half rise=1 td=$start
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&ck_rise
  meas tran ck_next when v(ck)=$&half rise=2 td=$start

  * check that both outputs swing rail to rail within one period
  meas tran ckp_low min v(ckp) from=$&ck_rise to=$&ck_next
  meas tran ckp_high max v(ckp) from=$&ck_rise to=$&ck_next
  meas tran ckn_low min v(ckn) from=$&ck_rise to=$&ck_next
  meas tran ckn_high max v(ckn) from=$&ck_rise to=$&ck_next
  let low = 0.1 * v(vdd)[0]
  let high = 0.9 * v(vdd)[0]
  if ckp_low <= low & ckp_high >= high & ckn_low <= low & ckn_high >= high

    * read both paths' inner nodes and outputs, each after the CK edge that causes it
    meas tran a_fall when v(xdut.a)=$&half fall=1 td=$&ck_rise
    meas tran b_rise when v(xdut.b)=$&half rise=1 td=$&ck_rise
    meas tran a_rise when v(xdut.a)=$&half rise=1 td=$&ck_fall
    meas tran b_fall when v(xdut.b)=$&half fall=1 td=$&ck_fall
    meas tran ckp_rise when v(ckp)=$&half rise=1 td=$&ck_rise
    meas tran ckn_fall when v(ckn)=$&half fall=1 td=$&ck_rise
    meas tran ckp_fall when v(ckp)=$&half fall=1 td=$&ck_fall
    meas tran ckn_rise when v(ckn)=$&half rise=1 td=$&ck_fall
    meas tran ckp_next when v(ckp)=$&half rise=1 td=$&ck_next
    meas tran ckn_next when v(ckn)=$&half fall=1 td=$&ck_next
    meas tran cross_rise find v(ckp) when v(ckp)=v(ckn) rise=1 td=$&ck_rise
    meas tran cross_fall find v(ckp) when v(ckp)=v(ckn) fall=1 td=$&ck_fall
    echo "clkbuf_1_phase.point = $index $load $&half $&ck_rise $&ck_fall $&ck_next $&a_fall $&b_rise $&a_rise $&b_fall $&ckp_rise $&ckn_fall $&ckp_fall $&ckn_rise $&ckp_next $&ckn_next $&cross_rise $&cross_fall $&ckp_low $&ckp_high $&ckn_low $&ckn_high"
  else
    * The edges of an output that stays short of a rail are not measured, because they may not exist.
    echo "clkbuf_1_phase.short = $index $load $&half $&ckp_low $&ckp_high $&ckn_low $&ckn_high"
  end
  let next = $index + 1
  set index = "$&next"
end

echo "clkbuf_1_phase.done = 1"
quit
.endc
.end
