jl_tglatch_1
============

jl_tglatch_1 is the paper's dynamic transmission-gate latch (figure 2 of "Ultrahigh-speed low-power CMOS 4:1 multiplexer"). A transmission gate, opened by CLK and CLKN together, passes D onto the inner node X, and an inverter drives QN from X. While the gate is off, X keeps its level only on its own capacitance, so both levels last only as long as leakage allows. The cell is 7 sites wide and is meant for the high-speed unit of a clocked pipeline.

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

While CLK is high and CLKN low, QN is the inverse of D. When CLK falls and CLKN rises, the level of D is stored and QN keeps its inverse until CLK rises again. Liberty models the cell as a latch with enable CLK and QN = !IQ.

.. include:: tables/jl_tglatch_1.rst

Using the cell
--------------

Drive CLK and CLKN from the CKP and CKN of one jl_clkbuf, never from two separate gates, so that the two halves of the transmission gate switch together. Drive D from a kit sg13g2_inv_1, the QN of a jolatch latch, or anything stronger; the comparison uses the kit inv_1. D is a pass input, so source ``lib/jolatch.sdc`` in your block: its late derate of 1.75 on the latch and on D's driver brings OpenSTA within 10 % or above ngspice at typ, slow and fast for every such driver and for the mux41 chain that ends at this D, as the pass_sta rows in the tables below give. Those rows time these paths and loads, with a slew of 0.0966 ns at each path's start:

- D driven straight from a kit inv_1 or the QN of each latch, with this cell's QN loaded by 0.001 pF (the grid's lightest load)
- the mux41 chain from jl_latch4t_1 through a selector to this D, with 1 fF on each inner net and 0.001 pF on this cell's QN
- this cell's QN driving a selector, whose Y carries 0.001 pF and then Y's ``max_capacitance`` of 0.02 pF, or driving the D of each latch
- the other mux41 chain, from this cell's CLK through a selector to a kit sg13g2_buf_4, with 1 fF on each inner net and 0.001 pF at the end

A heavier load on QN while D moves was not timed, so budget such a path yourself.

Clock the latch at least as fast as the lowest clock rate in the table above, with the clock high for about half the period. The rate comes from the tglatch_hold bench, which closes the latch, moves D to the other level and finds the longest time for which QN stays within 10 % of its rail. It is worst at ff, 1.32 V, 125 C. The rate is for nominal devices. Under mismatch some latches at 125 C lose their level at this rate, so clock the latch faster. The specification allows at most 25 MHz at every corner at 125 C.
