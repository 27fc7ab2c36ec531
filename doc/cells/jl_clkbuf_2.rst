jl_clkbuf_2
===========

jl_clkbuf_2 makes the complementary phases CKP and CKN from one clock CK, with the circuit of jl_clkbuf_1 at twice its output drive. CK reaches CKP through two inverters, and CKN through an always-on transmission gate, which stands in for the first inverter's delay, and one inverter. A cross-coupled pair of inverters between CKP and CKN pulls their edges together. Its output inverters are twice as wide as those of jl_clkbuf_1, and it is 19 sites wide. Its sizes were chosen on the extracted layout, as the page "jl_clkbuf_2 on its extracted layout" describes.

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

.. include:: tables/jl_clkbuf_2.rst

Using the cell
--------------

The ``max_capacitance`` of CKP and CKN is 50 fF. Up to that load the duty of each output stays within 48 to 52 %, CKP and CKN cross their 50 % points within 10 ps of each other, and they cross between 40 and 60 % of VDD, at typ, slow and fast. The same holds with unequal loads on CKP and CKN of 17.5 and 20.7 fF, 25.0 and 26.9 fF, and 40 and 45 fF, each either way round, at a CK slew of 0.0966 ns. At CK slews up to max_transition these pairs miss the 10 ps skew. These figures come from ``python3 -m jolatch.clkbuf_phases jl_clkbuf_2`` on the netlist of ``signoff extract signoff/jolatch.toml jl_clkbuf_2``, run on 20 December 2026:

======  ===============  ==============  ==============
Corner  Worst skew (ps)  Duty (%)        Crossing (%)
======  ===============  ==============  ==============
typ     8.74             49.86 to 50.01  47.59 to 50.68
slow    9.71             49.99 to 50.10  48.97 to 51.89
fast    4.47             49.97 to 50.05  47.41 to 54.33
======  ===============  ==============  ==============

The worst skew at each corner is set by the 40 and 45 fF pair. With equal loads the skew stays within 5.1 ps at every corner. A difference of 5 fF between CKP and CKN at about 40 fF costs up to 8 ps at slow, so keep the two lines' loads within a few fF of each other near the limit.

The phases also depend on the slew of CK, because a slow edge reaches CKP through the inverter path and CKN through the transmission gate at different times. Each corner's Liberty therefore gives CK its own ``max_transition`` (20 to 80 %), the largest slew at which every phase held at that corner and at every equal load up to ``max_capacitance``: 0.20, 0.24 and 0.17 ns at typ, slow and fast. Above the fast limit the first limit to be missed is the skew, at 10.11 ps for 0.174 ns (fast, 10 fF). The limits come from ``python3 -m jolatch.clkbuf_slew``, run on 20 December 2026 on the extracted cells, which runs every slew of the kit's grid and then 0.01 ns steps between the last grid slew that held and the first that failed at each corner, and rounds down. Drive CK from a cell whose output slew stays within the limit at its load.
