Resize of jl_clkbuf_4 on its extracted layout
=============================================

jl_clkbuf_4 draws each of its devices as fingers, and the wiring between the fingers adds capacitance that the schematic sizing of the page "First sizing of jl_tglatchr_1 and the clock buffers" did not see. With those sizes the extracted cell missed the 10 ps skew limit at slow, from 14.3 ps at 1 fF up to 24.3 ps at 100 fF on the falling edge, while the schematic itself already missed at 50 and 100 fF. The sizes below were chosen with the extracted cell in the loop, so that the inverter path, the transmission-gate path and the cross-coupled pair stay balanced finger by finger. The cell keeps its 34 sites and the row template, and no output device is narrower than before.

Sizes
-----

==================  ==========================  ==================  ==================
Device              Role                        Before (NMOS/PMOS)  Now (NMOS/PMOS)
==================  ==========================  ==================  ==================
XM1N / XM1P         INV1, CK to A               1.20 / 1.80         1.20 / 1.90
XMTN / XMTP         transmission gate, CK to B  1.60 / 1.80         1.20 / 1.80
XM2N / XM2P         output inverter, A to CKP   2.40 / 4.20         2.70 / 4.20
XM3N / XM3P         output inverter, B to CKN   2.40 / 4.20         2.70 / 4.20
XM4N / XM4P         cross-coupled, CKP to CKN   1.80 / 4.20         2.10 / 4.20
XM5N / XM5P         cross-coupled, CKN to CKP   1.80 / 4.20         2.10 / 4.20
==================  ==========================  ==================  ==================

Widths are in um, and every channel is 0.13 um long. ``CLKBUF_DEFAULTS`` in ``jolatch/clkbuf.py`` and ``cells/jl_clkbuf_4.spice`` hold them. The output NMOS is wider, so that CKP and CKN fall as fast as the PMOS lifts them, and the cross-coupled NMOS grows with it. A narrower transmission gate delays B a little more, which lines the CKN edge up with CKP at light loads. The gate now sits at the least width that its fingers allow.

Results
-------

The clkbuf_phase rows of ``signoff run signoff/jolatch.toml`` (20 December 2026) gave these figures for the extracted cell, with CK at 250 MHz and equal loads on CKP and CKN. Skew is the gap between the 50 % points of CKP and CKN on the rising and the falling CK edge.

=========  ======  ============  ============  ==============  ==============  ==============  ==============
Load (fF)  Corner  CKP duty (%)  CKN duty (%)  Skew rise (ps)  Skew fall (ps)  Cross rise (%)  Cross fall (%)
=========  ======  ============  ============  ==============  ==============  ==============  ==============
1          typ     50.05         49.98         0.39            1.74            49.54           51.93
1          slow    50.10         50.03         0.30            5.84            49.79           54.12
1          fast    50.00         50.02         1.67            0.65            52.70           48.93
10         typ     50.04         49.97         1.00            1.27            49.09           51.12
10         slow    50.10         50.02         0.83            5.66            49.55           53.11
10         fast    50.00         50.02         1.84            1.07            52.37           48.61
30         typ     50.01         49.93         2.69            0.04            48.41           50.02
30         slow    50.07         50.00         2.21            5.07            49.21           51.81
30         fast    49.99         50.01         1.11            1.18            50.99           48.93
50         typ     49.96         49.89         4.55            1.31            48.03           49.44
50         slow    50.05         49.97         3.47            4.28            49.06           51.14
50         fast    49.98         49.99         0.24            1.45            50.16           49.04
100        typ     49.87         49.80         8.78            4.73            47.68           48.74
100        slow    49.98         49.91         6.27            2.21            48.98           50.36
100        fast    49.94         49.95         1.78            2.46            49.28           49.01
=========  ======  ============  ============  ==============  ==============  ==============  ==============

The rows also ran 2, 5 and 20 fF, which lie between their neighbours. With the old sizes the worst skew was 24.3 ps (100 fF, slow), and now it is 8.78 ps (100 fF, typ), so the row clkbuf_skew passes at every load and corner. In the typical Liberty, at the sharpest slew and the lightest load, CK to CKP takes 63.9 ps rising and 67.1 ps falling (61.8 and 66.9 ps before), and CK to CKN 64.2 ps rising and 62.8 ps falling (59.1 and 63.1 ps before).

At the array's lines, where CKP and CKN carry unequal loads, the resized cell on RS[0] and RSN[0] (57.1 and 61.3 fF) keeps its skew within 3.8 ps at every corner, against 16.9 ps at slow before (rows clkbuf_lines_skew, same run).

Maximum load
------------

The ``max_capacitance`` of CKP and CKN stays 0.1 pF: every phase row holds at typ, slow and fast at each load of the clkbuf_phase rows up to 100 fF. You can sweep the extracted cell beyond the rows' loads with ``python3 -m jolatch.clkbuf_slew --cells jl_clkbuf_4 --loads 100 110 120 130 140 150 --slews 0.0966 limit --workers 1``, which prints the worst duty, skew and crossing at each load, corner and CK slew. Its run of 20 December 2026 (113 s on one core) gave these skews, of which 130 and 140 fF lie between their neighbours:

=========  ===================  ===================  ===================  ================================
Load (fF)  typ (ps)             slow (ps)            fast (ps)            Held at every corner
=========  ===================  ===================  ===================  ================================
100        8.77 / 9.57          6.25 / 5.97          2.62 / 9.78          both slews
110        9.59 / 10.20         6.78 / 6.26          2.92 / 9.83          0.0966 ns only
120        10.39 / 10.83        7.27 / 6.58          3.07 / 9.92          neither
150        12.73 / 12.81        8.77 / 7.60          3.79 / 10.24         neither
=========  ===================  ===================  ===================  ================================

The first figure of each pair is at a CK slew of 0.0966 ns, as in the rows when the cell was resized, and the second at the corner's CK ``max_transition`` (0.18, 0.28 and 0.17 ns). Skew is the only figure that fails: duty stays within 49.7 to 49.9 % and crossing within 46.1 to 49.1 %. With the rows' earlier CK slew, an uncommitted sweep of the same day gave 12.7, 8.8 and 3.6 ps at 150 fF, and this run agrees except at fast, where it gives 3.79 ps. At the CK limit, typ holds up to 100 fF and misses at 110 fF, so 0.1 pF is the largest of these loads that holds at every corner, with 0.43 ps of skew margin at typ and 0.22 ps at fast.

What was not run
----------------

The resize was judged at typ, slow and fast only, with equal loads on CKP and CKN. The skew corners were not run on the clock buffers. The array's lines load CKP and CKN unequally, which the rows clkbuf_lines_duty, clkbuf_lines_skew and clkbuf_lines_crossing judge, and the page "Bit slices and register-file arrays" gives their results.
