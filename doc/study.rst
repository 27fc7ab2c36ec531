Register-file study
===================

The study builds one register file twice at the same clock period and with the same floorplan rules: once with jl_array4x8 as a macro and once with sg13g2_stdcell alone. It shows what the array costs and saves in a real block, routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform and checked with the kit's DRC and LVS.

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
     - clock, 6.5 ns in both builds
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

The stdcell build keeps the words in flip-flops, which Yosys maps to the kit's cells, with the read mux as a tree of the kit's cells. The macro build, selected by the define ``JOLATCH_ARRAY``, registers the write port in flip-flops and keeps the words in jl_array4x8. Its write phase WPH comes from the kit's clock gate sg13g2_lgcp_1 on the inverted clock, enabled by the registered ``we`` and buffered by a sg13g2_buf_4, so the selected word is open for the low half of the cycle after the edge that registered the write and closes at the next rising edge. WSEL is the one-hot decode of the registered ``waddr``, and RA is ``raddr``. A word written in one cycle reads back at the next rising edge in both builds.

The closing edge is where the macro build needs care. At the rising edge WPH falls while the registers change WD and WSEL, so the array's hold of WD and its hold of a rising WSEL against WPH falling, both in its Liberty, decide whether the word keeps its value. The flow's hold repair sees both at the fast corner.

Floorplan and power
-------------------

Both builds size the core by a utilisation of 35 % with an aspect ratio of 1 and a margin of 4.8 um, and place at a density of 0.55 (``blocks/regfile/common.mk``). The macro halo is 3.78 um on every side, one row, which is the array's own keep-out: its LEF obstructs Metal1 to Metal4 inside its outline, and a cell row may start right outside it. The platform's own default halo is 40 um.

The grid joins the rows' Metal1 rails with TopMetal1 straps at a 19.2 um pitch, which carry the block's supply pins. In the macro build a second grid drops the straps onto the array's Metal5 rails wherever they cross it (``blocks/regfile/pdn.tcl``).

Running it
----------

``make study`` draws the layouts, runs both flows one after the other from empty folders in ``build/regfile/``, runs ``signoff run signoff/regfile-macro.toml --only decks`` and ``signoff run signoff/regfile-std.toml --only decks``, and only then writes ``doc/study_table.rst`` with ``python3 -m jolatch.study --update-doc``. That script times each routed build in its own OpenSTA session at slow and at fast with the extracted parasitics, and refuses to write the table unless DRC and LVS passed for both. The study runs outside CI. CI runs the script's tests, and a test that fails when the hashes in the committed table no longer match the committed LEF and Liberty of the array or the geometry of its GDS, so the study is run again whenever one of them changes.

Results
-------

.. include:: study_table.rst

The macro build takes 3 % less core and 5 % less cell area than the stdcell build, with half the cells, and both builds meet setup and hold at slow and fast and pass the kit's DRC and LVS. The macro build has the smaller setup slack: its worst path runs from WPH opening the written word at the falling edge of clk, through the array from WPH to Q, to ``rdata``, which must arrive a fifth of the period before the next rising edge. It is this write-through, half a cycle long, that sets the period of the study. At 4 ns it missed by 0.53 ns at slow, so both builds run at 6.5 ns.

Both builds source the usage constraints ``lib/jolatch.sdc``, which derate the array by 1.01 for reads that move both address bits at once. The write phase needs its buffer, which ``blocks/regfile/keep.tcl`` keeps from the flow's buffer removal: the clock gate alone drove WPH in 0.25 ns at slow, past the array's ``max_transition`` of 0.174 ns, and the flow does not repair a clock net. With it the flow's final report finds no slew violation in either build.

The first array, with jl_clkbuf_1 on its write clocks and 33.60 um wide, gave the macro build 4,964 um2 of core (27 % less than the stdcell build), 2,469 um2 of cells and 0.215 ns of setup slack at slow. The present array drives its write clocks with jl_clkbuf_2, which keep their phases at the lines' loads, and is 46.56 um wide, so the macro build's core grew by 32 %. Its Q pins were shortened to the array's edge in the same change, since the flow's global router could not reach the longer ones under the obstruction of the wider array.
