The pass_sta bench and the usage constraints
============================================

A pass input lets its driver see more than a pin. jl_tgsel_1 passes A0 or A1 to Y through a transmission gate, and the three latches pass D into their storage node through a gate, so whatever drives a pass input also charges what lies behind it. Liberty cannot say so: the input's pin capacitance holds only the gate's own side, and the arcs through the cell are characterised from an ideal ramp. OpenSTA therefore reads such paths short. No Liberty-only model repairs this (the page "Design review", second round, findings 11 to 13), so the library ships usage constraints, ``lib/jolatch.sdc``, and the pass_sta bench judges OpenSTA with the Liberty and those constraints against ngspice.

The usage constraints
---------------------

Source ``lib/jolatch.sdc`` in every block that uses the row cells, after the design is linked and its clocks are made. blocks/mux41 does so from its SDC (the page "The 4:1 multiplexer block").

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Where it applies
     - Where the value comes from
   * - ``set_timing_derate -late -cell_delay``
     - 1.75
     - every jl_tgsel_1, jl_tglatch_1, jl_tglatchr_1 and jl_latch4t_1, and every cell that drives one of their pass inputs (A0, A1, D)
     - ``python3 -m jolatch.pass_sta --size``: the least derate that holds every path is 1.722 at typ, 1.724 at slow and 1.740 at fast, rounded up to the next 0.05
   * - ``set_min_pulse_width -high``
     - 0.50 ns
     - CLK of every jl_latch4t_1, at every corner
     - the latch4t_cold_pulse row of the skew configuration (below)
   * - ``set_timing_derate -late -cell_delay``
     - 1.085 (``jolatch_array_derate``)
     - every jl_array4x8, and the product with 1.75 on one that drives a pass input
     - the read_race and read_race_lag rows: RA[1] moving with RA[0] or trailing it, against the array's tables (the page "Bit slice and array")

The derate is a late one, so it lengthens setup paths only. Hold paths keep the Liberty's delays, which OpenSTA reads short here, so hold analysis stays on the safe side. It applies to all arcs of a derated cell, including CLK to QN and S to Y, which makes those arcs pessimistic too. A pass input driven straight from a port has no cell to derate: give such a port a driving cell and budget its delay yourself. The library relies on the derate for every pass input; a restoring stage after Y (an inverter or buffer) shortens the path that the derate covers but is not required.

jl_slice4 and jl_array4x8 need no pass constraint: their pins are gates (WD enters through the data buffer), so the pass derate finds nothing to set there. jl_array4x8 has a derate of its own, because a read in which RA[1] moves with RA[0] or trails it is slower than its single-input tables. SDC derates a whole instance, not one arc, so the array's WD, WPH and WSEL to Q delays are lengthened by the same factor, which adds setup pessimism only. A ``set_max_delay`` or path exception from RA was not used, because it would replace the path's own requirement, and ``set_annotated_delay`` adds a fixed time that does not scale with slew and load.

The bench
---------

The bench builds one netlist of 64 paths and times each in OpenSTA (the kit's Liberty and jolatch's of the corner, then ``lib/jolatch.sdc``) and in ngspice (the netlists of ``make extract``: the row cells and the kit's sg13g2_inv_1 and sg13g2_buf_4, extracted by signoff).

.. list-table::
   :header-rows: 1

   * - Paths
     - Count
     - Start and end
     - Load
   * - each pass input (A0 and A1 of jl_tgsel_1, D of the three latches) driven by a kit sg13g2_inv_1 and by the QN of each latch
     - 20
     - the driver's input, a ramp with a 20 to 80 % slew of 0.0966 ns; a driving latch is held transparent
     - Y: the kit grid's loads up to Y's ``max_capacitance`` and that limit (0.001 and 0.02 pF); a latch's QN: 0.001 pF
   * - each driver alone into a capacitor of the pass input's Liberty capacitance
     - 20
     - as above
     - the pin capacitance of the corner
   * - the mux41 chains: jl_latch4t_1, selector (A0 or A1), jl_tglatch_1 D to QN; and jl_tglatch_1, selector, kit sg13g2_buf_4
     - 4
     - the launching latch's CLK rising (with CLKN its complement), D changed while it was closed
     - 1 fF of wire on each inner net, 0.001 pF at the end

Every later stage is held open: a selector's S and SN at the levels that pass the input, a latch's clock transparent. A selector's other input is held low and high in ngspice, and the slower kept, as the Liberty's tables take it. Delays run from 50 % to 50 % at both edges of the end. The criterion is the specification's: OpenSTA's delay is at least 90 % of ngspice's (within 10 %, or pessimistic). The driver-alone paths are not judged; they split each error into the driver's own Liberty error and the pass input's share.

You run it three ways:

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``signoff run signoff/jolatch.toml`` (rows pass_sta_inputs and pass_sta_chains)
     - runs ``python3 -m jolatch.pass_sta --signoff`` once per corner; it takes jl_tgsel_1's netlist from signoff and the others from ``build/extracted``, and prints the worst error of the input paths and of the chains
   * - ``make pass-sta`` or ``python3 -m jolatch.pass_sta``
     - the same at all three corners side by side, with every point in ``build/pass_sta/results.csv``
   * - ``python3 -m jolatch.pass_sta --size``
     - times the paths without the constraints, prints each error split into driver and pass input, and prints the least derate that holds; OpenSTA's delay is linear in the derate, so two OpenSTA runs (derate 1 and 2) give it

Each corner runs two ngspice decks (the paths with a side input over both side levels, then the rest) in one process with one thread: 144 measurements in about 75 s on one core. A failed, repeated or missing measurement, a missing or garbled OpenSTA report, or a report of another path stops it with an error.

Results
-------

The figures come from the runs of 20 December 2026 with ``python3 -m jolatch.pass_sta --size --runs build/pass_sta_size`` (without the constraints) and ``python3 -m jolatch.pass_sta`` (with them), on the committed Liberty.

.. list-table:: Worst error at each corner
   :header-rows: 1

   * - Corner
     - Input paths, no constraints
     - Chains, no constraints
     - Input paths, with lib/jolatch.sdc
     - Chains, with lib/jolatch.sdc
     - Least derate that holds
   * - typ
     - -47.7 % (jl_latch4t_1 QN into A0, 20 fF, Y falling)
     - -30.8 % (jl_latch4t_1 chain, rising)
     - -8.5 %
     - +21.2 %
     - 1.722
   * - slow
     - -47.8 % (the same path)
     - -36.0 % (the same chain)
     - -8.7 %
     - +12.1 %
     - 1.724
   * - fast
     - -48.3 % (jl_latch4t_1 QN into jl_tglatchr_1 D, falling)
     - -25.9 % (the same chain)
     - -9.5 %
     - +28.4 %
     - 1.740

With the constraints every path holds at every corner. The most pessimistic points read 84 to 110 % long: one derate covers the weakest driver, jl_latch4t_1's QN, so paths from a kit inv_1 carry more margin than they need.

.. list-table:: Worst error of each driver without the constraints, over the pass inputs and loads
   :header-rows: 1

   * - Driver
     - typ
     - slow
     - fast
     - The driver alone into the pin's capacitance, worst
   * - sg13g2_inv_1
     - -34.3 %
     - -33.6 %
     - -37.4 %
     - -4.0 to -11.4 %
   * - jl_latch4t_1 QN
     - -47.7 %
     - -47.8 %
     - -48.3 %
     - -5.5 to -6.3 %
   * - jl_tglatch_1 QN
     - -34.4 %
     - -35.1 %
     - -36.4 %
     - -2.2 to -9.2 %
   * - jl_tglatchr_1 QN
     - -29.1 %
     - -31.7 %
     - -26.7 %
     - -1.1 to -1.5 %

Most of the error is the pass input's share. For a kit inv_1 into A0 at typ and 1 fF, Y rising, the path reads 13.2 % short (61.1 ps against 70.4 ps), of which the inverter's own Liberty error into A0's pin capacitance is 3.4 ps (46.1 ps against 49.5 ps, 6.8 %) and the pass input's share 5.9 ps. At 20 fF the path reads 34.3 % short, and the inverter's own error stays the same. The worst selector paths are the same as those of the first bench, which timed a kit inv_1 into A0 and A1 alone (inv_1 into A0 at typ, 20 fF, Y rising: 106.0 ps against 161.3 ps on 19 December 2026). ``python3 -m jolatch.pass_sta_first`` unpacks that bench from commit 0bf3520, runs it at typ and runs the present runner without the constraints on the same two paths, Liberty and extracted netlists, and prints both. Its run of 20 December 2026 (8 s on one core) gave 106.0 ps against 161.3 ps from both, and the two printed equal delays at all eight points (A0 and A1, both edges, 1 and 20 fF) to the first bench's resolution of 0.1 ps.

Two effects of OpenSTA 3.1 add to the error, and the chains hold both. It reads Y's slew about 30 % fast (design review, finding 13), which shortens the next latch's D to QN arc. And it treats the D to QN arc of a latch whose output is the inverted state as D rising to QN rising, although the Liberty says negative_unate: ``report_dcalc`` on jl_latch4t_1 prints "Arc type: Latch D to Q" and "D ^ -> QN ^", while the same table without the latch group prints "D ^ -> QN v". The driver's edge and the slew that OpenSTA pairs with each QN edge are therefore the other edge's. The bench judges the end-to-end delay, so both effects are inside its figures.

What was not run: loads between the grid's 0.001 pF and Y's limit of 0.02 pF (the first bench's sweep in 1 fF steps found the error growing with load at every corner), other input slews than 0.0966 ns, and wires longer than 1 fF.
