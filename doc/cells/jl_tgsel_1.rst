jl_tgsel_1
==========

jl_tgsel_1 is the paper's 2:1 selector (figure 4 of "Ultrahigh-speed low-power CMOS 4:1 multiplexer"), two transmission gates with a common output. S and SN open one gate or the other, and Y follows the selected input through it. The cell has no supply path to Y, so Y is driven only through A0 and A1, and its delay and its load limit depend on what drives them. The cell is 6 sites wide and forms the read tree of the bit slice and every unit of the 4:1 multiplexer.

Ports
-----

=====  =========  ==============================================================
Port   Direction  Meaning
=====  =========  ==============================================================
A0     input      data selected while S is low, a pass input
A1     input      data selected while S is high, a pass input
S      input      select
SN     input      the complement of S, switching with it
Y      output     the selected input
VDD    inout      supply (wells only)
VSS    inout      ground (wells only)
=====  =========  ==============================================================

Function
--------

Y = S ? A1 : A0. Liberty gives Y a ``max_capacitance`` of 0.02 pF, the load up to which the pass_sta bench judges the selector.

.. include:: tables/jl_tgsel_1.rst

Using the cell
--------------

Drive S and SN from the CKP and CKN of one jl_clkbuf, never from two separate gates, so that the two gates are never both fully on. Drive A0 and A1 from a kit sg13g2_inv_1, the QN of a jolatch latch, or anything stronger, and keep Y's load within its ``max_capacitance``. Because the driver's own resistance is in series with the transmission gate, OpenSTA's delay from the Liberty alone reads low: without the usage constraints the pass_sta bench measures it 13 % low at 1 fF and up to 48 % low at 0.02 pF (the page "The pass_sta bench and the usage constraints"). Source ``lib/jolatch.sdc`` in your block. Its late derate of 1.75 on the selector and on the cells that drive A0 and A1 brings every such path within 10 % or above ngspice at every corner, which the usage table below states from the pass_sta rows. The library relies on that derate; an inverter or buffer after Y shortens what it covers but is not required.

Its bench rows are those of pass_sta, in the tables above. Its delays, energy and leakage beside sg13g2_mux2_1 are on the page "Comparison with the kit's latch and mux2".
