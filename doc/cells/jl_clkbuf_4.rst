jl_clkbuf_4
============

jl_clkbuf_4 makes the complementary phases CKP and CKN from one clock CK. It is the buffer of the demultiplexer paper ("All-CMOS-logic 1:4 demultiplexer", section 2.3). CK reaches CKP through two inverters, and CKN through an always-on transmission gate, which stands in for the first inverter's delay, and one inverter. A cross-coupled pair of small inverters between CKP and CKN is meant to pull their edges together. Its output inverters are about four and a half times as wide as those of jl_clkbuf_1, and it is 34 sites wide. Its sizes were chosen on the extracted layout, as the page "Resize of jl_clkbuf_4 on its extracted layout" describes.

Ports
-----

=====  =========  ==============================================================
Port   Direction  Meaning
=====  =========  ==============================================================
CK     input      clock
CKP    output     CK, buffered
CKN    output     the complement of CK
VDD    inout      supply
VSS    inout      ground
=====  =========  ==============================================================

Function
--------

CKP = CK and CKN = !CK. Every CLK and CLKN pair of jl_tglatch_1 and jl_tglatchr_1, and every S and SN pair of jl_tgsel_1, is meant to come from one buffer of this kind.

.. include:: tables/jl_clkbuf_4.rst

Using the cell
--------------

The clkbuf_phase bench loads CKP and CKN with the same capacitance, at the loads 1, 2, 5, 10, 20, 30, 50 and 100 fF up to the cell's ``max_capacitance`` (20 fF for jl_clkbuf_1, 50 fF for jl_clkbuf_2, 100 fF for jl_clkbuf_4) and with CK slews of a tenth, half and all of that corner's CK ``max_transition``, and checks that the duty of each output is 48 to 52 %, that CKP and CKN cross their 50 % points within 10 ps of each other, and that they cross between 40 and 60 % of VDD. The usage table gives the largest load at which every one of these held at all three corners. The rows that are missed are listed in ``signoff/pending`` with their measured values, so check the table before you rely on the phases at a given load.

The phases also depend on the slew of CK, because a slow edge reaches CKP through the inverter path and CKN through the transmission gate at different times. Each corner's Liberty therefore gives CK its own ``max_transition`` (20 to 80 %), the largest slew at which every phase held at that corner and at every equal load up to ``max_capacitance``: 0.18, 0.28 and 0.17 ns at typ, slow and fast. Above the fast limit the first limit to be missed is the skew, at 10.25 ps for 0.174 ns (fast, 100 fF). The limits come from ``python3 -m jolatch.clkbuf_slew``, run on 20 December 2026 on the extracted cells, which runs every slew of the kit's grid and then 0.01 ns steps between the last grid slew that held and the first that failed at each corner, and rounds down. Drive CK from a cell whose output slew stays within the limit at its load.
