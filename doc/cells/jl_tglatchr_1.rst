jl_tglatchr_1
=============

jl_tglatchr_1 is jl_tglatch_1 with a weak feedback inverter from QN back to the inner node X, which restores both levels while the transmission gate is off. The latch is therefore static, and it is the storage cell of the bit slice. The feedback inverter is long and narrow, so that a write through the transmission gate wins against it at every corner. The cell is 8 sites wide.

Ports
-----

=====  =========  ==============================================================
Port   Direction  Meaning
=====  =========  ==============================================================
D      input      data, a pass input that drives X through the transmission gate
CLK    input      the latch is transparent while CLK is high
CLKN   input      the complement of CLK, switching with it
QN     output     the inverse of the stored level
VDD    inout      supply
VSS    inout      ground
=====  =========  ==============================================================

Function
--------

While CLK is high and CLKN low, QN is the inverse of D. When CLK falls and CLKN rises, the level of D is stored and QN keeps its inverse until CLK rises again, for as long as the supply is on. Liberty models the cell as a latch with enable CLK and QN = !IQ.

.. include:: tables/jl_tglatchr_1.rst

Using the cell
--------------

Drive CLK and CLKN from the CKP and CKN of one jl_clkbuf, and drive D from a kit sg13g2_inv_1 or anything stronger, or the QN of a jolatch latch, as for jl_tglatch_1, and source ``lib/jolatch.sdc`` in your block. Its late derate of 1.75 on the latch and on D's driver is what the pass_sta rows in the tables below judge.

The cell has no lowest clock rate. The retention bench holds a 0 and a 1 with D at the other level, once in DC and once over 1 ms after a write, in 30 mismatch samples at each skew corner, and the row passes when QN stays within 10 % of its rail in every case. The DC case lets go of X step by step through a DC sweep, because a plain operating point at -40 C needs gmin stepping, which can settle the latch in either state.
