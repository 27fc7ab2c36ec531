.. Made by python3 -m jolatch.datasheet on 2026-12-20. Do not edit by hand.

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
CKP max_capacitance (pF)        0.0300  0.0300
CK to CKP rising (ps)           140.6   202.3
CK to CKP falling (ps)          139.8   203.5
CKN max_capacitance (pF)        0.0300  0.0300
CK to CKN rising (ps)           136.8   193.8
CK to CKN falling (ps)          138.2   199.2
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-20 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load. Duty is given for CKP and CKN, skew for the rising and the falling edge of CKP, and crossing for the same two edges.

======  =========  =============  =============  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)      Crossing (% of VDD)  Limits
======  =========  =============  =============  ===================  ======
typ     1          50.02 / 50.05  1.62 / 1.03    51.72 / 51.13        met
typ     2          50.01 / 50.05  1.31 / 0.96    51.17 / 50.89        met
typ     5          49.98 / 50.03  0.02 / 0.42    50.01 / 50.27        met
typ     10         49.94 / 49.99  2.00 / 0.75    49.04 / 49.65        met
typ     20         49.87 / 49.92  5.25 / 3.09    48.45 / 49.09        met
typ     30         49.80 / 49.85  8.20 / 5.54    48.25 / 48.82        met
typ     50         49.67 / 49.72  13.85 / 10.73  48.11 / 48.53        missed
typ     100        49.33 / 49.38  27.57 / 24.12  48.01 / 48.26        missed
slow    1          50.05 / 50.15  1.25 / 6.77    50.86 / 54.60        met
slow    2          50.04 / 50.15  0.93 / 6.87    50.57 / 54.04        met
slow    5          50.03 / 50.14  0.09 / 6.72    49.96 / 52.90        met
slow    10         50.00 / 50.12  1.49 / 6.36    49.56 / 51.89        met
slow    20         49.96 / 50.09  3.46 / 5.43    49.37 / 50.99        met
slow    30         49.92 / 50.06  5.04 / 4.25    49.34 / 50.56        met
slow    50         49.85 / 50.00  7.89 / 1.71    49.33 / 50.14        met
slow    100        49.68 / 49.83  14.71 / 4.96   49.34 / 49.78        missed
fast    1          50.00 / 50.07  4.72 / 1.93    56.47 / 47.13        met
fast    2          50.00 / 50.08  5.31 / 2.25    56.17 / 47.17        met
fast    5          49.99 / 50.07  5.03 / 2.73    54.91 / 47.22        met
fast    10         49.98 / 50.06  3.98 / 2.44    52.82 / 48.23        met
fast    20         49.96 / 50.04  2.30 / 2.41    51.02 / 48.92        met
fast    30         49.94 / 50.01  1.07 / 2.77    50.34 / 49.11        met
fast    50         49.91 / 49.97  0.93 / 3.90    49.81 / 49.19        met
fast    100        49.81 / 49.88  5.09 / 7.38    49.44 / 49.19        met
======  =========  =============  =============  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ===========  =================
Limit                                           Value        Basis
==============================================  ===========  =================
Load on CKP and CKN with every phase limit met  up to 30 fF  all three corners
==============================================  ===========  =================
