jl_clkbuf_1 and jl_clkbuf_4 output phases at one load
.option method=gear reltol=1e-4
.param cload=0.3p

Vdd vdd 0 {vdd}
Vss vss 0 0

* Run CK at 250 MHz with a 50 % duty and edges of 0.0966 ns from 20 to 80 %
Vck ck 0 PULSE(0 {vdd} 1n 0.161n 0.161n 1.839n 4n)

xbuf1 ck ckp1 ckn1 vdd vss jl_clkbuf_1
Cp1 ckp1 0 {cload}
Cn1 ckn1 0 {cload}
xbuf4 ck ckp4 ckn4 vdd vss jl_clkbuf_4
Cp4 ckp4 0 {cload}
Cn4 ckn4 0 {cload}

.control
set num_threads = 1
tran 2p 18n 0 10p
let half = v(vdd)[0] / 2
let up = v(vdd)[0]

* judge the third cycle of each buffer, once its outputs have settled, each up to its max_capacitance
let load = @cp1[capacitance]
foreach drive 1 4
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
    if load > 30.001e-15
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
