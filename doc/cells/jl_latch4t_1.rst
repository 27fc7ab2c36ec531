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

Drive D from a kit sg13g2_inv_1, the QN of a jolatch latch, or anything stronger, because D supplies the charge of X through the pass gate. The write benches use the kit inv_1. Source ``lib/jolatch.sdc`` in your block: OpenSTA reads the paths into and through D short (up to 48 % with this cell's QN as the driver), and the late derate of 1.75 that the constraints put on the latch and on D's driver brings them within 10 % or above ngspice at typ, slow and fast, as the pass_sta rows in the tables below give. Those rows time these paths and loads, with a slew of 0.0966 ns at each path's start:

- D driven straight from a kit inv_1 or the QN of each latch, with this cell's QN loaded by 0.001 pF (the grid's lightest load)
- this cell's QN driving a selector, whose Y carries 0.001 pF and then Y's ``max_capacitance`` of 0.02 pF, or driving the D of each latch
- the mux41 chain that this cell launches from CLK, with 1 fF on each inner net and 0.001 pF on the QN of the jl_tglatch_1 at its end

A heavier load on QN while D moves was not timed, so budget such a path yourself.

Clock the latch at least as fast as the lowest clock rate in the table above, with the clock high for about half the period. Below that rate a stored 0 can leak up to a 1 while CLK is low, most quickly with D held high at 125 C. The rate is the worst of 30 mismatch samples at each corner, for a 50 % duty, and the worst of the corners run, which are at 1.32 V when hot. At ff, 1.08 V, 125 C a stored 0 is lost at this rate. What matters is that CLK is never low for longer than half the period of that rate.

When the chip may be cold, keep every CLK high pulse at least 0.50 ns long. ``lib/jolatch.sdc`` sets that with ``set_min_pulse_width -high`` on every jl_latch4t_1 CLK, because the slow Liberty (ss, 1.08 V, 125 C) states 0.203 ns and signoff holds that value tight at its own corner. The NMOS pass gate lifts X only to about VDD less its threshold, which is highest at -40 C and 1.08 V. Below the cold pulse the latch is undecided. ``python3 -m jolatch.cold_pulse --sweep`` runs the bench on the extracted cell at ss_cold with an ideal CLK of 31 ps edges and nominal devices, with pulses from 0.20 to 0.50 ns and a 30 ns window, and its run of 20 December 2026 (6 s on one core) printed the following. A pulse of 0.20 to 0.30 ns does not write the 1 at all, and QN is still at 1.00 to 0.73 V 30 ns after it. A pulse of 0.31 ns leaves QN between the rails for 28.9 ns before it falls, and 0.32 ns for 13.7 ns. QN first settles within 1 ns of the pulse's end between 0.445 ns (1.011 ns) and 0.45 ns (0.967 ns). These are the figures of the earlier, uncommitted sweep that this page gave before, with the 0.31 ns point added. The row latch4t_cold_pulse of the skew configuration writes with the shortest pulse that the views allow, the larger of the Liberty's and the constraints', and requires QN settled within 1 ns; with 0.50 ns it settles in 0.64 ns at ss_cold and 0.15 ns at sf_cold, with an ideal CLK of 31 ps edges and nominal devices. Driven from a jl_clkbuf and under mismatch, QN settles later, in many samples more than 1 ns after the pulse. The row latch4t_write1 still checks the bare write (QN low 3 ns after the pulse) against twice the slow Liberty's pulse width.
