Register-file study
===================

The study builds one register file twice with the same floorplan rules: once with jl_array4x8 as a macro and once with sg13g2_stdcell alone. Each build is run at its own shortest clock period and at one common period. It shows what the array costs and saves in a real block, routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform and checked with the kit's DRC and LVS. The page "Using jl_array4x8 in your block" gives the configuration that you copy from it.

The design
----------

``blocks/regfile/regfile.v`` is a register file of four 8-bit words with one write port and one read port. The write port (``we``, ``waddr``, ``wdata``) is registered on the rising edge of ``clk``, and ``rdata`` follows ``raddr`` combinationally.

.. list-table:: Ports of regfile
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - clock; its period is each build's shortest (see below), and 6.5 ns where the flow is run without REGFILE_PERIOD
   * - we
     - input
     - write enable, sampled at the rising edge
   * - waddr[1:0], wdata[7:0]
     - input
     - word and data of the write, sampled with we
   * - raddr[1:0]
     - input
     - word to read
   * - rdata[7:0]
     - output
     - the addressed word

The stdcell build keeps the words in flip-flops, which Yosys maps to the kit's cells, with the read mux as a tree of the kit's cells. The macro build, selected by the define ``JOLATCH_ARRAY``, keeps the words in jl_array4x8 and writes in the high half of the cycle whose rising edge samples the write. Its write phase WPH is ``clk`` gated by ``we`` in the kit's clock gate sg13g2_lgcp_1 and buffered by a sg13g2_buf_4, so the selected word opens at the rising edge and closes at the falling edge. WD comes from flip-flops that ``wdata`` loads at the same rising edge, and each WSEL from a sg13g2_dllrq_1 latch that is open while ``clk`` is low and holds the one-hot decode of ``waddr`` through the high phase. RA is ``raddr``. In both builds a word written at one rising edge reads back before the next one.

The falling edge is where the macro build needs care. WPH falls there while the select latches open, so a second word's select may rise just after the word closes. The array's Liberty holds that race in WSEL's hold against WPH falling, and the flow's hold repair sees it at the fast corner. WD changes only at the next rising edge, half a cycle after WPH falls.

``blocks/regfile/tb_regfile.v`` runs one fixed write and read sequence (seed 1): every word is written first, then each cycle writes with a chance of one in four and reads every cycle, every other cycle the word that the last write wrote. ``tests/test_regfile.py`` simulates the RTL of both builds with the array's and the kit's Verilog models in Icarus and requires the same read data from both over 200 cycles, among them 32 reads of the word written at the edge before.

Floorplan and power
-------------------

Both builds size the core by a utilisation of 35 % with an aspect ratio of 1 and a margin of 4.8 um, and place at a density of 0.55 (``blocks/regfile/common.mk``). The macro halo is 3.78 um on every side, one row, which is the array's own keep-out: its LEF obstructs Metal1 to Metal4 inside its outline, and a cell row may start right outside it. The platform's own default halo is 40 um.

The grid joins the rows' Metal1 rails with TopMetal1 straps at a 19.2 um pitch, which carry the block's supply pins. In the macro build a second grid drops the straps onto the array's Metal5 rails wherever they cross it (``blocks/regfile/pdn.tcl``).

Running it
----------

``make study`` draws the layouts and searches each build's shortest clock period at slow with ``python3 -m jolatch.period_search BUILD``. The search runs the whole flow from an empty folder in ``build/regfile/search/BUILD/PERIOD`` with the period in the environment variable REGFILE_PERIOD, which ``blocks/regfile/regfile.sdc`` reads, and times the routed block in OpenSTA at slow and at fast with its extracted parasitics. A period is met when the worst setup slack at slow, the worst hold slack at fast and the worst pulse-width slack at both corners are all at least zero. The search runs 5 ns first, which must be met, and then bisects between 0.8 ns and the shortest period met on a 0.05 ns grid, six flow runs a build at most. The period is never taken from a slack. The run at the shortest period that was met becomes ``build/regfile/BUILD``, and ``python3 -m jolatch.period_search common`` runs the faster build once more at the slower build's period. ``make study`` then runs ``signoff run signoff/regfile-macro.toml --only decks`` and ``signoff run signoff/regfile-std.toml --only decks`` on each build's shortest period, and only then writes ``doc/study_table.rst`` with ``python3 -m jolatch.study --update-doc``. That script times every run again and refuses to write the table unless DRC and LVS passed for both builds. The study runs outside CI. CI runs the scripts' tests, and a test that fails when the hashes in the committed table no longer match the committed LEF and Liberty of the array or the geometry of its GDS, so the study is run again whenever one of them changes.

OpenSTA ignores a ``min_pulse_width`` group with a ``constraint_high`` table, the form that jolatch's Liberty files used until 21 December 2026: timed at a 0.9 ns period, the macro build showed no pulse-width violation on WPH, and with the kit's form, a ``timing`` group of ``timing_type : min_pulse_width`` with a ``rise_constraint`` table, it showed WPH's high pulse 0.21 ns short. Every jolatch Liberty file now gives its pulse widths in the kit's form.

Results
-------

.. include:: study_table.rst

The stdcell build is the faster one: it meets its constraints at 1.50 ns and the macro build at 2.25 ns, both with the kit's DRC and LVS clean. The macro build's worst path runs from the WD flip-flops through the open word, WD to Q in the array (0.70 ns at slow with the derate of ``lib/jolatch.sdc``), to ``rdata``, which must arrive a fifth of the period before the next rising edge. That write-through costs a full cycle less the port budgets, where the stdcell build's worst path is a flip-flop and a mux tree. At the common period of 2.25 ns the macro build takes 9 % less core, 5 % less cell area and about half the cells of the stdcell build.

The power figures come from ``make -C blocks/regfile power`` (``python3 -m jolatch.study_power BUILD --folder FOLDER --period NS``, 21 December 2026): OpenSTA writes an SDF of the routed block at typ, Icarus simulates 1,000 cycles of ``tb_regfile.v`` (seed 1, 240 writes) on the routed netlist with it and checks every read against the RTL, and OpenSTA's ``report_power`` reads the activity from the VCD at typ with the extracted parasitics. At 2.25 ns the macro build draws 0.821 mW and the stdcell build 1.363 mW. The array's share in that figure, 0.076 mW, is read energy only: its Liberty gives no ``internal_power`` to WPH, WSEL or WD, or to the arcs whose ``when`` condition opens a word, so a write's own energy is missing from the macro build's figure, and ``signoff/pending`` lists it (``plan:lib:array_write_energy``). A hand figure of the array's internal power, its Liberty energies at 0.06 ns and 4 fF times the edges that the VCD gives on its pins (480 on WPH, 1,021 on RA, 3,003 on Q), gives 0.0723 mW against OpenSTA's 0.0723 mW (a ratio of 1.0002). It checks how OpenSTA applies the tables, not the tables themselves.

Icarus stops reading an SDF at an IOPATH of a bus bit, so the simulation annotates the kit's cells only and the array keeps the typical delays of ``cells/jl_array4x8.v``. It also skips the COND entries that OpenSTA writes for the kit's mux cells, and it runs no timing checks from the SDF.

Both builds source the usage constraints ``lib/jolatch.sdc``, which derate the array by 1.085 for reads in which RA[1] moves with RA[0] or trails it. The write phase needs its buffer, which ``blocks/regfile/keep.tcl`` keeps from the flow's buffer removal: the clock gate alone drove WPH in 0.25 ns at slow, past the array's ``max_transition`` of 0.174 ns, and the flow does not repair a clock net. With it the flow's final report finds no slew violation in either build.

The first array, with jl_clkbuf_1 on its write clocks and 33.60 um wide, gave the macro build 4,964 um2 of core (27 % less than the stdcell build), 2,469 um2 of cells and 0.215 ns of setup slack at slow. The present array drives its write clocks with jl_clkbuf_2, which keep their phases at the lines' loads, and is 46.56 um wide, so the macro build's core grew by 32 %. Its Q pins were shortened to the array's edge in the same change, since the flow's global router could not reach the longer ones under the obstruction of the wider array.
