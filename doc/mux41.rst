The 4:1 multiplexer block
=========================

``blocks/mux41`` is the 4:1 multiplexer of figure 1 of the paper "Ultrahigh-speed low-power CMOS 4:1 multiplexer", without its PCML buffers, with a parallel input register in front. Two low-speed 2:1 units each merge two inputs, and a high-speed 2:1 unit merges their two streams into one. It is the block that places every row cell of the library, and signoff's ``routed`` check judges its layout.

Design
------

Each 2:1 unit has five latches and one selector. Path A holds two latches, the first transparent while the unit's clock is low and the second while it is high. Path B holds three, with one more latch transparent while the clock is low, so it delays its bit by half a period. The selector passes path A while its clock is low and path B while it is high, so each half period of the unit's clock carries one bit. Every latch of the library inverts, so the three-latch paths invert their bit.

The input register holds one bit of each input word in jl_tglatchr_1, transparent while the divided clock is high. Its outputs are inverted, so the two inputs whose paths pass an odd number of latches (D1 and D4) take one more kit inverter, and Y equals the input bit. The low-speed units run on the divided clock, which a kit flip-flop makes from CK, and the high-speed unit runs on CK itself.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - CK
     - input
     - clock of the high-speed unit, 5 ns in the SDC
   * - RST_N
     - input
     - resets the clock divider while low; release it between edges, after a falling edge of CK
   * - D1, D2, D3, D4
     - input
     - the four input streams, one bit each per divided period (two periods of CK); the register closes at every second rising edge of CK after reset
   * - Y
     - output
     - one bit per half period of CK, in the order D1, D2, D3, D4 of one column

The bit that you present at D1 to D4 before rising edge 2m + 2 after reset reaches Y in the half period that starts at the falling edge after rising edge 2m + 5, and D2 to D4 follow in the next three half periods. Every complementary pair (CLK and CLKN of a TG latch, S and SN of a selector) is wired straight from the CKP and CKN outputs of one jl_clkbuf.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Count
   * - clock divider and its buffer
     - sg13g2_dfrbp_1, sg13g2_buf_2
     - 1, 1
   * - clock buffers
     - jl_clkbuf_4 (high-speed unit), jl_clkbuf_2 (both low-speed units), jl_clkbuf_1 (input register)
     - 3
   * - input register
     - jl_tglatchr_1
     - 4
   * - polarity of D1 and D4
     - sg13g2_inv_1
     - 2
   * - low-speed units
     - jl_latch4t_1, jl_tgsel_1
     - 10, 2
   * - high-speed unit
     - jl_tglatch_1, jl_tgsel_1
     - 5, 1
   * - output buffer
     - sg13g2_buf_4
     - 1
   * - added by the flow: port buffers, hold delays
     - sg13g2_buf_1, sg13g2_dlygate4sd3_1
     - 5, 3

The three hold delays sit between the latches of the high-speed unit, where one latch opens at the edge that closes the next. At the fast corner that hand-off alone misses the SDC's 50 ps hold uncertainty by about 6 ps.

Running the flow
----------------

You run the flow, the timing at each corner and the typical SDF with the command below, from the project's root. It draws the row cells first (``make gds``), empties ``build/mux41``, runs OpenROAD-flow-scripts on the ihp-sg13g2 platform and prints each stage. ``make block`` does the same, and ``make test`` runs it before the unit tests and sign-off.

.. code-block:: sh

   make -C blocks/mux41

The flow reads the committed LEF and Liberty of the row cells and streams their layouts from ``build/gds``. It repairs timing at the slow and the fast corner, each with the kit's own Liberty beside jolatch's. The final database and GDS are ``build/mux41/results/ihp-sg13g2/mux41/base/6_final.odb`` and ``6_final.gds``, which ``[routed]`` in ``signoff/jolatch.toml`` names. Timing reports, the SDF and the cell count go to ``build/mux41/timing``.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - floorplan
     - die 48.00 x 47.88 um, core 38.40 x 34.02 um (80 sites by 9 rows)
     - the core's corner lies on the routing grid
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
     - the row cells' pins sit on 0.48 um Metal2 tracks
   * - power grid
     - Metal1 rails and TopMetal1 straps (2.2 um wide, 19.2 um pitch), which carry VDD and VSS pins
     - the platform's ring and 75.6 um straps need a core of 100 um or more
   * - clock tree
     - none: the clocks are hidden from the tree builder and read back, propagated, before the repair of timing
     - a kit tree would buffer one phase of a pair apart from the other
   * - dont_touch
     - the six clock-pair nets and the output buffer; every row cell is dont_use
     - the resizer must neither split a pair nor swap the drives of jl_clkbuf
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2
     - the kit's decap cells break rule M1.b

Results
-------

The figures below come from the run of 20 December 2026 with ``taskset -c 0-5 make -C blocks/mux41``, the first with jl_clkbuf_2 on the low-speed units, whose lines carry about 20 and 27 fF (it was jl_clkbuf_4 before), and with each clock buffer's CK limited to its ``max_transition`` at each corner. The flow's wall time is that of the earlier run with ``taskset -c 0,1 make block NUM_CORES=2``, the two cores that CI has. The figures in parentheses come from the run of the same day with jl_clkbuf_4 on the low-speed units. Timing is read by ``blocks/mux41/report.tcl`` in one OpenROAD session for each corner, on the final database with the parasitics that the flow extracted (the platform's one set of RC rules at every corner). The SDC gives 100 ps of setup and 50 ps of hold uncertainty, and puts the output at 20 % of the period before each edge of CK. At every corner the electrical report (``report_check_types -max_slew -max_capacitance -max_fanout -violators``) is empty, so every CK of a clock buffer stays within its ``max_transition``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - clock period
     - 5 ns at CK, 10 ns divided, so Y carries 400 Mb/s
   * - die area
     - 2,298 um\ :sup:`2`
   * - core area
     - 1,306 um\ :sup:`2`
   * - cell area
     - 638.7 um\ :sup:`2` (49 % of the core; 633.2 um\ :sup:`2` before)
   * - cells
     - 40, and 193 fill cells
   * - flow wall time
     - 88 s for the whole command, on 2 cores
   * - sign-off
     - ``routed`` passes: every row cell as now drawn, KLayout DRC clean, LVS 238 devices match

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
   * - slow (ss, 1.08 V, 125 C)
     - 0.857 (0.826)
     - 0.257 (0.236)
   * - fast (ff, 1.32 V, -40 C)
     - 1.183 (1.171)
     - 0.065 (0.053)
   * - typ (tt, 1.20 V, 25 C)
     - 1.065 (1.045)
     - 0.131 (0.122)

The worst setup path at every corner runs from the high-speed unit through its selector to Y, The worst hold path at fast is the hand-off from the input register to the first latch of a low-speed unit. The flow's own antenna check finds no violation. Signoff's ``routed`` check does not judge the block's timing, antennas or metal density.

The usage constraints put a late derate of 1.75 on 33 cells: the 22 row cells other than the clock buffers and the kit cells that drive their pass inputs, among them the hold buffers (sg13g2_dlygate4sd3_1) that the flow put before latches. They cost 40 to 103 ps of setup slack in the runs before the resize of jl_clkbuf_4; hold slack is unchanged, because the derate is a late one. They also require a CLK high pulse of 0.50 ns on the ten jl_latch4t_1. The divided clock keeps CLK high for 5 ns, so the worst pulse-width check at every corner stays the kit flip-flop's (slack 2.23 ns at slow, in both runs). The first-cut cell of the design review (finding 3) needed a cold pulse of about 4 ns.

The derate only lengthens late delays and the pulse check only adds a requirement, so OpenSTA with the constraints is at least as strict as without them. A probe found the routed block correct in gate-level simulation up to a 0.98 ns clock at typ and 1.54 ns at slow with OpenSTA already stricter at every corner; the constraints do not change that order. The shortest period at which OpenSTA passes was not searched in this run.

Gate-level simulation
---------------------

``tests/test_mux41.py`` drives the paper's words into the structural netlist and into the routed one, and fails on any bit that differs from 0000 0111 0110 0000 1011 1000 1001 1001. The testbench is ``blocks/mux41/tb_mux41.v``. It releases the reset, presents one column of the four words per divided period, and samples Y in the middle of each half period over two passes of the words. The routed netlist runs with the typical SDF that OpenSTA writes (``build/mux41/timing/mux41_typ.sdf``).

Icarus Verilog compiles the kit's cell models only without their ``ifnone`` edge-sensitive paths, so the test drops those lines in a run-time copy. Icarus does not run timing checks, so setup and hold are judged by OpenSTA alone. The test also fails when any complementary pair of the netlist does not come straight from one jl_clkbuf.
