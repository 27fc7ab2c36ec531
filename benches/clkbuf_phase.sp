jl_clkbuf_1, jl_clkbuf_2 and jl_clkbuf_4 output phases at one load
.option method=gear reltol=1e-4
.param cload=0.3p
.param ckslew=0.0966n

Vdd vdd 0 {vdd}
Vss vss 0 0

* Run CK at 250 MHz with a 50 % duty and a 20 to 80 % slew of ckslew, 0.6 of each ramp
Vck ck 0 PULSE(0 {vdd} 1n {ckslew/0.6} {ckslew/0.6} {2n-ckslew/0.6} 4n)

xbuf1 ck ckp1 ckn1 vdd vss jl_clkbuf_1
Cp1 ckp1 0 {cload}
Cn1 ckn1 0 {cload}
xbuf2 ck ckp2 ckn2 vdd vss jl_clkbuf_2
Cp2 ckp2 0 {cload}
Cn2 ckn2 0 {cload}
xbuf4 ck ckp4 ckn4 vdd vss jl_clkbuf_4
Cp4 ckp4 0 {cload}
Cn4 ckn4 0 {cload}

.control
set num_threads = 1
tran 2p 18n 0 10p
let half = v(vdd)[0] / 2
let up = v(vdd)[0]

* Take each drive's CK max_transition of the corner (jolatch.clkbuf_slew), which the supply tells:
* 1.08 V slow, 1.32 V fast
let limit1_typ = 0.16e-9
let limit1_slow = 0.20e-9
let limit1_fast = 0.11e-9
let limit2_typ = 0.20e-9
let limit2_slow = 0.24e-9
let limit2_fast = 0.17e-9
let limit4_typ = 0.18e-9
let limit4_slow = 0.28e-9
let limit4_fast = 0.17e-9
let limit1 = limit1_typ
let limit2 = limit2_typ
let limit4 = limit4_typ
if up < 1.14
  let limit1 = limit1_slow
  let limit2 = limit2_slow
  let limit4 = limit4_slow
end
if up > 1.26
  let limit1 = limit1_fast
  let limit2 = limit2_fast
  let limit4 = limit4_fast
end

* judge the third cycle of each buffer, once its outputs have settled, each up to its max_capacitance
* and its CK max_transition
let load = @cp1[capacitance]
let slew = 0.6 * @vck[pulse][3]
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
  let within = 1
  if $drive = 1
    if load > 20.001e-15
      let within = 0
    end
    if slew > limit1 + 1e-15
      let within = 0
    end
  end
  if $drive = 2
    if load > 50.001e-15
      let within = 0
    end
    if slew > limit2 + 1e-15
      let within = 0
    end
  end
  if $drive = 4
    if slew > limit4 + 1e-15
      let within = 0
    end
  end
  if within = 1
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
