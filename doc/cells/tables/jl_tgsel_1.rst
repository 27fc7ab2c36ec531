.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_tgsel_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XMN1    Y      S     A1      sg13_lv_nmos  0.60    0.13
XMP1    Y      SN    A1      sg13_lv_pmos  0.90    0.13
XMN0    Y      SN    A0      sg13_lv_nmos  0.60    0.13
XMP0    Y      S     A0      sg13_lv_pmos  0.90    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

===============================  ======  ======
Figure                           typ     slow
===============================  ======  ======
Area (um2)                       10.89   10.89
Leakage, mean over states (nW)   0.047   0.387
A0 capacitance (fF)              2.61    2.69
A1 capacitance (fF)              2.86    2.94
S capacitance (fF)               2.27    2.21
SN capacitance (fF)              2.15    2.10
Y max_capacitance (pF)           0.0200  0.0200
A0 to Y rising (ps)              84.0    118.6
A0 to Y falling (ps)             82.1    115.2
A1 to Y rising (ps)              84.0    118.6
A1 to Y falling (ps)             82.1    115.2
S to Y rising when !A0&A1 (ps)   110.3   149.4
S to Y falling when !A0&A1 (ps)  101.2   139.5
S to Y rising when A0&!A1 (ps)   110.3   149.5
S to Y falling when A0&!A1 (ps)  101.3   139.6
S to Y rising (ps)               110.3   149.5
S to Y falling (ps)              101.3   139.6
===============================  ======  ======


Bench results
-------------

From ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. Each value is the worst at its corner, over mismatch samples where the row takes them.

===============  =============  ======  =====  ==============  ======
Row              Configuration  Corner  Worst  Limit           Status
===============  =============  ======  =====  ==============  ======
pass_sta_inputs  jolatch        typ     -8.53  at least -10 %  met
pass_sta_inputs  jolatch        slow    -8.66  at least -10 %  met
pass_sta_inputs  jolatch        fast    -9.51  at least -10 %  met
pass_sta_chains  jolatch        typ     21.18  at least -10 %  met
pass_sta_chains  jolatch        slow    12.06  at least -10 %  met
pass_sta_chains  jolatch        fast    28.43  at least -10 %  met
===============  =============  ======  =====  ==============  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

=======================================================  ======================================================================  ===========================================================================================
Limit                                                    Value                                                                   Basis
=======================================================  ======================================================================  ===========================================================================================
Weakest driver of A0, A1                                 sg13g2_inv_1, or the QN of jl_latch4t_1, jl_tglatch_1 or jl_tglatchr_1  pass_sta within 10 % or pessimistic at 3 corners with lib/jolatch.sdc, worst -9.5 % at fast
Late derate on this cell and on its pass input's driver  1.75                                                                    lib/jolatch.sdc; the page "The pass_sta bench and the usage constraints" sizes it
Loads at which pass_sta judges the paths                 Y: 0.001 pF up to its max_capacitance                                   the kit grid's loads up to Y's limit, and the limit
Timing remedy relied on                                  the derate of lib/jolatch.sdc                                           a restoring stage after the output is not required
=======================================================  ======================================================================  ===========================================================================================
