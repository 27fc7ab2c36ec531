jl_array4x8's clock buffers, each driving its own lines' extracted loads
* Written by python3 -m jolatch.array_lines from build/extracted/jl_array4x8.spice,
* build/extracted/jl_slice4.spice and the Liberty's jl_slice4 pin capacitances.
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vss vss 0 0

* Run CK at 250 MHz with a 50 % duty and a 20 to 80 % slew of ckslew, as clkbuf_phase
.param ckslew=0.0966n
Vck ck 0 PULSE(0 {vdd} 1n {ckslew/0.6} {ckslew/0.6} {2n-ckslew/0.6} 4n)

* xwck0: jl_clkbuf_2, CKP drives WCKN[0] (20.49 fF), CKN drives WCK[0] (19.52 fF)
xwck0 ck p_xwck0 n_xwck0 vdd vss jl_clkbuf_2
Cp_xwck0 p_xwck0 0 20.490f
Cn_xwck0 n_xwck0 0 19.515f
* xwck1: jl_clkbuf_2, CKP drives WCKN[1] (21.05 fF), CKN drives WCK[1] (20.10 fF)
xwck1 ck p_xwck1 n_xwck1 vdd vss jl_clkbuf_2
Cp_xwck1 p_xwck1 0 21.054f
Cn_xwck1 n_xwck1 0 20.101f
* xwck2: jl_clkbuf_2, CKP drives WCKN[2] (23.60 fF), CKN drives WCK[2] (23.54 fF)
xwck2 ck p_xwck2 n_xwck2 vdd vss jl_clkbuf_2
Cp_xwck2 p_xwck2 0 23.602f
Cn_xwck2 n_xwck2 0 23.538f
* xwck3: jl_clkbuf_2, CKP drives WCKN[3] (24.64 fF), CKN drives WCK[3] (21.98 fF)
xwck3 ck p_xwck3 n_xwck3 vdd vss jl_clkbuf_2
Cp_xwck3 p_xwck3 0 24.644f
Cn_xwck3 n_xwck3 0 21.981f
* xrs0: jl_clkbuf_4, CKP drives RS[0] (57.06 fF), CKN drives RSN[0] (61.23 fF)
xrs0 ck p_xrs0 n_xrs0 vdd vss jl_clkbuf_4
Cp_xrs0 p_xrs0 0 57.062f
Cn_xrs0 n_xrs0 0 61.227f
* xrs1: jl_clkbuf_2, CKP drives RS[1] (28.03 fF), CKN drives RSN[1] (26.20 fF)
xrs1 ck p_xrs1 n_xrs1 vdd vss jl_clkbuf_2
Cp_xrs1 p_xrs1 0 28.027f
Cn_xrs1 n_xrs1 0 26.196f

.control
set num_threads = 1
tran 2p 18n 0 10p
let half = v(vdd)[0] / 2
let up = v(vdd)[0]
let slew = 0.6 * @vck[pulse][3]

* Take each buffer's CK limit of the corner, which the supply tells: 1.08 V slow, 1.32 V fast
let limit_xwck0 = 0.2e-9
let limit_xwck1 = 0.2e-9
let limit_xwck2 = 0.2e-9
let limit_xwck3 = 0.2e-9
let limit_xrs0 = 0.18e-9
let limit_xrs1 = 0.2e-9
if up < 1.14
  let limit_xwck0 = 0.24e-9
  let limit_xwck1 = 0.24e-9
  let limit_xwck2 = 0.24e-9
  let limit_xwck3 = 0.24e-9
  let limit_xrs0 = 0.28e-9
  let limit_xrs1 = 0.24e-9
end
if up > 1.26
  let limit_xwck0 = 0.17e-9
  let limit_xwck1 = 0.17e-9
  let limit_xwck2 = 0.17e-9
  let limit_xwck3 = 0.17e-9
  let limit_xrs0 = 0.16e-9
  let limit_xrs1 = 0.17e-9
end

* judge the third cycle of each buffer, once its outputs have settled, up to its CK max_transition
foreach name xwck0 xwck1 xwck2 xwck3 xrs0 xrs1
  if slew < limit_$name + 1e-15
    meas tran m_prise when v(p_$name)=$&half rise=3
    meas tran m_pfall when v(p_$name)=$&half fall=3
    meas tran m_pnext when v(p_$name)=$&half rise=4
    meas tran m_nfall when v(n_$name)=$&half fall=3
    meas tran m_nrise when v(n_$name)=$&half rise=3
    meas tran m_nnext when v(n_$name)=$&half fall=4
    meas tran m_xrise when v(p_$name)=v(n_$name) rise=3
    meas tran m_xfall when v(p_$name)=v(n_$name) fall=3
    meas tran m_vrise find v(p_$name) at=m_xrise
    meas tran m_vfall find v(p_$name) at=m_xfall
    let dutyp = 100 * (m_pfall - m_prise) / (m_pnext - m_prise)
    let dutyn = 100 * (m_nnext - m_nrise) / (m_pnext - m_prise)
    let skewr = 1e12 * abs(m_prise - m_nfall)
    let skewf = 1e12 * abs(m_pfall - m_nrise)
    let crossr = 100 * m_vrise / up
    let crossf = 100 * m_vfall / up
    echo "$name: duty CKP $&dutyp % CKN $&dutyn %, skew $&skewr ps $&skewf ps, crossing $&crossr % $&crossf %"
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
