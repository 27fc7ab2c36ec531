.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_latch4t_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XMPASS  X      CLK   D       sg13_lv_nmos  0.78    0.50
XMN     QN     X     VSS     sg13_lv_nmos  0.78    0.50
XMP     QN     X     VDD     sg13_lv_pmos  0.30    0.13
XMREST  X      QN    VDD     sg13_lv_pmos  0.30    1.00
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      16.33   16.33
Leakage, mean over states (nW)  0.343   2.034
D capacitance (fF)              5.52    5.29
CLK capacitance (fF)            3.05    2.92
QN max_capacitance (pF)         0.1080  0.0648
D to QN rising (ps)             428.4   677.1
D to QN falling (ps)            417.0   778.4
CLK rising to QN rising (ps)    425.4   677.7
CLK rising to QN falling (ps)   465.4   818.8
Setup of D to CLK falling (ps)  437.1   498.9
Hold of D to CLK falling (ps)   -305.6  -373.4
Shortest CLK high pulse (ps)    117.1   203.0
==============================  ======  ======


Bench results
-------------

From ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN) and ``signoff run signoff/jolatch-skew.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF PASS), read by ``python3 -m jolatch.datasheet``. Each value is the worst at its corner, over mismatch samples where the row takes them.

==================  =============  =============  =======  ================  ======
Row                 Configuration  Corner         Worst    Limit             Status
==================  =============  =============  =======  ================  ======
latch4t_fmin        jolatch        typ temp=125   0.08849  at most 5 MHz     met
latch4t_fmin        jolatch        slow temp=125  0.03104  at most 5 MHz     met
latch4t_fmin        jolatch        fast temp=125  0.3402   at most 5 MHz     met
latch4t_fmin        jolatch-skew   sf_hot         0.1196   at most 5 MHz     met
latch4t_fmin        jolatch-skew   fs_hot         0.07924  at most 5 MHz     met
latch4t_fmin        jolatch-skew   ff_hot         0.3402   at most 5 MHz     met
latch4t_write1      jolatch-skew   ss_cold        0.3579   at most 0.405 ns  met
latch4t_write1      jolatch-skew   sf_cold        0.2703   at most 0.405 ns  met
latch4t_cold_pulse  jolatch-skew   ss_cold        0.6398   at most 1 ns      met
latch4t_cold_pulse  jolatch-skew   sf_cold        0.1481   at most 1 ns      met
pass_sta_inputs     jolatch        typ            -8.53    at least -10 %    met
pass_sta_inputs     jolatch        slow           -8.66    at least -10 %    met
pass_sta_inputs     jolatch        fast           -9.51    at least -10 %    met
pass_sta_chains     jolatch        typ            21.18    at least -10 %    met
pass_sta_chains     jolatch        slow           12.06    at least -10 %    met
pass_sta_chains     jolatch        fast           28.43    at least -10 %    met
==================  =============  =============  =======  ================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

=======================================================  ======================================================================  ==================================================================================================================================================================================================================================
Limit                                                    Value                                                                   Basis
=======================================================  ======================================================================  ==================================================================================================================================================================================================================================
Weakest driver of D                                      sg13g2_inv_1, or the QN of jl_latch4t_1, jl_tglatch_1 or jl_tglatchr_1  pass_sta within 10 % or pessimistic at 3 corners with lib/jolatch.sdc, worst -9.5 % at fast
Late derate on this cell and on its pass input's driver  1.75                                                                    lib/jolatch.sdc; the page "The pass_sta bench and the usage constraints" sizes it
Loads at which pass_sta judges the paths                 QN: 0.001 pF                                                            D reaches QN through the latch's inverter, so the bench fixes QN's load at the grid's lightest
Timing remedy relied on                                  the derate of lib/jolatch.sdc                                           a restoring stage after the output is not required
Lowest clock rate (50 % duty)                            0.34 MHz                                                                worst of the corners run, which are at 1.32 V when hot, at ff_hot in jolatch-skew. At ff, 1.08 V, 125 C a stored 0 is lost at this rate
Shortest CLK high pulse that writes a 1 when cold        0.358 ns                                                                worst, at ss_cold
Shortest CLK high pulse (lib/jolatch.sdc)                0.5 ns                                                                  QN settles within 0.64 ns of the pulse's end, worst at ss_cold, with an ideal CLK of 31 ps edges and nominal devices. Driven from a jl_clkbuf and under mismatch, QN settles later, in many samples more than 1 ns after the pulse
=======================================================  ======================================================================  ==================================================================================================================================================================================================================================
