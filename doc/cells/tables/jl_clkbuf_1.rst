.. Made by python3 -m jolatch.datasheet on 2026-12-21. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  0.60    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  0.90    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  0.80    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  0.70    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  0.60    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  0.95    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  0.60    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  0.95    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  0.40    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  0.95    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  0.40    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  0.95    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      19.96   19.96
Leakage, mean over states (nW)  0.239   1.279
CK capacitance (fF)             9.32    9.15
CKP max_capacitance (pF)        0.0200  0.0200
CK to CKP rising (ps)           140.6   202.3
CK to CKP falling (ps)          139.8   203.5
CKN max_capacitance (pF)        0.0200  0.0200
CK to CKN rising (ps)           136.8   193.8
CK to CKN falling (ps)          138.2   199.2
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-21 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load, and CK's slew is a tenth, half and all of the cell's CK max_transition at that corner. Each row gives the worst of the three: the lowest and highest duty of CKP and CKN, the largest skew of both edges, and the lowest and highest crossing.

======  =========  =============  =========  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)  Crossing (% of VDD)  Limits
======  =========  =============  =========  ===================  ======
typ     1          50.01 / 50.07  8.51       44.66 / 57.73        met
typ     2          50.00 / 50.07  8.72       44.87 / 57.05        met
typ     5          49.97 / 50.05  7.94       45.48 / 55.02        met
typ     10         49.92 / 50.03  6.86       46.71 / 52.35        met
typ     20         49.84 / 49.96  8.33       47.54 / 50.16        met
typ     30         49.77 / 49.90  10.42      47.78 / 49.36        missed
typ     50         49.63 / 49.76  15.60      47.87 / 48.76        missed
typ     100        49.29 / 49.42  29.17      47.90 / 48.37        missed
slow    1          50.05 / 50.17  9.40       49.17 / 56.06        met
slow    2          50.04 / 50.17  8.85       49.47 / 55.10        met
slow    5          50.02 / 50.16  8.15       49.55 / 53.50        met
slow    10         49.99 / 50.15  7.54       49.35 / 52.23        met
slow    20         49.95 / 50.11  6.32       49.29 / 51.15        met
slow    30         49.91 / 50.08  5.29       49.30 / 50.65        met
slow    50         49.84 / 50.02  8.02       49.32 / 50.20        met
slow    100        49.67 / 49.85  14.69      49.35 / 49.80        missed
fast    1          49.99 / 50.07  6.25       45.62 / 58.36        met
fast    2          49.99 / 50.07  6.21       45.51 / 57.55        met
fast    5          49.99 / 50.07  6.68       45.86 / 56.29        met
fast    10         49.98 / 50.07  5.92       47.02 / 54.10        met
fast    20         49.96 / 50.05  3.92       48.33 / 51.71        met
fast    30         49.93 / 50.03  4.05       48.69 / 50.77        met
fast    50         49.89 / 49.99  5.10       48.95 / 50.04        met
fast    100        49.80 / 49.89  8.56       49.06 / 49.55        met
======  =========  =============  =========  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ===========  =================
Limit                                           Value        Basis
==============================================  ===========  =================
Load on CKP and CKN with every phase limit met  up to 20 fF  all three corners
==============================================  ===========  =================
