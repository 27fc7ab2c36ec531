.. Made by python3 -m jolatch.datasheet on 2026-12-19. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_4.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  1.20    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  1.80    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  1.20    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  1.80    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  2.40    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  3.60    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  2.40    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  3.60    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  0.60    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  0.90    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  0.60    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  0.90    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      34.47   34.47
Leakage, mean over states (nW)  0.590   3.090
CK capacitance (fF)             21.46   20.93
CKP max_capacitance (pF)        0.3000  0.3000
CK to CKP rising (ps)           98.3    134.9
CK to CKP falling (ps)          100.1   138.0
CKN max_capacitance (pF)        0.3000  0.3000
CK to CKN rising (ps)           95.7    127.7
CK to CKN falling (ps)          93.9    126.3
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-19 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load. Duty is given for CKP and CKN, skew for the rising and the falling edge of CKP, and crossing for the same two edges.

======  =========  =============  =============  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)      Crossing (% of VDD)  Limits
======  =========  =============  =============  ===================  ======
typ     1          50.09 / 49.99  3.94 / 6.98    43.81 / 60.93        missed
typ     23.4       50.04 / 49.94  5.99 / 5.23    45.29 / 54.06        met
typ     39         49.98 / 49.89  8.45 / 3.32    45.26 / 51.85        met
typ     64.8       49.88 / 49.79  12.84 / 0.53   45.12 / 49.80        missed
typ     108        49.70 / 49.61  20.13 / 7.34   45.07 / 48.21        missed
typ     180        49.40 / 49.32  32.07 / 19.05  45.07 / 47.08        missed
typ     300        48.91 / 48.83  51.87 / 38.71  45.08 / 46.34        missed
slow    1          50.11 / 50.02  8.68 / 14.09   40.18 / 65.93        missed
slow    23.4       50.08 / 49.96  11.60 / 13.28  44.18 / 56.48        missed
slow    39         50.02 / 49.90  14.28 / 10.88  44.95 / 53.78        missed
slow    64.8       49.90 / 49.78  18.95 / 6.38   45.52 / 51.49        missed
slow    108        49.70 / 49.59  26.80 / 1.44   45.93 / 49.78        missed
slow    180        49.38 / 49.26  39.82 / 14.60  46.21 / 48.61        missed
slow    300        48.83 / 48.71  61.78 / 36.66  46.37 / 47.85        missed
fast    1          50.02 / 50.00  1.95 / 2.57    46.42 / 54.66        met
fast    23.4       50.01 / 49.98  0.01 / 0.53    49.99 / 49.44        met
fast    39         49.98 / 49.96  0.77 / 1.55    49.36 / 48.70        met
fast    64.8       49.93 / 49.91  3.00 / 3.09    48.28 / 48.24        met
fast    108        49.84 / 49.83  6.99 / 6.11    47.40 / 47.73        met
fast    180        49.69 / 49.68  13.35 / 11.73  46.88 / 47.26        missed
fast    300        49.44 / 49.43  23.54 / 21.47  46.60 / 46.90        missed
======  =========  =============  =============  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  =================  =================
Limit                                           Value              Basis
==============================================  =================  =================
Load on CKP and CKN with every phase limit met  none of the loads  all three corners
==============================================  =================  =================
