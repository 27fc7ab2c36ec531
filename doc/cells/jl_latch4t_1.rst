jl_latch4t_1
============

jl_latch4t_1 is the paper's 4T latch with level restoration (figure 3 of "Ultrahigh-speed low-power CMOS 4:1 multiplexer"). An NMOS pass gate, opened by CLK, carries D onto the inner node X. A skewed inverter drives QN from X, and a long PMOS restorer, gated by QN, lifts a stored 1 on X back to VDD. A stored 0 has no device that holds it, so it lasts only as long as leakage allows. The cell is 9 sites wide and is meant for clocked pipelines such as the low-speed units of the 4:1 multiplexer, never for storage that must wait.

Ports
-----

=====  =========  ==============================================================
Port   Direction  Meaning
=====  =========  ==============================================================
D      input      data, a pass input that drives X through the NMOS pass gate
CLK    input      the latch is transparent while CLK is high
QN     output     the inverse of the stored level
VDD    inout      supply
VSS    inout      ground
=====  =========  ==============================================================

Function
--------

While CLK is high, QN is the inverse of D. When CLK falls, the level of D is stored and QN keeps its inverse until CLK rises again. Liberty models the cell as a latch with enable CLK and QN = !IQ.

.. include:: tables/jl_latch4t_1.rst

Using the cell
--------------

Drive D from a kit sg13g2_inv_1 or anything stronger, because D supplies the charge of X through the pass gate. The write bench uses that driver. The pass_sta bench that holds the Liberty to it is still open in ``signoff/pending``.

Clock the latch at least as fast as the lowest clock rate in the table above, with the clock high for about half the period. Below that rate a stored 0 can leak up to a 1 while CLK is low, most quickly with D held high at 125 C. The rate is the worst of 30 mismatch samples at each corner, for a 50 % duty. What matters is that CLK is never low for longer than half the period of that rate.

When the chip may be cold, keep every CLK high pulse at least as long as the shortest cold pulse in the usage table. The NMOS pass gate lifts X only to about VDD less its threshold, which is highest at -40 C and 1.08 V, so at ss_cold the cell needs a longer pulse than the slow Liberty states. The row latch4t_write1 checks this against twice the slow Liberty's pulse width, and it is met at ss_cold and sf_cold, as the bench table below gives.
