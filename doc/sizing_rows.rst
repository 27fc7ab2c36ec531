First sizing of jl_tglatchr_1 and the clock buffers
===================================================

jl_tglatchr_1 stores its bit on the node X between a transmission gate and an inverter, and a weak feedback inverter from QN back to X restores both levels while the gate is off. The feedback must be weak enough that the transmission gate, driven by a kit inverter, overwrites it at every corner, and strong enough that X stays at its rail against the leakage of the open-circuited gate with D at the opposite level. jl_clkbuf_1 and jl_clkbuf_4 make the complementary phases CKP and CKN for the latches and selectors. CKP comes from CK through two inverters (INV1 and the output inverter XM2), CKN through a transmission gate that is always on and one output inverter (XM3), and a cross-coupled pair (XM4, XM5) between CKP and CKN pulls their edges together (multiplexer paper, section 3 and figure 5, and demultiplexer paper, section 2.3). This page gives the sizes chosen on the schematics in ``cells/`` and the figures that decided them.

jl_tglatchr_1
-------------

Sizes
~~~~~

=======  ===================================  ============  ======  ======  ===========
Device   Role                                 Model         W (um)  L (um)  First cut
=======  ===================================  ============  ======  ======  ===========
XMTN     transmission gate, CLK, D to X       sg13_lv_nmos  0.60    0.13    0.60 / 0.13
XMTP     transmission gate, CLKN, D to X      sg13_lv_pmos  0.90    0.13    0.90 / 0.13
XMN      inverter pull-down, X to QN          sg13_lv_nmos  0.60    0.13    0.60 / 0.13
XMP      inverter pull-up, X to QN            sg13_lv_pmos  0.90    0.13    0.90 / 0.13
XMFN     feedback pull-down, QN to X          sg13_lv_nmos  0.30    1.00    0.30 / 0.50
XMFP     feedback pull-up, QN to X            sg13_lv_pmos  0.30    0.50    0.30 / 0.50
=======  ===================================  ============  ======  ======  ===========

Only XMFN changed. The hard write is a 1 into a stored 0 when cold. While a 0 is stored, QN is high and XMFN holds X low, and at -40 C the long XMFN is strong, because in the kit's models a longer sg13_lv channel has a lower threshold voltage. The transmission gate's NMOS, in turn, gives little current as X nears VDD. With the first-cut 0.30/0.50 um XMFN, X settles at 0.710 V against a switching threshold VM of 0.542 V at ss_cold with the gate fully on, and the shortest write pulse there is 442 ps. At 0.30/1.00 um, the narrowest and longest size the layout accepts, X settles at 0.898 V (0.356 V above VM) and the shortest pulse is 246 ps.

XMFP stays at 0.30/0.50 um. The write of a 0 keeps at least 0.50 V of margin against it at every corner, and a shorter XMFP (0.30/0.30 um) shortened the write of a 1 by at most 3 ps while it took 20 to 37 mV from the margin of the write of a 0. The transmission gate and the inverter keep their first-cut sizes, because no figure below needed a change. Note that the longer XMFN doubles its gate area on QN to 0.30 um\ :sup:`2`, which QN must charge on every write and which adds to the load of the read tree.

Benches
~~~~~~~

The three decks in ``benches/sizing/`` instantiate the schematic several times, one copy for each figure. D comes from a kit sg13g2_inv_1 whose input is held at a rail, CLK from an ideal source, and CLKN from a voltage-controlled source that makes it VDD - CLK exactly, so the two cross at 50 % of VDD at the same instant. QN carries 2 fF.

- ``tglatchr_write1.cir`` finds VM from a DC sweep with X forced (the X voltage where QN = X), and the level X settles at with the gate on, D high and QN tied to VDD, so that XMFN is fully on. The margin is that level minus VM. It then finds the shortest CLK pulse that writes a 1 into a stored 0.
- ``tglatchr_write0.cir`` does the same for a 0 into a stored 1, with D low and QN tied to VSS, so that XMFP is fully on. The margin is VM minus the level of X.
- ``tglatchr_hold.cir`` holds a 1 with D driven low and a 0 with D driven high, both with CLK low and CLKN high, and finds the operating point of the whole latch from a start at the stored levels. The margin is the distance of X from VM.

The shortest pulse is found by bisection inside one ngspice process for each corner. The first trial uses a 2 ns pulse, and if that does not write, the write fails and no further trial runs. Otherwise 11 more trials halve the interval, which gives a resolution of 1 ps. The pulse has 50 ps edges and is measured at 50 % of VDD, and a pulse shorter than 100 ps gets edges of half its width, so that it still reaches VDD. The runner checks the measured width of CLK high and of CLKN low in every trial against the width asked for. A trial counts as written when, 10 ns after the pulse, X is within 10 % of its new rail and QN within 10 % of the opposite one. A level is held when X and QN meet the same condition.

Results
~~~~~~~

Write of a 1 into a stored 0:

=======  =======  =======  ========  ======  ======================  ==========  ===================
Corner   Process  VDD (V)  Temp (C)  VM (V)  X against feedback (V)  Margin (V)  Shortest pulse (ps)
=======  =======  =======  ========  ======  ======================  ==========  ===================
typ      tt       1.20     25        0.606   1.029                   0.423       119.1
slow     ss       1.08     125       0.546   0.960                   0.414       160.2
fast     ff       1.32     -40       0.668   1.123                   0.455       79.1
ss_cold  ss       1.08     -40       0.542   0.898                   0.356       246.1
sf_cold  sf       1.08     -40       0.579   0.937                   0.358       151.4
sf_hot   sf       1.20     125       0.640   1.093                   0.453       90.8
fs_hot   fs       1.20     125       0.573   1.044                   0.472       110.4
ff_hot   ff       1.32     125       0.666   1.190                   0.524       63.5
=======  =======  =======  ========  ======  ======================  ==========  ===================

Write of a 0 into a stored 1:

=======  =======  =======  ========  ======  ======================  ==========  ===================
Corner   Process  VDD (V)  Temp (C)  VM (V)  X against feedback (V)  Margin (V)  Shortest pulse (ps)
=======  =======  =======  ========  ======  ======================  ==========  ===================
typ      tt       1.20     25        0.606   0.044                   0.562       48.8
slow     ss       1.08     125       0.546   0.038                   0.508       81.1
fast     ff       1.32     -40       0.668   0.057                   0.610       32.2
ss_cold  ss       1.08     -40       0.542   0.041                   0.501       96.7
sf_cold  sf       1.08     -40       0.579   0.050                   0.529       78.1
sf_hot   sf       1.20     125       0.640   0.051                   0.589       51.8
fs_hot   fs       1.20     125       0.573   0.042                   0.531       46.9
ff_hot   ff       1.32     125       0.666   0.057                   0.608       35.2
=======  =======  =======  ========  ======  ======================  ==========  ===================

Hold in DC with the gate off and D at the opposite level:

=======  =======  =======  ========  ======  ==========  ===========  ===============  ==========  ===========  ===============
Corner   Process  VDD (V)  Temp (C)  VM (V)  X of 1 (V)  QN of 1 (V)  Margin of 1 (V)  X of 0 (V)  QN of 0 (V)  Margin of 0 (V)
=======  =======  =======  ========  ======  ==========  ===========  ===============  ==========  ===========  ===============
typ      tt       1.20     25        0.606   1.200       0.000        0.594            0.000       1.200        0.606
slow     ss       1.08     125       0.546   1.080       0.000        0.534            0.000       1.080        0.546
fast     ff       1.32     -40       0.668   1.320       0.000        0.652            0.000       1.320        0.668
ss_cold  ss       1.08     -40       0.542   1.080       0.000        0.538            0.000       1.080        0.542
sf_cold  sf       1.08     -40       0.579   1.080       0.000        0.501            0.000       1.080        0.579
sf_hot   sf       1.20     125       0.640   1.200       0.000        0.560            0.000       1.200        0.640
fs_hot   fs       1.20     125       0.573   1.200       0.000        0.627            0.000       1.200        0.573
ff_hot   ff       1.32     125       0.666   1.319       0.000        0.654            0.000       1.320        0.665
=======  =======  =======  ========  ======  ==========  ===========  ===============  ==========  ===========  ===============

Both writes happen at every corner. The slowest is the write of a 1 at ss_cold, which needs a 246 ps pulse, and the least margin is 0.356 V there. The write of a 0 needs at most 97 ps. Both levels are held at every corner with X within 0.8 mV of its rail, and X stays at least 0.50 V from VM (at sf_cold for a 1).

Clock buffers
-------------

Bench
~~~~~

``clkbuf_1_phase.cir`` and ``clkbuf_4_phase.cir`` drive CK from a kit sg13g2_buf_2, which is fed by an ideal 1 GHz clock with 50 ps edges and a 50 % duty cycle, and load CKP and CKN with equal capacitors. One ngspice process runs every load of the list at one corner. The loads are 1, 2, 5, 10, 20, 30, 50 and 100 fF on each output, and the corners are typ, slow and fast. Each load is measured on the CK edges that follow the first 3 ns, with every output edge taken after the CK edge that causes it.

======================  ===================================================================================
Figure                  Definition
======================  ===================================================================================
Duty                    time above 50 % of VDD over the output's own period, for CKP and for CKN
Skew                    time of the CKP crossing of 50 % minus that of CKN, on the rising and the falling CK edge
Crossing                voltage at which CKP and CKN cross, as a share of VDD, on both edges
INV1-TG                 delay from CK to A (INV1's output) minus that from CK to B (the gate's output), at 50 %
======================  ===================================================================================

A load passes when both duty cycles are within 48 to 52 %, both skews at most 10 ps in size and both crossings within 40 to 60 % of VDD. It fails as well when an output does not reach 10 % and 90 % of VDD within one period, when an output's period is not the clock's within 1 ps, or when an output edge follows its CK edge by a full period or more. The edges of an output that stays short of a rail are not measured, which the tables show as a dash. The CK duty column is the duty cycle of CK itself, as the kit buffer delivers it.

The max_capacitance of a drive is the largest load of the list for which that load and every smaller one pass at all three corners.

Recommended sizes
~~~~~~~~~~~~~~~~~

The first-cut schematics missed the limits, so the sizes below were recommended, and the schematics in ``cells/`` and the clock-buffer PCell drew them (``RECOMMENDED`` in ``jolatch/sizing_rows.py`` holds the same values). jl_clkbuf_4 was later resized on its extracted layout, and the page "Resize of jl_clkbuf_4 on its extracted layout" gives its present sizes. The columns headed "now" are the first cut. Every channel is 0.13 um long.

===========  ==========================  ===============  =======================  ===============  =======================
Device       Role                        jl_clkbuf_1 now  jl_clkbuf_1 recommended  jl_clkbuf_4 now  jl_clkbuf_4 recommended
===========  ==========================  ===============  =======================  ===============  =======================
XM1N / XM1P  INV1, CK to A               0.60 / 0.90      0.60 / 0.90              1.20 / 1.80      1.20 / 1.80
XMTN / XMTP  transmission gate, CK to B  0.60 / 0.90      0.80 / 0.70              1.20 / 1.80      1.60 / 1.80
XM2N / XM2P  output inverter, A to CKP   0.60 / 0.90      0.60 / 0.95              2.40 / 3.60      2.40 / 4.20
XM3N / XM3P  output inverter, B to CKN   0.60 / 0.90      0.60 / 0.95              2.40 / 3.60      2.40 / 4.20
XM4N / XM4P  cross-coupled, CKP to CKN   0.30 / 0.45      0.40 / 0.95              0.60 / 0.90      1.80 / 4.20
XM5N / XM5P  cross-coupled, CKN to CKP   0.30 / 0.45      0.40 / 0.95              0.60 / 0.90      1.80 / 4.20
===========  ==========================  ===============  =======================  ===============  =======================

The widths are given as NMOS / PMOS in um. The output inverters keep their NMOS widths, which set the drive. With the first-cut sizes, CKP rises later than CKN falls and falls earlier than CKN rises as the load grows, because the output PMOS is weaker than the NMOS, and the skew grows by about 0.7 ps/fF on jl_clkbuf_1. A wider output PMOS and a cross-coupled PMOS as wide as it make the rising edges follow the falling ones, and a wider cross-coupled NMOS and transmission gate trim the skew at light loads. The cross-coupled pair was kept no wider than the output inverter, because an output that falls must pull down against the pair's PMOS until the other output has risen. Sizes found with a wider pair (a 6.76 um PMOS in jl_clkbuf_4) gave more margin at 100 fF, but they make each output fight the pair for part of every edge.

The demultiplexer paper sizes the transmission gate for the same delay as INV1. In the recommended sizes it is 7 to 42 ps faster at the 50 % points (the INV1-TG columns), and on purpose. B is driven through the gate and has a slower edge than A, so XM3 switches later after B's 50 % point than XM2 does after A's. In jl_clkbuf_1, sizes that brought the two delays within 5 ps of each other (INV1 0.90/1.35 um, gate 0.30/0.45 um, output inverters 0.60/0.90 um, pair 0.30/1.00 um) left CKP 16.7 ps ahead of CKN on the rising edge at 1 fF and slow, and sizes within 4 to 12 ps (INV1 1.20/1.80 um, gate 0.60/0.90 um) still left it 10.4 ps ahead.

The recommended sizes lengthen the delay from CK to CKP at 1 fF and typ from 61.5 to 71.2 ps (jl_clkbuf_1) and from 75.2 to 98.9 ps (jl_clkbuf_4), and they load CK with more gate and diffusion.

Maximum load
~~~~~~~~~~~~

===========  ===============  ===============  ==============================================================
Cell         Sizes            max_capacitance  First miss above it
===========  ===============  ===============  ==============================================================
jl_clkbuf_1  schematic (now)  10 fF            skew 14.2 ps at 20 fF and typ
jl_clkbuf_1  recommended      30 fF            skew 13.2 ps at 50 fF and typ, no full swing at 50 fF and slow
jl_clkbuf_4  schematic (now)  none             crossing 61.8 % at 1 fF and typ, although 20 and 30 fF pass
jl_clkbuf_4  recommended      100 fF           none, 100 fF is the largest load of the list
===========  ===============  ===============  ==============================================================

RS[0] of the 4x8 array carries about 30 fF (design review, finding 7), so it needs jl_clkbuf_4. jl_clkbuf_1 with the recommended sizes reaches exactly that load, which leaves nothing for the estimate to grow. With the recommended sizes, jl_clkbuf_1 keeps every skew within 6.6 ps, every duty cycle within 49.40 to 50.70 % and every crossing within 48.6 to 53.6 % up to 30 fF. jl_clkbuf_4 keeps every skew within 5.7 ps, every duty cycle within 49.31 to 50.65 % and every crossing within 49.0 to 53.7 % up to 50 fF. At 100 fF and slow its falling-edge skew is -9.2 ps and its CKP duty cycle 48.42 %, less than 1 ps and 0.5 % inside the limits, so you should run the extracted cell again before you rely on it above 50 fF.

Results with the current schematics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

jl_clkbuf_1:

=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ================
Load (fF)  Corner  CK duty (%)  CKP duty (%)  CKN duty (%)  Skew rise (ps)  Skew fall (ps)  Cross rise (%)  Cross fall (%)  INV1-TG rise (ps)  INV1-TG fall (ps)  CK to CKP (ps)  Result
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ================
1          typ     50.53        50.50         49.48         1.7             1.5             47.8            51.9            10.5               12.7               61.5            pass
1          slow    50.65        50.65         49.58         2.0             4.2             48.4            53.4            16.9               19.3               97.3            pass
1          fast    50.23        50.20         49.77         1.2             0.8             47.8            51.5            7.5                8.2                40.7            pass
2          typ     50.53        50.44         49.44         2.3             1.1             47.5            51.2            10.6               12.7               65.6            pass
2          slow    50.65        50.58         49.54         2.6             3.8             48.2            52.6            16.9               19.4               103.7           pass
2          fast    50.23        50.17         49.75         1.5             0.6             47.7            51.0            7.5                8.2                43.3            pass
5          typ     50.53        50.23         49.31         4.2             -0.4            46.8            49.7            10.6               12.9               77.7            pass
5          slow    50.65        50.35         49.41         4.7             2.2             47.8            51.1            17.0               19.5               122.3           pass
5          fast    50.23        50.06         49.69         2.4             -0.1            47.3            49.9            7.5                8.3                51.1            pass
10         typ     50.52        49.87         49.04         7.5             -3.4            46.2            48.3            10.7               13.0               97.1            pass
10         slow    50.64        49.95         49.12         8.4             -0.9            47.4            49.7            17.1               19.7               152.6           pass
10         fast    50.23        49.88         49.55         4.1             -1.6            46.9            48.8            7.6                8.3                63.5            pass
20         typ     50.52        49.18         48.43         14.2            -9.6            45.7            47.1            10.7               13.1               135.2           miss: skew
20         slow    50.65        49.20         48.42         16.1            -7.8            47.0            48.5            17.2               19.8               211.7           miss: skew
20         fast    50.23        49.54         49.24         7.5             -4.7            46.6            47.9            7.6                8.4                87.9            pass
30         typ     50.52        48.52         47.78         20.9            -16.1           45.5            46.5            10.8               13.1               172.7           miss: duty, skew
30         slow    50.65        48.29         47.21         27.9            -17.1           46.3            47.7            17.3               19.6               265.8           miss: duty, skew
30         fast    50.23        49.20         48.92         10.9            -7.9            46.4            47.4            7.7                8.4                112.1           miss: skew
50         typ     50.53        46.98         46.02         38.2            -31.8           44.8            45.7            10.8               13.0               243.6           miss: duty, skew
50         slow    -            -             -             -               -               -               -               -                  -                  -               miss: swing
50         fast    50.23        48.53         48.25         17.6            -14.5           46.4            47.0            7.7                8.5                160.1           miss: skew
100        typ     -            -             -             -               -               -               -               -                  -                  -               miss: swing
100        slow    -            -             -             -               -               -               -               -                  -                  -               miss: swing
100        fast    50.23        46.18         45.55         44.1            -38.5           45.2            45.8            7.7                8.4                261.9           miss: duty, skew
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ================

jl_clkbuf_4:

=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ====================
Load (fF)  Corner  CK duty (%)  CKP duty (%)  CKN duty (%)  Skew rise (ps)  Skew fall (ps)  Cross rise (%)  Cross fall (%)  INV1-TG rise (ps)  INV1-TG fall (ps)  CK to CKP (ps)  Result
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ====================
1          typ     50.29        50.45         50.20         1.9             8.4             47.4            61.8            14.6               20.8               75.2            miss: crossing
1          slow    50.38        50.58         50.28         4.1             12.8            46.4            61.6            22.5               32.2               119.4           miss: skew, crossing
1          fast    50.09        50.18         50.13         2.0             5.1             46.1            60.3            10.6               13.3               49.7            miss: crossing
2          typ     50.29        50.44         50.20         1.9             8.3             47.5            61.2            14.7               20.8               76.5            miss: crossing
2          slow    50.38        50.57         50.28         4.1             12.6            46.6            60.9            22.6               32.2               121.3           miss: skew, crossing
2          fast    50.09        50.17         50.13         1.9             5.0             46.2            59.7            10.7               13.3               50.5            pass
5          typ     50.29        50.40         50.19         1.9             7.8             47.8            59.3            14.7               20.9               79.9            pass
5          slow    50.38        50.51         50.26         4.0             11.7            47.0            59.0            22.7               32.3               126.7           miss: skew
5          fast    50.09        50.16         50.12         1.9             4.7             46.7            58.2            10.7               13.4               52.8            pass
10         typ     50.29        50.33         50.16         1.9             6.8             48.1            56.8            14.9               21.0               85.3            pass
10         slow    50.37        50.40         50.21         3.9             10.0            47.5            56.5            22.9               32.5               135.1           miss: skew
10         fast    50.09        50.12         50.10         1.9             4.1             47.3            56.0            10.8               13.4               56.4            pass
20         typ     50.29        50.13         50.06         2.5             4.4             48.2            53.4            15.0               21.1               95.3            pass
20         slow    50.37        50.10         50.06         4.8             6.3             47.7            53.1            23.1               32.7               150.9           pass
20         fast    50.09        50.02         50.05         2.0             2.6             47.7            53.1            11.0               13.6               62.9            pass
30         typ     50.29        49.90         49.93         3.6             1.8             47.8            51.2            15.2               21.2               105.1           pass
30         slow    50.37        49.75         49.85         6.5             2.5             47.5            51.0            23.3               32.8               166.2           pass
30         fast    50.09        49.90         49.98         2.5             1.2             47.7            51.1            11.0               13.6               69.2            pass
50         typ     50.28        49.38         49.59         7.0             -3.3            46.9            48.5            15.3               21.3               124.0           pass
50         slow    50.37        49.00         49.32         11.7            -5.1            46.7            48.5            23.5               33.0               196.3           miss: skew
50         fast    50.09        49.63         49.80         4.1             -1.6            47.3            48.9            11.1               13.7               81.3            pass
100        typ     50.28        48.05         48.50         18.3            -16.2           45.2            45.7            15.4               21.5               170.3           miss: skew
100        slow    50.42        46.85         47.09         33.7            -26.9           44.5            45.5            24.1               32.2               267.8           miss: duty, skew
100        fast    50.08        48.92         49.24         9.8             -8.6            46.1            46.5            11.2               13.8               110.8           pass
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ====================

Results with the recommended sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

jl_clkbuf_1:

=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ===========
Load (fF)  Corner  CK duty (%)  CKP duty (%)  CKN duty (%)  Skew rise (ps)  Skew fall (ps)  Cross rise (%)  Cross fall (%)  INV1-TG rise (ps)  INV1-TG fall (ps)  CK to CKP (ps)  Result
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ===========
1          typ     50.41        50.35         50.09         -2.5            1.9             52.3            51.9            10.1               14.4               71.2            pass
1          slow    50.47        50.51         50.65         -5.8            5.8             53.5            53.6            16.1               22.3               111.3           pass
1          fast    50.15        50.14         50.23         -2.0            1.7             52.8            52.4            7.4                9.2                47.2            pass
2          typ     50.41        50.31         50.09         -2.2            1.8             51.8            51.6            10.2               14.5               75.3            pass
2          slow    50.47        50.48         50.67         -5.6            5.9             53.0            53.2            16.1               22.3               117.6           pass
2          fast    50.15        50.12         50.23         -1.9            1.7             52.4            52.2            7.4                9.2                49.7            pass
5          typ     50.41        50.19         50.06         -1.2            1.4             50.8            50.9            10.2               14.5               87.1            pass
5          slow    50.47        50.39         50.70         -4.9            6.0             52.0            52.4            16.2               22.4               136.0           pass
5          fast    50.15        50.08         50.24         -1.6            1.7             51.5            51.6            7.5                9.3                57.4            pass
10         typ     50.41        50.01         49.97         0.5             0.3             49.8            50.1            10.3               14.6               106.5           pass
10         slow    50.47        50.25         50.69         -3.6            5.7             51.0            51.6            16.3               22.6               166.2           pass
10         fast    50.15        50.02         50.23         -1.0            1.5             50.7            51.0            7.5                9.3                69.8            pass
20         typ     50.41        49.69         49.73         3.7             -2.1            49.0            49.4            10.4               14.7               144.4           pass
20         slow    50.47        50.05         50.58         -1.5            4.7             50.3            50.8            16.4               22.6               225.3           pass
20         fast    50.15        49.92         50.16         0.1             0.9             50.0            50.4            7.6                9.4                94.2            pass
30         typ     50.41        49.40         49.47         6.6             -4.7            48.6            49.0            10.4               14.7               182.0           pass
30         slow    50.46        49.85         50.42         1.1             3.8             49.9            50.5            16.4               22.5               279.8           pass
30         fast    50.15        49.84         50.09         1.0             0.2             49.7            50.1            7.6                9.4                118.4           pass
50         typ     50.41        48.80         48.83         13.2            -10.5           48.2            48.6            10.5               14.7               254.0           miss: skew
50         slow    -            -             -             -               -               -               -               -                  -                  -               miss: swing
50         fast    50.15        49.68         49.93         2.7             -1.2            49.5            49.8            7.6                9.4                166.6           pass
100        typ     -            -             -             -               -               -               -               -                  -                  -               miss: swing
100        slow    -            -             -             -               -               -               -               -                  -                  -               miss: swing
100        fast    50.15        49.19         49.48         8.1             -5.1            49.1            49.4            7.6                9.4                270.1           pass
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ===========

jl_clkbuf_4:

=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ======
Load (fF)  Corner  CK duty (%)  CKP duty (%)  CKN duty (%)  Skew rise (ps)  Skew fall (ps)  Cross rise (%)  Cross fall (%)  INV1-TG rise (ps)  INV1-TG fall (ps)  CK to CKP (ps)  Result
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ======
1          typ     50.06        50.19         50.36         -3.6            1.9             53.3            51.8            17.7               26.6               98.9            pass
1          slow    50.04        50.29         50.62         -5.7            3.5             53.4            52.1            27.0               41.5               154.7           pass
1          fast    49.94        50.08         50.35         -2.7            1.7             53.7            52.3            12.9               17.1               65.8            pass
2          typ     50.06        50.18         50.36         -3.6            1.8             53.2            51.7            17.7               26.6               99.9            pass
2          slow    50.04        50.28         50.63         -5.7            3.4             53.3            52.0            27.0               41.6               156.3           pass
2          fast    49.94        50.08         50.36         -2.7            1.7             53.6            52.3            12.9               17.1               66.4            pass
5          typ     50.06        50.14         50.37         -3.6            1.6             52.9            51.3            17.7               26.6               102.9           pass
5          slow    50.04        50.23         50.64         -5.6            3.0             53.0            51.7            27.1               41.6               160.9           pass
5          fast    49.94        50.06         50.37         -2.8            1.6             53.4            52.0            12.9               17.2               68.4            pass
10         typ     50.06        50.08         50.37         -3.4            1.1             52.5            50.9            17.7               26.7               107.8           pass
10         slow    50.04        50.13         50.65         -5.4            2.4             52.5            51.2            27.1               41.6               168.6           pass
10         fast    49.94        50.04         50.39         -2.8            1.5             53.1            51.7            13.0               17.2               71.5            pass
20         typ     50.06        49.93         50.37         -2.7            0.3             51.6            50.2            17.8               26.7               117.4           pass
20         slow    50.03        49.94         50.64         -4.5            1.2             51.7            50.5            27.2               41.7               183.8           pass
20         fast    49.94        49.99         50.41         -2.7            1.2             52.4            51.1            13.0               17.2               77.6            pass
30         typ     50.06        49.79         50.34         -1.9            -0.6            51.0            49.7            17.9               26.7               126.8           pass
30         slow    50.02        49.73         50.61         -3.4            0.0             51.1            50.0            27.3               41.7               198.7           pass
30         fast    49.94        49.93         50.41         -2.5            0.9             51.9            50.7            13.1               17.2               83.7            pass
50         typ     50.06        49.50         50.24         0.1             -2.5            50.0            49.0            17.9               26.8               145.4           pass
50         slow    50.01        49.31         50.50         -0.6            -2.5            50.1            49.4            27.4               41.8               228.1           pass
50         fast    49.94        49.81         50.40         -1.8            0.3             51.1            50.2            13.1               17.3               95.6            pass
100        typ     50.05        48.83         49.86         5.7             -7.4            48.6            48.1            18.1               26.9               190.8           pass
100        slow    50.04        48.42         49.90         7.6             -9.2            48.8            48.5            27.6               41.1               298.7           pass
100        fast    49.94        49.55         50.30         0.2             -1.3            49.9            49.5            13.2               17.4               124.8           pass
=========  ======  ===========  ============  ============  ==============  ==============  ==============  ==============  =================  =================  ==============  ======

Running it
----------

The tables above were made on 2026-12-19 with the command below, run from the top of the repository. It took 36 ngspice runs (192 write trials and 96 clock buffer loads) and 88 s of wall time on 8 cores that other jobs were sharing.

.. code-block:: sh

   python3 -m jolatch.sizing_rows

You need ngspice on PATH and ``PDK_ROOT`` pointing at a folder that holds ``ihp-sg13g2``. Each job runs in its own folder under ``build/sizing/`` (for example ``build/sizing/clkbuf_4_phase_recommended_slow/``) with a copy of the kit's ``.spiceinit``, the deck, the cell and a ``corner.inc`` that selects the models, supply and temperature. ngspice runs with one thread, and its output stays there as ``ngspice.out`` and ``ngspice.err``. ``build/sizing/summary_rows.rst`` holds the tables with the date they were made. The command prints its progress, the run count and the wall time, and exits with 1 when jl_tglatchr_1 misses a write or a hold, when a recommended clock buffer fails at 1 fF, or when the recommended jl_clkbuf_4 cannot drive 30 fF. An ngspice error, a measurement that did not trigger or a line the runner cannot read stops it with an error.

To try other sizes without editing a schematic, give them in micrometres with the cell's name, for example ``--size jl_tglatchr_1:XMFN=0.30/0.80`` or ``--size jl_clkbuf_4:XM4P=3.60/0.13``. Sizes for a clock buffer go into its recommended set. ``--only tglatchr``, ``--only clkbuf_schematic`` and ``--only clkbuf_recommended`` run one group. The runner refuses a jl_tglatchr_1 size outside what its layout accepts (NMOS W 0.30 to 0.64 um, PMOS W 0.30 to 0.99 um, feedback L 0.13 to 1.00 um, every other L 0.13 um, all on the 0.005 um grid), and a clock buffer device narrower than 0.30 um, shorter than 0.13 um or off the grid.

The tests are in ``tests/test_sizing_rows.py``, and ``python3 -m pytest tests/test_sizing_rows.py`` runs them in about 30 s. Five of them run ngspice, and three of those check a figure by a second method: the shortest write pulse against single pulses 20 % either side of it, the held levels against a 200 ns transient at ff_hot, and the duty, skew and crossing of one load against the same figures found again from the written waveform.

What was not run or not met
---------------------------

Every figure on this page comes from the schematics with nominal devices. Nothing was run on a layout or an extracted netlist, so wiring and diffusion parasitics are missing.

- The transmission gate of the clock buffers does not match INV1's delay, as the demultiplexer paper sizes it, because matching sizes failed the skew limit (see Recommended sizes).
- jl_clkbuf_1 cannot drive more than 30 fF at 1 GHz even with the recommended sizes, because its outputs no longer reach both rails within a period at 50 fF and slow.
- The figures headed "current schematics" are those of the first cut, before the recommended sizes went into the schematics and the layout. The extracted cells are judged again by the clkbuf_phase bench of the sign-off, up to each drive's ``max_capacitance`` (30 fF for jl_clkbuf_1, 100 fF for jl_clkbuf_4).
- The clock buffers were run only at typ, slow and fast, only at 1 GHz, only with equal loads on CKP and CKN, and only from a sg13g2_buf_2. The skew corners were not run, and fs (fast PMOS, slow NMOS) is the hardest case for an output NMOS that pulls down against the cross-coupled PMOS.
- Retention was run only in DC. The 1 ms hold and the 30 mismatch samples of the retention row, read disturb, and the write at mismatch were not run.
- The delay from CLK or D to QN, the CLK and CK loads, energy and leakage were not characterised.
