.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_tglatchr_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XMTN    X      CLK   D       sg13_lv_nmos  0.60    0.13
XMTP    X      CLKN  D       sg13_lv_pmos  0.90    0.13
XMN     QN     X     VSS     sg13_lv_nmos  0.60    0.13
XMP     QN     X     VDD     sg13_lv_pmos  0.90    0.13
XMFN    X      QN    VSS     sg13_lv_nmos  0.30    1.00
XMFP    X      QN    VDD     sg13_lv_pmos  0.30    0.50
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      14.52   14.52
Leakage, mean over states (nW)  0.242   0.953
D capacitance (fF)              6.27    5.78
CLK capacitance (fF)            1.03    1.00
CLKN capacitance (fF)           1.31    1.28
QN max_capacitance (pF)         0.3000  0.3000
D to QN rising (ps)             176.3   252.4
D to QN falling (ps)            185.0   264.9
CLK rising to QN rising (ps)    178.2   259.7
CLK rising to QN falling (ps)   189.2   274.1
Setup of D to CLK falling (ps)  568.0   584.6
Hold of D to CLK falling (ps)   -494.9  -523.5
Shortest CLK high pulse (ps)    63.4    85.8
==============================  ======  ======


Bench results
-------------

From ``signoff run signoff/jolatch-skew.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF PASS) and ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. Each value is the worst at its corner, over mismatch samples where the row takes them.

===============  =============  =======  ======  ==============  ======
Row              Configuration  Corner   Worst   Limit           Status
===============  =============  =======  ======  ==============  ======
retention        jolatch-skew   tt       0.1975  at most 10 %    met
retention        jolatch-skew   ss_cold  0.2229  at most 10 %    met
retention        jolatch-skew   sf_cold  0.19    at most 10 %    met
retention        jolatch-skew   sf_hot   0.1581  at most 10 %    met
retention        jolatch-skew   fs_hot   0.1827  at most 10 %    met
retention        jolatch-skew   ff_hot   0.1408  at most 10 %    met
pass_sta_inputs  jolatch        typ      -8.53   at least -10 %  met
pass_sta_inputs  jolatch        slow     -8.66   at least -10 %  met
pass_sta_inputs  jolatch        fast     -9.51   at least -10 %  met
pass_sta_chains  jolatch        typ      21.18   at least -10 %  met
pass_sta_chains  jolatch        slow     12.06   at least -10 %  met
pass_sta_chains  jolatch        fast     28.43   at least -10 %  met
===============  =============  =======  ======  ==============  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

=======================================================  ======================================================================  ==============================================================================================
Limit                                                    Value                                                                   Basis
=======================================================  ======================================================================  ==============================================================================================
Weakest driver of D                                      sg13g2_inv_1, or the QN of jl_latch4t_1, jl_tglatch_1 or jl_tglatchr_1  pass_sta within 10 % or pessimistic at 3 corners with lib/jolatch.sdc, worst -9.5 % at fast
Late derate on this cell and on its pass input's driver  1.75                                                                    lib/jolatch.sdc; the page "The pass_sta bench and the usage constraints" sizes it
Loads at which pass_sta judges the paths                 QN: 0.001 pF                                                            D reaches QN through the latch's inverter, so the bench fixes QN's load at the grid's lightest
Timing remedy relied on                                  the derate of lib/jolatch.sdc                                           a restoring stage after the output is not required
Lowest clock rate                                        none (static)                                                           retention over 1 ms and in DC at 6 corners, worst droop 0.223 % at ss_cold
=======================================================  ======================================================================  ==============================================================================================
