Using jl_array4x8 in your block
===============================

jl_array4x8 is a hard block of four 8-bit words with one write port and one read port. You place it as a macro in an OpenROAD-flow-scripts design on the ihp-sg13g2 platform, feed its write port from a few kit cells, and read it combinationally. Every snippet on this page is included from ``blocks/regfile``, the register file of the page "Register-file study", which is built this way and passes the kit's DRC and LVS.

.. list-table:: Ports of jl_array4x8
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - WD[7:0]
     - input
     - data of the write
   * - WSEL[3:0]
     - input
     - one-hot word select of the write
   * - WPH
     - input
     - write phase: word w is transparent while WPH and WSEL[w] are high, and stores WD when WPH falls
   * - RA[1:0]
     - input
     - read address
   * - Q[7:0]
     - output
     - the word that RA addresses; a word that is being written shows WD

Views
-----

Give the flow the array's LEF, its GDS, which ``make gds`` writes into ``build/gds``, and its Liberty at each corner that the flow times. The study's macro build adds them in ``blocks/regfile/macro.mk``:

.. include:: ../blocks/regfile/macro.mk
   :literal:
   :start-after: export VERILOG_DEFINES = -DJOLATCH_ARRAY
   :end-before: export MACRO_PLACEMENT_TCL

For Verilog simulation, compile ``cells/jl_array4x8.v``, whose specify block holds the typical Liberty's delays and checks.

Usage constraints
-----------------

Source ``lib/jolatch.sdc`` after your clocks are made. Among other things it derates the array's delays for reads in which RA[1] moves with RA[0] or trails it (page "Bit slice and array"). ``blocks/regfile/regfile.sdc`` ends with:

.. include:: ../blocks/regfile/regfile.sdc
   :literal:
   :start-after: # Apply the library's usage constraints

The path comes from an environment variable because the flow copies the SDC into its results.

Halo and placement
------------------

The array's LEF obstructs Metal1 to Metal4 inside its outline, and a cell row may start right outside it, so a halo of one row (3.78 um) is enough. The platform's default of 40 um wastes area around a block this small. ``blocks/regfile/common.mk`` sets:

.. include:: ../blocks/regfile/common.mk
   :literal:
   :start-after: # Size both cores by utilisation
   :end-before: # Repair at the slow

The study places the array in the core's lower left corner, so that no row beside it is left too narrow for a power strap (``blocks/regfile/place_macro.tcl``).

Power grid
----------

The array has its VDD and VSS rails on Metal5. Your grid must reach them from above: join TopMetal1 straps to the rails with a macro grid, as ``blocks/regfile/pdn.tcl`` does:

.. include:: ../blocks/regfile/pdn.tcl
   :literal:
   :start-after: # Drop the straps onto the array's Metal5 rails where they cross it

Write scheme
------------

Write in the high half of the clock cycle. WPH is the clock gated by the write enable (sg13g2_lgcp_1), so the word opens at the rising edge that samples the write and closes at the falling edge. WD comes from flip-flops launched at the same rising edge into the open word, which gives WD half a cycle of setup before WPH falls and half a cycle of hold after it. Each WSEL comes from a latch that is open while the clock is low (sg13g2_dllrq_1), so it holds still for the whole high phase. A word written at one rising edge reads back before the next.

.. include:: ../blocks/regfile/regfile.v
   :literal:
   :start-after: `ifdef JOLATCH_ARRAY
   :end-before: `else

Keep the buffer on WPH. The clock gate alone drives WPH in 0.25 ns at slow, past the pin's ``max_transition`` of 0.174 ns, and the flow neither repairs a clock net nor keeps the buffer unless told to (``blocks/regfile/keep.tcl`` makes it ``dont_touch``). WD and WSEL also take at most 0.174 ns, which the flow's repair sees in the Liberty.

The select latches open at the falling edge that closes the word, so a second word's select can rise just after WPH falls. The array's Liberty holds that race in WSEL's hold (rise_constraint of hold_falling), which the bench array_constraints checks on the extracted array (page "Bit slice and array", section "Write timing of the array"). Built this way from kit cells, the write port has a WSEL hold slack of 0.175 ns at fast (``tests/cases/write_port/``). If you drive WSEL another way, make sure that STA sees the path, and do not let WSEL or WD move while WPH is high except as the Liberty's setup, hold and pulse-width limits allow.

Read
----

RA to Q is combinational. Each address pin drives one of the array's clock buffers directly, so its ``max_transition`` is that buffer's CK limit, 0.16 to 0.28 ns by pin and corner. Drive RA from a flip-flop or a buffer close to the array.
