jl_clkbuf_1, jl_clkbuf_2 and jl_clkbuf_4 output phases at one load and one share of CK's limit
.option method=gear reltol=1e-4
.param cload=0.3p
.param ckshare=1

* CK max_transition (20 to 80 %) of each drive at this corner, from jolatch.clkbuf_slew. The supply
* tells the corner: 1.08 V slow, 1.20 V typ, 1.32 V fast.
.param limit1={vdd < 1.14 ? 0.20n : (vdd > 1.26 ? 0.11n : 0.16n)}
.param limit2={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.20n)}
.param limit4={vdd < 1.14 ? 0.28n : (vdd > 1.26 ? 0.17n : 0.18n)}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Run each drive's CK at 250 MHz with a 50 % duty and a 20 to 80 % slew of ckshare times its
* limit, which is 0.6 of each ramp
Vck1 ck1 0 PULSE(0 {vdd} 1n {ckshare*limit1/0.6} {ckshare*limit1/0.6} {2n-ckshare*limit1/0.6} 4n)
Vck2 ck2 0 PULSE(0 {vdd} 1n {ckshare*limit2/0.6} {ckshare*limit2/0.6} {2n-ckshare*limit2/0.6} 4n)
Vck4 ck4 0 PULSE(0 {vdd} 1n {ckshare*limit4/0.6} {ckshare*limit4/0.6} {2n-ckshare*limit4/0.6} 4n)

xbuf1 ck1 ckp1 ckn1 vdd vss jl_clkbuf_1
Cp1 ckp1 0 {cload}
Cn1 ckn1 0 {cload}
xbuf2 ck2 ckp2 ckn2 vdd vss jl_clkbuf_2
Cp2 ckp2 0 {cload}
Cn2 ckn2 0 {cload}
xbuf4 ck4 ckp4 ckn4 vdd vss jl_clkbuf_4
Cp4 ckp4 0 {cload}
Cn4 ckn4 0 {cload}

.control
set num_threads = 1
tran 2p 18n 0 10p
let half = v(vdd)[0] / 2
let up = v(vdd)[0]

* judge the third cycle of each buffer, once its outputs have settled, each up to its max_capacitance
let load = @cp1[capacitance]
let maxcap1 = 20.001e-15
let maxcap2 = 50.001e-15
let maxcap4 = 100.001e-15
let slew1 = 0.6e12 * @vck1[pulse][3]
let slew2 = 0.6e12 * @vck2[pulse][3]
let slew4 = 0.6e12 * @vck4[pulse][3]
echo "CK slews: jl_clkbuf_1 $&slew1 ps, jl_clkbuf_2 $&slew2 ps, jl_clkbuf_4 $&slew4 ps"
foreach drive 1 2 4
  meas tran prise when v(ckp$drive)=$&half rise=3
  meas tran pfall when v(ckp$drive)=$&half fall=3
  meas tran pnext when v(ckp$drive)=$&half rise=4
  meas tran nfall when v(ckn$drive)=$&half fall=3
  meas tran nrise when v(ckn$drive)=$&half rise=3
  meas tran nnext when v(ckn$drive)=$&half fall=4
  meas tran xrise when v(ckp$drive)=v(ckn$drive) rise=3
  meas tran xfall when v(ckp$drive)=v(ckn$drive) fall=3
  meas tran vrise find v(ckp$drive) at=xrise
  meas tran vfall find v(ckp$drive) at=xfall
  let dutyp = 100 * (pfall - prise) / (pnext - prise)
  let dutyn = 100 * (nnext - nrise) / (pnext - prise)
  let skewr = 1e12 * abs(prise - nfall)
  let skewf = 1e12 * abs(pfall - nrise)
  let crossr = 100 * vrise / up
  let crossf = 100 * vfall / up
  echo "jl_clkbuf_$drive: duty CKP $&dutyp % CKN $&dutyn %, skew $&skewr ps $&skewf ps, crossing $&crossr % $&crossf %"
  if load < maxcap$drive
    echo "duty_pct = $&dutyp"
    echo "duty_pct = $&dutyn"
    echo "skew_ps = $&skewr"
    echo "skew_ps = $&skewf"
    echo "crossing_pct = $&crossr"
    echo "crossing_pct = $&crossf"
  end
end
quit
.endc
.end
