.. Made by python3 -m jolatch.datasheet on 2026-12-20. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_4.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  1.20    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  1.80    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  1.60    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  1.80    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  2.40    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  4.20    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  2.40    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  4.20    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  1.80    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  4.20    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  1.80    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  4.20    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      61.69   61.69
Leakage, mean over states (nW)  0.891   4.825
CK capacitance (fF)             24.45   23.83
CKP max_capacitance (pF)        0.1000  0.1000
CK to CKP rising (ps)           112.5   154.8
CK to CKP falling (ps)          116.1   161.1
CKN max_capacitance (pF)        0.1000  0.1000
CK to CKN rising (ps)           110.3   148.1
CK to CKN falling (ps)          113.0   156.3
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-20 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load. Duty is given for CKP and CKN, skew for the rising and the falling edge of CKP, and crossing for the same two edges.

======  =========  =============  =============  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)      Crossing (% of VDD)  Limits
======  =========  =============  =============  ===================  ======
typ     1          50.11 / 50.10  2.23 / 6.12    52.57 / 56.77        met
typ     2          50.11 / 50.10  2.26 / 6.25    52.48 / 56.60        met
typ     5          50.12 / 50.11  2.39 / 6.69    52.30 / 56.24        met
typ     10         50.12 / 50.11  2.32 / 6.63    52.04 / 55.59        met
typ     20         50.13 / 50.11  2.35 / 6.93    51.63 / 54.62        met
typ     30         50.13 / 50.11  2.20 / 7.09    51.26 / 53.91        met
typ     50         50.12 / 50.11  1.97 / 7.32    50.83 / 53.00        met
typ     100        50.12 / 50.12  1.74 / 7.84    50.43 / 51.96        met
slow    1          50.19 / 50.27  4.12 / 14.28   52.94 / 59.78        missed
slow    2          50.20 / 50.27  4.28 / 14.37   52.92 / 59.60        missed
slow    5          50.21 / 50.28  4.40 / 14.88   52.81 / 59.03        missed
slow    10         50.22 / 50.29  4.86 / 15.47   52.64 / 58.21        missed
slow    20         50.25 / 50.31  5.54 / 16.66   52.35 / 56.94        missed
slow    30         50.27 / 50.33  6.22 / 17.57   52.18 / 56.08        missed
slow    50         50.31 / 50.38  7.74 / 19.54   51.99 / 55.00        missed
slow    100        50.41 / 50.49  11.92 / 24.34  51.85 / 53.77        missed
fast    1          50.05 / 50.08  3.46 / 1.73    55.51 / 52.90        met
fast    2          50.05 / 50.08  3.53 / 1.80    55.43 / 52.85        met
fast    5          50.06 / 50.09  4.15 / 2.12    55.62 / 52.70        met
fast    10         50.07 / 50.09  4.30 / 2.00    55.34 / 52.53        met
fast    20         50.08 / 50.09  4.41 / 2.52    54.48 / 52.62        met
fast    30         50.09 / 50.10  4.54 / 3.01    53.84 / 52.61        met
fast    50         50.10 / 50.12  4.66 / 4.00    52.94 / 52.50        met
fast    100        50.12 / 50.14  5.10 / 5.57    51.95 / 52.12        met
======  =========  =============  =============  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  =================  =================
Limit                                           Value              Basis
==============================================  =================  =================
Load on CKP and CKN with every phase limit met  none of the loads  all three corners
==============================================  =================  =================
