.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_2.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  1.00    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  1.60    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  0.80    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  1.20    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  1.20    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  1.90    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  1.20    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  1.90    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  1.20    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  2.85    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  1.20    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  2.85    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      34.47   34.47
Leakage, mean over states (nW)  0.536   2.936
CK capacitance (fF)             14.72   14.39
CKP max_capacitance (pF)        0.0500  0.0500
CK to CKP rising (ps)           130.1   183.4
CK to CKP falling (ps)          128.0   181.4
CKN max_capacitance (pF)        0.0500  0.0500
CK to CKN rising (ps)           128.9   179.8
CK to CKN falling (ps)          128.3   179.7
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load, and CK's slew is a tenth, half and all of the cell's CK max_transition at that corner. Each row gives the worst of the three: the lowest and highest duty of CKP and CKN, the largest skew of both edges, and the lowest and highest crossing.

======  =========  =============  =========  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)  Crossing (% of VDD)  Limits
======  =========  =============  =========  ===================  ======
typ     1          49.94 / 50.08  8.66       43.53 / 56.51        met
typ     2          49.94 / 50.07  8.55       43.75 / 56.24        met
typ     5          49.93 / 50.07  8.49       44.29 / 55.35        met
typ     10         49.91 / 50.06  8.61       45.15 / 54.01        met
typ     20         49.88 / 50.04  8.09       46.56 / 52.02        met
typ     30         49.86 / 50.01  8.35       47.20 / 51.02        met
typ     50         49.81 / 49.96  9.61       47.76 / 50.09        met
typ     100        49.69 / 49.85  13.45      48.22 / 49.36        missed
slow    1          50.02 / 50.09  9.27       47.31 / 54.99        met
slow    2          50.02 / 50.08  8.94       47.58 / 54.63        met
slow    5          50.01 / 50.09  8.36       48.20 / 53.76        met
slow    10         50.01 / 50.10  7.63       48.81 / 52.78        met
slow    20         50.00 / 50.10  6.61       49.30 / 51.74        met
slow    30         50.00 / 50.09  5.98       49.51 / 51.25        met
slow    50         49.99 / 50.10  5.41       49.71 / 50.78        met
slow    100        49.98 / 50.10  4.73       49.88 / 50.39        met
fast    1          49.97 / 50.11  8.76       43.34 / 58.90        met
fast    2          49.96 / 50.10  8.55       43.27 / 58.73        met
fast    5          49.97 / 50.10  9.49       43.72 / 58.15        met
fast    10         49.97 / 50.10  9.91       44.38 / 57.15        met
fast    20         49.98 / 50.08  9.44       45.72 / 55.40        met
fast    30         49.97 / 50.07  8.17       46.86 / 53.91        met
fast    50         49.96 / 50.06  6.49       48.11 / 52.24        met
fast    100        49.95 / 50.05  4.97       49.01 / 50.98        met
======  =========  =============  =========  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ===========  =================
Limit                                           Value        Basis
==============================================  ===========  =================
Load on CKP and CKN with every phase limit met  up to 50 fF  all three corners
==============================================  ===========  =================
