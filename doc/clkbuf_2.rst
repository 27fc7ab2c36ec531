jl_clkbuf_2 on its extracted layout
===================================

jl_clkbuf_2 is the clock buffer of jl_clkbuf_1 at twice its output drive, drawn by the same generator (``draw_clkbuf`` in ``jolatch/clkbuf.py``) with the split plan of jl_clkbuf_4. Its sizes were chosen with the extracted cell in the loop, at 250 MHz with CK edges of 0.0966 ns (20 to 80 %), at typ, slow and fast, with equal loads of 1 to 50 fF and with the unequal pairs that the register-file array's lines present.

Sizes
-----

==================  ==========================  ===============  =======
Device              Role                        NMOS / PMOS      Fingers
==================  ==========================  ===============  =======
XM1N / XM1P         INV1, CK to A               1.00 / 1.60      2
XMTN / XMTP         transmission gate, CK to B  0.80 / 1.20      2
XM2N / XM2P         output inverter, A to CKP   1.20 / 1.90      2
XM3N / XM3P         output inverter, B to CKN   1.20 / 1.90      2
XM4N / XM4P         cross-coupled, CKP to CKN   1.20 / 2.85      3
XM5N / XM5P         cross-coupled, CKN to CKP   1.20 / 2.85      3
==================  ==========================  ===============  =======

Widths are in um, and every channel is 0.13 um long. ``CLKBUF_DEFAULTS`` and ``FINGERS`` in ``jolatch/clkbuf.py`` and ``cells/jl_clkbuf_2.spice`` hold them. The output PMOS and the cross-coupled PMOS are at the widest that their fingers allow. The cross-coupled NMOS was narrowed from 1.50 to 1.20 um to line up the CKP and CKN edges at typ and slow together, because the slow corner moves much further than typ when the NMOS width changes.

Width
-----

The cell is 19 sites (9.12 um) wide, three more than the 16 sites that four buffers and four kit NAND2 cells need in one row of the array. The generator's split plan needs an odd number of output and cross-coupled fingers in each strip, so the narrowest plan with doubled outputs has two output fingers and one cross-coupled finger and is 15 sites wide. That plan cannot meet the unequal pairs. With every output device at its widest, a 5 fF difference between CKP and CKN near 40 fF moves the skew by about 10 ps at slow, so the 45 and 40 fF pair reached 22.2 ps at slow, against 13.8 ps with 50 fF on both outputs. The next plan that fits the generator adds two cross-coupled fingers to each strip, and that makes the 19 sites.

Results
-------

These figures were measured with ``python3 -m jolatch.clkbuf_phases jl_clkbuf_2`` on the netlist of ``signoff extract signoff/jolatch.toml jl_clkbuf_2`` on 20 December 2026. The script runs one deck per corner with a copy of the cell at every load pair, and measures the third cycle as the clkbuf_phase bench does. Skew is the gap between the 50 % points of CKP and CKN on the rising and the falling CK edge.

======  ===============  ==================  ==============  ==============
Corner  Worst skew (ps)  Where (CKP/CKN fF)  Duty (%)        Crossing (%)
======  ===============  ==================  ==============  ==============
typ     8.74             40/45               49.86 to 50.01  47.59 to 50.68
slow    9.71             45/40               49.99 to 50.10  48.97 to 51.89
fast    4.47             40/45               49.97 to 50.05  47.41 to 54.33
======  ===============  ==================  ==============  ==============

The ranges cover the equal loads of 1, 2, 5, 10, 20, 30 and 50 fF and the unequal pairs 17.5/20.7, 20.7/17.5, 25.0/26.9, 26.9/25.0, 40/45 and 45/40 fF. With equal loads alone the worst skew is 5.10 ps (50 fF, typ), 2.31 ps (50 fF, slow) and 3.53 ps (1 fF, fast). The slow margin at 45/40 fF is 0.3 ps, so a change to the layout of the output stage must be judged again with the script.

Views and limits
----------------

The cell has every view of the row cells: the layout from the PCell, the schematic ``cells/jl_clkbuf_2.spice``, the Verilog model, LEF and Liberty at typ, slow and fast. Its ``max_capacitance`` is 50 fF, and its CK ``max_transition`` is 0.20, 0.24 and 0.17 ns at typ, slow and fast (its datasheet gives the run). The clkbuf_phase rows judge it at every load up to 50 fF, with CK slews of a tenth, half and all of that limit. The skew corners were not run on it.
