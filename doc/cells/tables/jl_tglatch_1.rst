.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_tglatch_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XMTN    X      CLK   D       sg13_lv_nmos  0.60    0.13
XMTP    X      CLKN  D       sg13_lv_pmos  0.90    0.13
XMN     QN     X     VSS     sg13_lv_nmos  0.60    0.13
XMP     QN     X     VDD     sg13_lv_pmos  0.90    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      12.70   12.70
Leakage, mean over states (nW)  0.083   0.366
D capacitance (fF)              3.62    3.65
CLK capacitance (fF)            1.04    1.04
CLKN capacitance (fF)           1.21    1.16
QN max_capacitance (pF)         0.3000  0.3000
D to QN rising (ps)             145.5   207.5
D to QN falling (ps)            134.0   195.3
CLK rising to QN rising (ps)    144.4   212.8
CLK rising to QN falling (ps)   133.6   201.6
Setup of D to CLK falling (ps)  380.0   417.9
Hold of D to CLK falling (ps)   -275.0  -298.3
Shortest CLK high pulse (ps)    30.5    38.8
==============================  ======  ======


Bench results
-------------

From ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN) and ``signoff run signoff/jolatch-skew.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF PASS), read by ``python3 -m jolatch.datasheet``. Each value is the worst at its corner, over mismatch samples where the row takes them.

===============  =============  =============  ========  ==============  ======
Row              Configuration  Corner         Worst     Limit           Status
===============  =============  =============  ========  ==============  ======
tglatch_fmin     jolatch        typ temp=125   0.5461    at most 25 MHz  met
tglatch_fmin     jolatch        slow temp=125  0.08678   at most 25 MHz  met
tglatch_fmin     jolatch        fast temp=125  2.983     at most 25 MHz  met
tglatch_fmin     jolatch-skew   tt             0.008915  at most 25 MHz  met
tglatch_fmin     jolatch-skew   ss_cold        0.0005    at most 25 MHz  met
tglatch_fmin     jolatch-skew   sf_cold        0.001452  at most 25 MHz  met
tglatch_fmin     jolatch-skew   sf_hot         1.18      at most 25 MHz  met
tglatch_fmin     jolatch-skew   fs_hot         0.3517    at most 25 MHz  met
tglatch_fmin     jolatch-skew   ff_hot         2.983     at most 25 MHz  met
pass_sta_inputs  jolatch        typ            -8.53     at least -10 %  met
pass_sta_inputs  jolatch        slow           -8.66     at least -10 %  met
pass_sta_inputs  jolatch        fast           -9.51     at least -10 %  met
pass_sta_chains  jolatch        typ            21.18     at least -10 %  met
pass_sta_chains  jolatch        slow           12.06     at least -10 %  met
pass_sta_chains  jolatch        fast           28.43     at least -10 %  met
===============  =============  =============  ========  ==============  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

=======================================================  ======================================================================  ================================================================================================================================================================
Limit                                                    Value                                                                   Basis
=======================================================  ======================================================================  ================================================================================================================================================================
Weakest driver of D                                      sg13g2_inv_1, or the QN of jl_latch4t_1, jl_tglatch_1 or jl_tglatchr_1  pass_sta within 10 % or pessimistic at 3 corners with lib/jolatch.sdc, worst -9.5 % at fast
Late derate on this cell and on its pass input's driver  1.75                                                                    lib/jolatch.sdc; the page "The pass_sta bench and the usage constraints" sizes it
Loads at which pass_sta judges the paths                 QN: 0.001 pF                                                            D reaches QN through the latch's inverter, so the bench fixes QN's load at the grid's lightest
Timing remedy relied on                                  the derate of lib/jolatch.sdc                                           a restoring stage after the output is not required
Lowest clock rate (50 % duty)                            2.98 MHz                                                                worst, at ff_hot in jolatch-skew. The rate is for nominal devices. Under mismatch some latches at 125 C lose their level at this rate, so clock the latch faster
=======================================================  ======================================================================  ================================================================================================================================================================
