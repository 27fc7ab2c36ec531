Comparison with the kit's latch and mux2
========================================

This page sets the paper's cells beside the kit's own. The two jolatch latches are compared with sg13g2_dlhq_1, a static latch that is transparent while GATE is high, and jl_tgsel_1 is compared with sg13g2_mux2_1. Every cell is simulated on the netlist that ``signoff extract`` writes for it, so the kit's cells carry the same kind of parasitics as the library's, and no figure is taken from the kit's Liberty.

How the cells are driven
------------------------

Each cell gets its own copy of the same drivers, on a supply of its own.

=====================  ======================================================================
Pin                    Driver
=====================  ======================================================================
D, A0, A1              a kit sg13g2_inv_1, fed from an ideal source with edges of 0.0966 ns (20 to 80 %)
CLK, GATE, S           CKP of a jl_clkbuf_1, whose CK has the same edges
CLKN, SN               CKN of the same jl_clkbuf_1
Output (QN, Q, Y, X)   the input of one kit sg13g2_inv_1 on a separate supply
=====================  ======================================================================

sg13g2_mux2_1 takes S from CKP like jl_tgsel_1 and makes its inverse inside, so its own select inverter is part of its area and energy. The clock buffer is not counted in any area, because one buffer serves a whole row of latches or a column of selectors.

The latches run five clock cycles of 10 ns, and D changes in the second half of each cycle, while the latch is closed. Every rising clock edge therefore stores the other level and moves the output once. After that the latch is held open and D moves twice. The selectors run five cycles of S with A0 low and A1 high, so Y moves at every edge of S, and then A1 moves twice with S high and A0 moves twice with S low.

The figures are defined as follows.

- **Area** is the LEF size of the cell.
- **CLK or S to output** is the larger delay of two output edges, from the 50 % point of the cell's own clock or select pin to the 50 % point of the output. For a latch both edges are stored at a rising clock edge.
- **D or A to output** is the larger delay over the output edges while a latch is open or a selector passes the moving input, from pin to output at 50 %.
- **Energy per output transition** is the charge drawn over four whole cycles by the cell's supply and its drivers, less what the same drivers draw with nothing to drive, times VDD, divided by the output transitions in those cycles (four for a latch, eight for a selector). It includes the clock or select pins, the data pins and the load, so it also counts a pass-gate cell, which draws its output charge from its inputs' driver.
- **Leakage** is the power from every source of the cell alone, read 2 us after each state is set, and averaged over the states that Liberty lists (six for a latch, eight for a selector). A latch that is closed in a state first stores its level with the clock high.

Results
-------

.. include:: comparison_table.rst

jl_tglatchr_1 fits in less than half the area of sg13g2_dlhq_1 and jl_latch4t_1 in about half of it (16.3 against 30.8 um2). jl_tglatchr_1 is faster from clock and from data at both corners. jl_latch4t_1 is 6 to 11 % slower than the kit latch, because its NMOS devices were lengthened to 0.50 um so that a 1 is written in time at ss, 1.08 V, -40 C, and its skewed inverter lifts QN through a minimum PMOS. Both take less than half of the kit latch's energy per stored transition. Note that the kit latch buffers its gate twice and its data once inside the cell, while the jolatch latches take their clock phases from the shared buffer, whose own switching is not counted for any cell. jl_tgsel_1 is much faster than sg13g2_mux2_1 from either input, because Y follows its inputs through a transmission gate. Its delay therefore depends mostly on its driver, which is why the datasheet states the weakest driver that may feed it.

The leakage of jl_latch4t_1 at slow stands apart. With a stored 0, the clock low and D high, its inner node leaks up (the minimum clock rate on its datasheet comes from the same effect), and 2 us after the state is set it has risen far enough to turn its inverter partly on. That one state carries most of the mean. The static jl_tglatchr_1 has no such state.

For context, the multiplexer paper reports that its 4T latch saved about 30 % of the power and 25 % of the area of a quasi-static CMOS latch with twice its transistors ("Ultrahigh-speed low-power CMOS 4:1 multiplexer", section 3). Those figures come from simulations in a 0.35 um process against a different latch, so they cannot be compared with the table above.

Running it
----------

You run the comparison with ``make compare``, which extracts the library's cells and the kit's sg13g2_inv_1, sg13g2_dlhq_1 and sg13g2_mux2_1 first, and then calls the command below.

.. code-block:: sh

   python3 -m jolatch.compare --update-doc

The command runs 20 ngspice decks, one for the delays and energy and one for the leakage of each cell at each corner, each with one thread, and prints each as it finishes and the wall time at the end. On 4 workers it took about 35 s. Each deck runs in its own folder under ``build/compare/``, and the table is written to ``build/compare/comparison_table.rst`` and, with ``--update-doc``, to ``doc/comparison_table.rst``. A run that ngspice does not finish, or a result that is missing or is not a number, stops the command with an error and writes no table.

The test ``test_comparison_energy_matches_the_charge_into_the_pins`` in ``tests/test_benches.py`` runs jl_tgsel_1 at typ a second time with a meter on each of its pins, and requires the energy counted from the charge into the pins to agree within 10 % with the figure above.
