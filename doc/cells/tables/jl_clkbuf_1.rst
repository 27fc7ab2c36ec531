.. Made by python3 -m jolatch.datasheet on 2026-12-19. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_clkbuf_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XM1N    A      CK    VSS     sg13_lv_nmos  0.60    0.13
XM1P    A      CK    VDD     sg13_lv_pmos  0.90    0.13
XMTN    B      VDD   CK      sg13_lv_nmos  0.60    0.13
XMTP    B      VSS   CK      sg13_lv_pmos  0.90    0.13
XM2N    CKP    A     VSS     sg13_lv_nmos  0.60    0.13
XM2P    CKP    A     VDD     sg13_lv_pmos  0.90    0.13
XM3N    CKN    B     VSS     sg13_lv_nmos  0.60    0.13
XM3P    CKN    B     VDD     sg13_lv_pmos  0.90    0.13
XM4N    CKN    CKP   VSS     sg13_lv_nmos  0.30    0.13
XM4P    CKN    CKP   VDD     sg13_lv_pmos  0.45    0.13
XM5N    CKP    CKN   VSS     sg13_lv_nmos  0.30    0.13
XM5P    CKP    CKN   VDD     sg13_lv_pmos  0.45    0.13
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      18.14   18.14
Leakage, mean over states (nW)  0.200   1.044
CK capacitance (fF)             8.91    8.78
CKP max_capacitance (pF)        0.3000  0.3000
CK to CKP rising (ps)           139.1   200.5
CK to CKP falling (ps)          134.4   196.7
CKN max_capacitance (pF)        0.3000  0.3000
CK to CKN rising (ps)           137.9   196.0
CK to CKN falling (ps)          130.8   188.5
==============================  ======  ======


Bench results
-------------

From the clkbuf_phase runs of ``signoff run signoff/jolatch.toml`` of 2026-12-19 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. CK runs at 250 MHz, and CKP and CKN each carry the load. Duty is given for CKP and CKN, skew for the rising and the falling edge of CKP, and crossing for the same two edges.

======  =========  =============  ===============  ===================  ======
Corner  Load (fF)  Duty (%)       Skew (ps)        Crossing (% of VDD)  Limits
======  =========  =============  ===============  ===================  ======
typ     1          50.02 / 49.93  0.88 / 1.34      48.90 / 48.29        met
typ     23.4       49.65 / 49.58  16.87 / 13.76    45.50 / 46.33        missed
typ     39         49.40 / 49.33  27.17 / 23.46    45.35 / 45.99        missed
typ     64.8       48.98 / 48.92  43.98 / 39.95    45.27 / 45.71        missed
typ     108        48.28 / 48.22  71.94 / 67.79    45.24 / 45.51        missed
typ     180        47.04 / 46.95  122.61 / 117.77  45.05 / 45.25        missed
typ     300        43.46 / 43.20  274.98 / 257.36  43.26 / 43.69        missed
slow    1          50.05 / 49.93  5.25 / 4.62      45.62 / 53.68        met
slow    23.4       49.66 / 49.54  22.61 / 9.40     46.26 / 48.45        missed
slow    39         49.38 / 49.27  33.67 / 20.29    46.43 / 47.85        missed
slow    64.8       48.92 / 48.82  51.80 / 38.45    46.56 / 47.45        missed
slow    108        48.11 / 47.99  84.82 / 70.97    46.53 / 47.10        missed
slow    180        45.55 / 45.29  197.64 / 167.85  45.06 / 45.81        missed
slow    300        24.76 / 57.45  356.14 / 322.97  44.61 / 45.11        missed
fast    1          49.98 / 49.97  2.53 / 4.67      53.54 / 43.34        met
fast    23.4       49.79 / 49.82  4.24 / 11.28     48.29 / 45.42        missed
fast    39         49.66 / 49.70  9.94 / 15.68     47.42 / 45.92        missed
fast    64.8       49.45 / 49.48  18.75 / 23.65    46.94 / 46.14        missed
fast    108        49.10 / 49.13  33.12 / 37.53    46.67 / 46.22        missed
fast    180        48.51 / 48.54  56.90 / 61.05    46.51 / 46.25        missed
fast    300        47.38 / 47.40  102.81 / 105.91  46.17 / 46.06        missed
======  =========  =============  ===============  ===================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

==============================================  ==========  =================
Limit                                           Value       Basis
==============================================  ==========  =================
Load on CKP and CKN with every phase limit met  up to 1 fF  all three corners
==============================================  ==========  =================
