The pass_sta bench
==================

jl_tgsel_1 passes A0 or A1 to Y through a transmission gate, so whatever drives a pass input also charges Y and its load. Liberty cannot say so. The input's pin capacitance holds only the gate's own side, and the A0 to Y and A1 to Y tables are characterised from an ideal ramp. The pass_sta bench measures how far OpenSTA's delay for such a path falls short of ngspice's, for a kit sg13g2_inv_1 driving one pass input with the selector held open (design review, finding 9).

The bench
---------

``benches/pass_sta/pass_sta.v`` wires one inverter into A0 of a selector with S low, and another into A1 of a selector with S high. OpenSTA times each path from the inverter's input to Y with the kit's Liberty for the inverter and jolatch's for the selector. ngspice runs the same circuit on the netlists that ``signoff extract signoff/jolatch.toml`` writes for jl_tgsel_1 and, with ``sg13g2_inv_1`` named, for the kit's inverter. Both are extracted by Magic in the same way.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - corners
     - typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C), fast (ff, 1.32 V, -40 C), with the matching kit and jolatch Liberty
   * - input of the inverter
     - a straight ramp with a 20 % to 80 % slew of 0.0966 ns, also given to OpenSTA as the input transition
   * - load at Y
     - 1 fF to 30 fF in steps of 1 fF, and Y's max_capacitance from the Liberty
   * - delay
     - 50 % of the inverter's input to 50 % of Y, for Y rising and falling
   * - other data input
     - held low and high in ngspice, and the slower of the two kept, as the Liberty's tables take it
   * - criterion
     - OpenSTA's delay is at least 90 % of ngspice's (within 10 %, or pessimistic)

You run it with ``make pass-sta``, which extracts the netlists first, or with ``python3 -m jolatch.pass_sta`` once they exist. Each corner is one ngspice process with one thread and one OpenSTA session, and the corners run side by side. The runner prints a row for each corner and load with the worst pass input and edge, writes every point to ``build/pass_sta/results.csv``, and prints the largest load up to which every point holds. It passes only when every point at Y's max_capacitance holds at every corner. A failed measurement or a missing or garbled OpenSTA report stops it with an error. The three corners take about 2 minutes on 8 cores.

Results
-------

The run of 19 December 2026 with ``python3 -m jolatch.pass_sta`` gives the table below, a selection of the 30 loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (fF)
     - Worst input and edge
     - OpenSTA (ps)
     - ngspice (ps)
     - Error (%)
     - Holds
   * - typ
     - 1
     - A1, Y rising
     - 62.2
     - 71.7
     - -13.3
     - no
   * - typ
     - 5
     - A0, Y rising
     - 70.6
     - 90.7
     - -22.2
     - no
   * - typ
     - 10
     - A0, Y rising
     - 82.4
     - 114.1
     - -27.8
     - no
   * - typ
     - 20
     - A0, Y rising
     - 106.0
     - 161.3
     - -34.3
     - no
   * - slow
     - 1
     - A0, Y rising
     - 87.9
     - 95.6
     - -8.0
     - yes
   * - slow
     - 2
     - A0, Y rising
     - 91.7
     - 103.2
     - -11.2
     - no
   * - slow
     - 10
     - A0, Y rising
     - 121.6
     - 163.2
     - -25.5
     - no
   * - slow
     - 20
     - A0, Y rising
     - 159.0
     - 239.2
     - -33.6
     - no
   * - fast
     - 1
     - A1, Y rising
     - 42.0
     - 50.7
     - -17.0
     - no
   * - fast
     - 5
     - A0, Y rising
     - 47.3
     - 65.2
     - -27.5
     - no
   * - fast
     - 10
     - A0, Y rising
     - 54.7
     - 81.5
     - -32.8
     - no
   * - fast
     - 20
     - A0, Y rising
     - 69.7
     - 111.3
     - -37.4
     - no

OpenSTA is optimistic at every load, and by more than 10 % at every load of the sweep at typ and fast. The path holds only at slow with 1 fF. So no max_capacitance of Y brings the path within 10 %, and the bench fails at the current limit of 0.02 pF (-33.6 % to -37.4 %). ``PASS_OUTPUT_LIMIT_PF`` in ``jolatch/liberty.py`` is therefore left at its first value of 0.02 pF, and the bench stays open in ``signoff/pending`` (``plan:bench:pass_sta``).

The error has two parts. For A0 with Y rising at typ and 1 fF, ngspice gives 54.4 ps for the inverter inside the path and 16.0 ps for the selector, where OpenSTA gives 46.1 ps and 15.0 ps. The kit's inv_1 Liberty is itself 3.4 ps faster than its extracted netlist at the selector's pin capacitance (46.1 ps against 49.5 ps). The rest is the load behind the pass gate, which the inverter charges through the gate while OpenSTA loads it only with the pin. That part grows with the load at Y, because the selector's tables assume an ideal source.

Other input slews do not change the outcome. With 0.0186 ns the path holds at 1 fF at typ (-7.0 %) and fast (-2.7 %) but not at slow (-10.6 %), and fails at 5 fF everywhere. With 0.3294 ns it fails at 1 fF at every corner (-14.5 % to -24.3 %).

A limit on Y cannot meet the criterion. A fix has to reach the selector's arcs or its drivers, for example by characterising A0 to Y and A1 to Y behind a stated weakest driver such as inv_1, which the datasheet would then name, or by timing pass inputs with a derate.
