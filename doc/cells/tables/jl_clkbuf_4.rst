.. Made by python3 -m jolatch.datasheet on 2026-12-20. Do not edit by hand.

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

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-20 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load. Duty is given for CKP and CKN, skew for the rising and the falling edge of CKP, and crossing for the same two edges.

======  =========  =============  ===========  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)    Crossing (% of VDD)  Limits
======  =========  =============  ===========  ===================  ======
typ     1          50.05 / 49.98  0.39 / 1.74  49.54 / 51.93        met
typ     2          50.05 / 49.98  0.47 / 1.73  49.48 / 51.84        met
typ     5          50.05 / 49.98  0.70 / 1.67  49.32 / 51.56        met
typ     10         50.04 / 49.97  1.00 / 1.27  49.09 / 51.12        met
typ     20         50.02 / 49.95  1.76 / 0.67  48.72 / 50.49        met
typ     30         50.01 / 49.93  2.69 / 0.04  48.41 / 50.02        met
typ     50         49.96 / 49.89  4.55 / 1.31  48.03 / 49.44        met
typ     100        49.87 / 49.80  8.78 / 4.73  47.68 / 48.74        met
slow    1          50.10 / 50.03  0.30 / 5.84  49.79 / 54.12        met
slow    2          50.10 / 50.03  0.33 / 5.79  49.77 / 54.01        met
slow    5          50.10 / 50.03  0.50 / 5.74  49.67 / 53.61        met
slow    10         50.10 / 50.02  0.83 / 5.66  49.55 / 53.11        met
slow    20         50.09 / 50.01  1.50 / 5.39  49.34 / 52.35        met
slow    30         50.07 / 50.00  2.21 / 5.07  49.21 / 51.81        met
slow    50         50.05 / 49.97  3.47 / 4.28  49.06 / 51.14        met
slow    100        49.98 / 49.91  6.27 / 2.21  48.98 / 50.36        met
fast    1          50.00 / 50.02  1.67 / 0.65  52.70 / 48.93        met
fast    2          50.00 / 50.02  1.72 / 0.70  52.63 / 48.90        met
fast    5          50.00 / 50.02  1.96 / 0.95  52.72 / 48.66        met
fast    10         50.00 / 50.02  1.84 / 1.07  52.37 / 48.61        met
fast    20         50.00 / 50.01  1.49 / 1.13  51.57 / 48.81        met
fast    30         49.99 / 50.01  1.11 / 1.18  50.99 / 48.93        met
fast    50         49.98 / 49.99  0.24 / 1.45  50.16 / 49.04        met
fast    100        49.94 / 49.95  1.78 / 2.46  49.28 / 49.01        met
======  =========  =============  ===========  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ============  =================
Limit                                           Value         Basis
==============================================  ============  =================
Load on CKP and CKN with every phase limit met  up to 100 fF  all three corners
==============================================  ============  =================
