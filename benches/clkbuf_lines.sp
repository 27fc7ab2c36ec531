jl_array4x8's clock buffers, each driving its own lines' extracted loads
* Written by python3 -m jolatch.array_lines from build/extracted/jl_array4x8.spice,
* build/extracted/jl_slice4.spice and the Liberty's jl_slice4 pin capacitances.
.option method=gear reltol=1e-4
.param ckshare=1

* CK limit (20 to 80 %) of each buffer at this corner: a read buffer's is its address pin's
* max_transition. The supply tells the corner: 1.08 V slow, 1.20 V typ, 1.32 V fast.
.param limit_xwck0={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.2n)}
.param limit_xwck1={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.2n)}
.param limit_xwck2={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.2n)}
.param limit_xwck3={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.2n)}
.param limit_xrs0={vdd < 1.14 ? 0.28n : (vdd > 1.26 ? 0.16n : 0.18n)}
.param limit_xrs1={vdd < 1.14 ? 0.24n : (vdd > 1.26 ? 0.17n : 0.2n)}

Vdd vdd 0 {vdd}
Vss vss 0 0

* Run each buffer's CK at 250 MHz with a 50 % duty and a 20 to 80 % slew of ckshare times its
* limit, as clkbuf_phase
* xwck0: jl_clkbuf_2, CKP drives WCKN[0] (20.49 fF), CKN drives WCK[0] (19.52 fF)
Vck_xwck0 ck_xwck0 0 PULSE(0 {vdd} 1n {ckshare*limit_xwck0/0.6} {ckshare*limit_xwck0/0.6} {2n-ckshare*limit_xwck0/0.6} 4n)
xwck0 ck_xwck0 p_xwck0 n_xwck0 vdd vss jl_clkbuf_2
Cp_xwck0 p_xwck0 0 20.490f
Cn_xwck0 n_xwck0 0 19.515f
* xwck1: jl_clkbuf_2, CKP drives WCKN[1] (21.05 fF), CKN drives WCK[1] (20.10 fF)
Vck_xwck1 ck_xwck1 0 PULSE(0 {vdd} 1n {ckshare*limit_xwck1/0.6} {ckshare*limit_xwck1/0.6} {2n-ckshare*limit_xwck1/0.6} 4n)
xwck1 ck_xwck1 p_xwck1 n_xwck1 vdd vss jl_clkbuf_2
Cp_xwck1 p_xwck1 0 21.054f
Cn_xwck1 n_xwck1 0 20.101f
* xwck2: jl_clkbuf_2, CKP drives WCKN[2] (23.60 fF), CKN drives WCK[2] (23.54 fF)
Vck_xwck2 ck_xwck2 0 PULSE(0 {vdd} 1n {ckshare*limit_xwck2/0.6} {ckshare*limit_xwck2/0.6} {2n-ckshare*limit_xwck2/0.6} 4n)
xwck2 ck_xwck2 p_xwck2 n_xwck2 vdd vss jl_clkbuf_2
Cp_xwck2 p_xwck2 0 23.602f
Cn_xwck2 n_xwck2 0 23.538f
* xwck3: jl_clkbuf_2, CKP drives WCKN[3] (24.64 fF), CKN drives WCK[3] (21.98 fF)
Vck_xwck3 ck_xwck3 0 PULSE(0 {vdd} 1n {ckshare*limit_xwck3/0.6} {ckshare*limit_xwck3/0.6} {2n-ckshare*limit_xwck3/0.6} 4n)
xwck3 ck_xwck3 p_xwck3 n_xwck3 vdd vss jl_clkbuf_2
Cp_xwck3 p_xwck3 0 24.644f
Cn_xwck3 n_xwck3 0 21.981f
* xrs0: jl_clkbuf_4, CKP drives RS[0] (57.06 fF), CKN drives RSN[0] (61.23 fF)
Vck_xrs0 ck_xrs0 0 PULSE(0 {vdd} 1n {ckshare*limit_xrs0/0.6} {ckshare*limit_xrs0/0.6} {2n-ckshare*limit_xrs0/0.6} 4n)
xrs0 ck_xrs0 p_xrs0 n_xrs0 vdd vss jl_clkbuf_4
Cp_xrs0 p_xrs0 0 57.062f
Cn_xrs0 n_xrs0 0 61.227f
* xrs1: jl_clkbuf_2, CKP drives RS[1] (28.03 fF), CKN drives RSN[1] (26.20 fF)
Vck_xrs1 ck_xrs1 0 PULSE(0 {vdd} 1n {ckshare*limit_xrs1/0.6} {ckshare*limit_xrs1/0.6} {2n-ckshare*limit_xrs1/0.6} 4n)
xrs1 ck_xrs1 p_xrs1 n_xrs1 vdd vss jl_clkbuf_2
Cp_xrs1 p_xrs1 0 28.027f
Cn_xrs1 n_xrs1 0 26.196f

.control
set num_threads = 1
tran 2p 18n 0 10p
let half = v(vdd)[0] / 2
let up = v(vdd)[0]

* judge the third cycle of each buffer, once its outputs have settled
foreach name xwck0 xwck1 xwck2 xwck3 xrs0 xrs1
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
quit
.endc
.end
