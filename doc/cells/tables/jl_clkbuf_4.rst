.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_4.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  1.20    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  1.90    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  1.20    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  1.80    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  2.70    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  4.20    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  2.70    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  4.20    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  2.10    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  4.20    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  2.10    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  4.20    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      61.69   61.69
Leakage, mean over states (nW)  0.926   4.961
CK capacitance (fF)             24.42   23.78
CKP max_capacitance (pF)        0.1000  0.1000
CK to CKP rising (ps)           113.8   156.9
CK to CKP falling (ps)          115.2   160.0
CKN max_capacitance (pF)        0.1000  0.1000
CK to CKN rising (ps)           113.5   154.6
CK to CKN falling (ps)          112.0   154.3
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load, and CK's slew is a tenth, half and all of the cell's CK max_transition at that corner. Each row gives the worst of the three: the lowest and highest duty of CKP and CKN, the largest skew of both edges, and the lowest and highest crossing.

======  =========  =============  =========  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)  Crossing (% of VDD)  Limits
======  =========  =============  =========  ===================  ======
typ     1          49.98 / 50.06  5.01       46.13 / 55.11        met
typ     2          49.97 / 50.07  5.11       46.13 / 54.97        met
typ     5          49.97 / 50.07  5.42       45.98 / 54.75        met
typ     10         49.96 / 50.05  5.07       46.02 / 54.11        met
typ     20         49.94 / 50.04  5.42       46.29 / 52.92        met
typ     30         49.92 / 50.02  5.75       46.67 / 51.87        met
typ     50         49.88 / 49.98  6.66       47.13 / 50.48        met
typ     100        49.78 / 49.88  9.54       47.48 / 48.97        met
slow    1          50.03 / 50.11  9.62       47.05 / 56.19        met
slow    2          50.03 / 50.11  9.62       47.05 / 56.10        met
slow    5          50.03 / 50.11  9.74       47.15 / 55.65        met
slow    10         50.02 / 50.11  9.74       47.34 / 55.03        met
slow    20         50.01 / 50.10  8.77       47.88 / 53.71        met
slow    30         49.99 / 50.09  7.73       48.28 / 52.74        met
slow    50         49.97 / 50.06  5.69       48.70 / 51.51        met
slow    100        49.91 / 49.99  6.01       49.02 / 50.33        met
fast    1          49.97 / 50.07  5.87       43.62 / 57.54        met
fast    2          49.96 / 50.06  5.89       43.46 / 57.73        met
fast    5          49.96 / 50.07  6.91       43.12 / 57.92        met
fast    10         49.96 / 50.06  7.37       42.97 / 57.95        met
fast    20         49.96 / 50.05  7.95       43.08 / 57.07        met
fast    30         49.95 / 50.05  8.61       43.46 / 56.35        met
fast    50         49.93 / 50.04  9.59       44.17 / 54.99        met
fast    100        49.88 / 50.01  9.64       46.17 / 52.14        met
======  =========  =============  =========  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ============  =================
Limit                                           Value         Basis
==============================================  ============  =================
Load on CKP and CKN with every phase limit met  up to 100 fF  all three corners
==============================================  ============  =================
