Bit slice and array
===================

A bit slice holds one bit of every word of a register file and the read tree for that bit, in one cell row 3.78 um high. The array stacks one slice for each bit, every second slice flipped so that neighbours share a rail, between a write row at the bottom and a read row at the top. Both are drawn by ``jolatch/slice.py`` and ``jolatch/array.py`` from the library's row cells, and ``make gds`` writes them to ``build/gds``.

Bit slice
---------

From left to right, a slice for N words holds a data buffer of two inverters, then the words' jl_tglatchr_1 latches and the jl_tgsel_1 selectors of the read tree in post-order (two latches, their selector, two more latches, their selector, the selector of both, and so on), then the output inverter. Post-order keeps every link of the tree as short as one subtree, so a slice of 32 words still routes on seven Metal3 tracks. A restoring inverter follows every second stage of the tree, and the output has one or two inverters so that Q equals the stored bit.

The write clocks and read selects run as full-height Metal2 lines over the pins they drive, so that they continue through every slice of an array. A stage of the tree with several selectors has one line for each of them, joined by the array. The data line and the tree's links run on Metal3 inside the slice, and WD and Q are Metal3 pins at the left and right edges.

.. list-table:: Ports of jl_slice4
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - WD
     - input
     - write data for this bit (Metal3, left edge)
   * - WCK[3:0], WCKN[3:0]
     - input
     - complementary write clocks; word w is transparent while WCK[w] is high (Metal2 lines)
   * - RS[1:0], RSN[1:0]
     - input
     - complementary read selects, one pair for each stage (Metal2 lines; RS[0] and RSN[0] have two lines each)
   * - Q
     - output
     - read data, equal to the stored bit of the addressed word (Metal3, right edge)
   * - VDD, VSS
     - inout
     - supply rails on Metal1

.. list-table:: Slices from the generator (``python3 -m jolatch.build``)
   :header-rows: 1

   * - Cell
     - Words
     - Width (um)
     - Judged by
   * - jl_slice2
     - 2
     - 14.88
     - ``signoff/jolatch-sizes.toml``: drawn checks and a write-then-read bench at tt
   * - jl_slice4
     - 4
     - 28.32
     - ``signoff/jolatch.toml``: every check of a block cell, and read_disturb
   * - jl_slice8
     - 8
     - 59.52
     - ``signoff/jolatch-sizes.toml``
   * - jl_slice32
     - 32
     - 230.88
     - ``signoff/jolatch-sizes.toml``

The schematics of the slices of 2, 8 and 32 words are written by ``jolatch.slice`` from the same plan as the layout, never read from it, into ``build/cells``. ``cells/jl_slice4.spice`` is written by hand, and a unit test holds it to the generated one.

Timing view of the slice
~~~~~~~~~~~~~~~~~~~~~~~~

jl_slice4 is in the library's three Liberty files beside the row cells. Its four words are a ``latch_bank`` of four bits (IQ[3:0]), each enabled by its WCK bit with WD as data, and Q is the bit that RS addresses. WCK, WCKN, RS and RSN are buses, as in the Verilog model and the LEF.

You must open one word at a time: at most one WCK bit may be high. Every figure of the view is measured that way, and ``legal`` in ``signoff/jolatch.toml`` says so to signoff. With every word open, the data buffer drives four latches at once and WD to Q rises twice as slowly (745 ps against 381 ps at typ, 0.0186 ns and 1 fF, in the first characterisation run of 2026-12-20), so the view does not cover that use. The array writes one word at a time, since WSEL is one-hot.

.. list-table:: Arcs of jl_slice4
   :header-rows: 1

   * - Arc
     - Kind
     - Condition
     - Side states taken
   * - RS[k] to Q
     - combinational, non_unate
     - none
     - the other address bit at both levels, both directions of RS[k], both edges of Q, the new word open, and for RS[0] the other first-stage selector switching the other way
   * - WD to Q
     - combinational, positive_unate
     - the addressed word is open
     - each of the four words open alone
   * - WCK[w] to Q
     - rising_edge
     - RS addresses word w
     - the other level stored before the opening edge
   * - setup and hold of WD
     - against WCK[w] falling, for each word
     - none
     - RS addressing word w, every other word closed, Q judged 3 ns after the last edge
   * - shortest WCK[w] high pulse
     - min_pulse_width
     - none
     - as setup

A read is slowest when the other selector of the first stage switches the other way, since its link runs beside the path's link on Metal3 and couples to it (0.45 fF in the extraction). At typ, 0.0186 ns and 1 fF, RS[0] to Q falling takes 147 ps in that state and 129 ps when both selectors switch the same way, in signoff's own trials of 2026-12-20. The Liberty gives the slower.

The slice is characterised on the block grid (slews 0.0186, 0.174 and 0.6408 ns, loads 0.001, 0.0234 and 0.108 pF, constraints at 0.0186 and 0.6408 ns), so its inputs allow a slew of at most 0.6408 ns. Q's ``max_capacitance`` is the largest grid load at which its own edges stay within that slew. It is 0.108 pF at typ and fast, and 0.0234 pF at slow, where 0.108 pF gives a 0.657 ns rising edge. The page "Characterisation" describes how the block runs differ from those of the row cells.

.. include:: cells/tables/jl_slice4.rst

Array
-----

jl_array4x8 stacks eight jl_slice4 slices. The write row under them holds, for each word, a kit sg13g2_nand2_1 that gates WPH with WSEL[w] and a clock buffer whose CKN is WCK[w] and whose CKP is WCKN[w]. The read row over them holds a clock buffer for each read-address bit, whose CKP is RS[k] and whose CKN is RSN[k]. A periphery cell moves right until none of its pins has to land on the track of a slice line.

The generator chooses each buffer's drive from the load of its pair of lines. It estimates a line's load as the Metal2 of the line (0.12 fF/um) and a load per slice for each kind of line, which it takes from the extracted array (2.1 fF for WCK, 2.2 fF for WCKN, 3.1 fF for RS and 3.4 fF for RSN beyond their Metal2). It then takes the weakest drive whose ``max_capacitance`` holds the pair's larger load times 1.5 (20 fF for jl_clkbuf_1, 50 fF for jl_clkbuf_2, 100 fF for jl_clkbuf_4), and stops with an error that names the pair when no drive holds it. The margin of 1.5 covers the estimate's error and the skew that unequal loads cost: jl_clkbuf_1 missed the 10 ps skew limit at 17.5 and 20.7 fF, where equal loads of 30 fF held.

After extraction, ``python3 -m jolatch.array_lines`` takes each line's load as the eight slices' Liberty pin capacitance (which holds each slice's own wiring of the line, the largest of the three corners) and the array's wiring of the line beyond the slices', from ``build/extracted/jl_array4x8.spice`` and ``jl_slice4.spice``. It writes ``benches/clkbuf_lines.sp``, in which each buffer drives its own lines. The run of 20 December 2026 gave:

.. list-table::
   :header-rows: 1

   * - Line
     - Extracted (fF)
     - Generator's estimate (fF)
     - Driver
   * - WCK[0] to WCK[3]
     - 19.5 to 23.5
     - 20.4 (-13 to +5 %)
     - jl_clkbuf_2, CKN
   * - WCKN[0] to WCKN[3]
     - 20.5 to 24.6
     - 21.2 (-14 to +4 %)
     - jl_clkbuf_2, CKP
   * - RS[0], RSN[0]
     - 57.1, 61.2
     - 56.9, 61.7 (0 %, +1 %)
     - jl_clkbuf_4
   * - RS[1], RSN[1]
     - 28.0, 26.2
     - 28.4, 30.8 (+1 %, +18 %)
     - jl_clkbuf_2

Every extracted load lies within its driver's ``max_capacitance``, which ``tests/test_array_lines.py`` checks. The clkbuf_lines rows hold duty, skew and crossing for every buffer at typ, slow and fast, with CK slews of a tenth, half and all of the limit below.

The buffers' phases also depend on the slew of CK, so the Liberty limits it (see the clock buffers' datasheets). In the array, RA[k] drives its read buffer's CK directly, so each address pin's ``max_transition`` is its buffer's CK limit at that corner: 0.18, 0.28 and 0.16 ns for RA[0] at typ, slow and fast, and 0.20, 0.24 and 0.17 ns for RA[1]. RA[0] holds less at fast than jl_clkbuf_4 does with equal loads (0.17 ns), because its lines are unequal: at 0.17 ns its skew is 10.94 ps, at 0.16 ns 9.69 ps (``signoff sim signoff/jolatch.toml clkbuf_lines --corner fast``, 20 December 2026). Each word gate drives its write buffer's CK, and ``python3 -m jolatch.array_lines --gates`` measures the gate's edge on the extracted array. With WPH or WSEL moving in 0.174 ns the gate's edges take at most 0.119, 0.176 and 0.099 ns at typ, slow and fast, within jl_clkbuf_2's 0.20, 0.24 and 0.17 ns, and with 0.6408 ns they miss at every corner, so WPH and WSEL have a ``max_transition`` of 0.174 ns. The sg13g2_nand2_2 would have given a sharper edge, but its wider cell left the write row without a free Metal3 track.

The write row is the array's widest part: four kit NAND2 cells and four jl_clkbuf_2 of 19 sites each make the array 46.56 um wide over slices of 28.32 um, where the first array, with jl_clkbuf_1 on the write clocks, was 33.60 um wide. The read selects sit in a row of their own at the top.

.. list-table:: Ports of jl_array4x8
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - WD[7:0]
     - input
     - write data, held from setup before WPH falls until hold after (Metal3, left edge)
   * - WSEL[3:0]
     - input
     - one-hot word select, stable from its setup before WPH rises until its hold after WPH falls (Metal2, bottom edge)
   * - WPH
     - input
     - write phase; the selected word is transparent while it is high (Metal2, bottom edge)
   * - RA[1:0]
     - input
     - read address (Metal2, top edge)
   * - Q[7:0]
     - output
     - read data, combinational from RA and the stored word (Metal3, right edge)
   * - VDD, VSS
     - inout
     - Metal5 rails over every Metal1 rail, joined to Metal4 straps

The array is 46.56 x 37.80 um. Each Q pin is the last 0.5 um of its Metal3 wire at the right edge, because a router reaches a longer pin under the obstruction only through cells without tracks. Its LEF obstructs Metal1 to Metal4 everywhere outside its pins, so a block's router keeps to Metal5 and above over it and reaches the supplies on the Metal5 rails.

Timing view of the array
~~~~~~~~~~~~~~~~~~~~~~~~

jl_array4x8 has Liberty files of its own, ``lib/jl_array4x8_typ_1p20V_25C.lib``, ``..._slow_1p08V_125C.lib`` and ``..._fast_1p32V_m40C.lib``, which you read beside the library's files. WD, WSEL, RA and Q are buses. The words are four ``latch_bank`` groups of eight bits (W0 to W3), word w enabled by ``WPH&WSEL[w]`` with WD as data, and Q[b] is bit b of the word that RA addresses.

You must select one word at a time: at most one WSEL bit may be high. ``legal`` in both configurations that list the array says so to signoff.

.. list-table:: Arcs of jl_array4x8, each for every bit of Q
   :header-rows: 1

   * - Arc
     - Kind
     - Condition
     - Side states taken
   * - RA[k] to Q[b]
     - combinational, non_unate
     - none
     - every word closed (WPH low), each address bit moving alone both ways in both pairs of words, over two sets of words: 55, AA, AA, 55 (each bit's neighbours and the other pair of words switching the other way, the slowest RA[0] reads) and 00, FF, FF, 00 (every bit the same way, the slowest RA[1] reads)
   * - WD[b] to Q[b]
     - combinational, positive_unate
     - WPH high and the addressed word selected
     - each of the four words open, all eight bits moving together both ways
   * - WPH to Q[b]
     - rising_edge
     - the addressed word selected
     - word 2 opened with either level stored in it
   * - WSEL[w] to Q[b]
     - rising_edge
     - WPH high and RA addressing word w
     - word w opened with either level stored in it
   * - setup and hold of WD
     - against WPH falling
     - none
     - each word written in turn with all eight bits moving together, every stored node of the word judged; the setup reads the written word and the hold its neighbour, and the tables take the largest limit of the four words
   * - setup of a rising WSEL[w]
     - against WPH falling (setup_falling, rise_constraint)
     - none
     - word w holding 0 while WD is 1 and RA addresses it: a select that rises by the setup before WPH falls writes the word
   * - hold of a rising WSEL[w]
     - against WPH falling (hold_falling, rise_constraint)
     - none
     - as above with RA on the neighbour: a select that rises after the hold (which is negative) leaves the word's 0
   * - setup of a falling WSEL[w]
     - against WPH rising (setup_rising, fall_constraint)
     - none
     - word w holding 0 while WD is 1, RA on the neighbour: a select that falls by the setup before WPH rises (negative: it may fall a little after) leaves the word's 0
   * - hold of a falling WSEL[w]
     - against WPH falling (hold_falling, fall_constraint)
     - none
     - word w holding 0 while WD is 1 and RA addresses it, WPH high for the Liberty's shortest pulse: a select that falls after the hold still writes the word
   * - shortest WPH high pulse
     - min_pulse_width
     - none
     - 1.5 times the shortest pulse that writes every word both ways, so that a select may fall a little before WPH (see "Write timing of the array")

Every run of an arc times all eight bits of Q at once, each loaded by the grid's capacitance, and gives each bit its own tables. Instead of writing the stored words at the start of every run, the characteriser sets each latch's inner node with ``.ic``, so that a run lasts a few nanoseconds. The page "Characterisation" gives the grid, which is the block grid of the slice.

The timing view is built around the array's vector sequence, which ``python3 -m jolatch.array_vectors`` writes into ``signoff/jl_array4x8-cell.toml``. signoff replays the sequence from power-up and measures only the changes that occur in it, so the characteriser builds each table from exactly the judged changes of the same sequence (``jolatch/arcs.py`` replays it), and a unit test checks both ways round. The sequence has 75 steps:

.. list-table:: The array's vector sequence
   :header-rows: 1

   * - Steps
     - Words
     - What it shows
   * - 1 to 15
     - 55, AA, AA, 55, written with WPH high, not judged
     - RA round the Gray cycle 0, 1, 3, 2, 0 and back, so that each address bit moves alone in both directions and in both pairs of words, with each bit's neighbours and the other pair of words switching the other way: the slowest RA[0] reads
   * - 16 to 30
     - 00, FF, FF, 00
     - the same walk, every bit switching the same way: the slowest RA[1] reads
   * - 31 to 62
     - 00, FF, FF, 00
     - each word in Gray order opened by its WSEL with either level stored, and WD moved both ways while it is open
   * - 63 to 71
     - word 2 rewritten
     - WPH opening word 2 with either level stored
   * - 72 to 75
     - every word 00
     - each address bit both ways with no Q switching, for the address pins' own energy

A step marked ``?`` is not judged, and the change after it is not measured, which keeps the writes that set up each set of words out of the tables. ``python3 -m jolatch.read_states --corner typ`` times RA moves over 16 sets of words (each bit's neighbours the same or the other way, the other pair of words the same way, the other way or the other way in alternate bits). On the extracted array of 20 December 2026 (144 runs, 1,069 s on one core) the sequence's two sets came within 0.4 % of the slowest set for every address bit, edge and bit at 0.174 ns and 23.4 fF.

Characterising the array (``make lib-array``: 180 decks, 7,527 table runs and 336 bisections) took 2,318 s with six workers on 20 December 2026, about 39 minutes, and 213 CPU-minutes of user time, about 3.6 CPU-hours. Since 21 December it has 204 decks and 432 bisections, whose runs take ``reltol=1e-4``, and its 84 constraint decks alone took 3,581 s on seven workers and 6.8 CPU-hours (see "Write timing of the array"); the whole step has not been timed again. signoff's arcs check replays up to 75 steps of the sequence in every trial. Its first turn holds 161, 116 and 177 trials at typ, slow and fast, of 1.2 to 1.9 CPU-minutes each, and one ngspice part of 27 trials outlasted signoff's 30-minute time-out of a tool run, so ``signoff/jolatch-array.toml`` sets ``patience = 3``. CI therefore runs only the lock and Liberty checks of ``signoff/jolatch-array.toml``, and ``make signoff-array`` characterises the array and runs its configuration whole.

The arcs check ran one corner at a time on 20 December 2026 (a copy of ``signoff/jolatch-array.toml`` with one corner, ``--only arcs -j 6``) and passed all 282 items at typ (3,151 s on six cores, 260 CPU-minutes) and at slow (2,340 s, 201 CPU-minutes): the 128 delay and 128 slew items of every arc of every bit (RA[0], RA[1], WD, WPH and each WSEL to each Q, both edges), the energy of every pin, among them the address pins' own energy from the idle stretch (at typ RA[0] 314.2 fJ in the tables against 314 fJ in ngspice, RA[1] 170.4 against 170.5 fJ), 15 pin capacitances and the leakage. The slowest reads are now in the sequence: RA[0] to Q[2] falling at 0.174 ns and 108 fF reads 625.6 ps in the typ table and 605.8 to 625.2 ps over the sequence's states. The run before these tables, on the 42-step sequence, failed 60 of 348 items. A whole run of the configuration earlier that day passed its lock, original, lef, rebuilt, lvs, pex, drc, liberty and logic checks (logic walks the whole sequence at all three corners in 213 s) and was stopped in its arcs check, after 72 of the 116 trials of slow's first turn, when one ngspice part outlasted the time-out. The array's Q pins were shortened after that run, which left its extracted netlist unchanged, and the main configuration's drawn checks pass on the new layout. The whole run of the configuration (``signoff run signoff/jolatch-array.toml`` after ``make lib-array``, started on 20 December 2026 at 22:37 on the views of commit e9f41de) ended in ``SIGNOFF PASS`` after 202 minutes on six cores, which a characterisation of the array shared for most of that time (926 CPU-minutes): lock, lef, original, rebuilt, pex, lvs, drc, liberty (28 items), logic (49) and arcs, 846 of 846 items in 12,150 s. The characterisations of 21 December changed only the constraint and pulse-width tables, which the arcs check does not simulate, and WD's ``max_transition``: outside those groups, the templates and ``max_transition`` the three files are identical to those of the whole run, and the lock, liberty and logic checks pass on them (``signoff run signoff/jolatch-array.toml --only lock,liberty,logic``, 21 December 2026). ``signoff/pending`` lists a whole run on them.

``tests/test_array_energy.py`` also holds each address pin's own energy at typ to a hand figure: C V\ :sup:`2` of the select line that rises, with the load that the clkbuf_lines bench gives (RS on RA rising, RSN on RA falling), plus the internal energy that the buffer's typical Liberty gives for that output's rising edge at that load and the sharpest slew. The hand figure takes only the rising output, CKP on RA rising and CKN on RA falling, and leaves out the table of the output that falls. Each of the buffer's tables holds the whole buffer's energy of its CK edge, measured with that output loaded and the other unloaded, so adding the second output's table would count the buffer twice. The tables lie within 5 % of the hand figure, which the test requires: RA[0] reads 131.5 and 182.7 fJ (rising and falling) against 137.5 and 180.6 fJ by hand, and RA[1] 73.3 and 97.1 fJ against 76.0 and 95.6 fJ, at worst 4.3 % below for RA[0] rising (``python3 -m pytest tests/test_array_energy.py -s``, 20 December 2026). The two edges of each bit differ by more than 25 %, so a swapped pair or a factor of 2 fails the test.

Reads that move both address bits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When RA[1] and RA[0] both move and the two words between hold the old level, Q keeps the old level until both bits have passed the tree, so the read can be slower than either bit's table alone. The read_race bench times this read on the extracted array with real writes, at 0.174 ns and 23.4 fF, for the moves between words 0 and 3 and between words 1 and 2, both ways and for both edges of Q. It divides the slowest read of each bit and edge by the larger of the RA[0] and RA[1] tables at the same point.

The read is slowest when RA[1] trails RA[0] by about the difference of their tables: the second stage of the tree then switches onto a first-stage output that is still moving, and Q comes later than either bit's table from its own edge. The bench read_race_lag (``python3 -m jolatch.read_race``) makes the same eight reads with the words set by ``.ic``, RA[1] trailing RA[0] by 15 lags from 0 to twice the difference of the slowest RA[0] and RA[1] tables, at the grid's sharpest slew with its lightest load and at 0.174 ns and 23.4 fF. For each read it finds the least derate on both tables at which OpenSTA's arrival, the later of each bit's 50 % crossing plus its derated table, reaches Q.

.. list-table:: read_race_lag: the least derate that covers every read, lag, bit and edge (``python3 -m jolatch.read_race --corner CORNER``, 21 December 2026); every worst read is Q[0] rising from word 0 to word 3
   :header-rows: 1

   * - Corner
     - 0.0186 ns, 1 fF
     - 0.174 ns, 23.4 fF
   * - typ
     - 1.0752 (lag 50.0 ps, 14.1 ps past OpenSTA with 1.01)
     - 1.0487 (lag 49.9 ps)
   * - slow
     - 1.0759 (lag 87.6 ps)
     - 1.0504 (lag 90.6 ps)
   * - fast
     - 1.0803 (lag 30.2 ps, 10.1 ps past OpenSTA with 1.01)
     - 1.0504 (lag 31.4 ps)

You must read the array with ``lib/jolatch.sdc`` sourced. Its late derate on every jl_array4x8 (``jolatch_array_derate``, 1.085) covers every read of both benches: reads in which RA[1] moves with RA[0] or trails it by up to twice the difference of their tables, at both points. A read with RA[1] ahead of RA[0] was not run. The rows read_race, read_race_lag_sharp and read_race_lag_loaded fail when a derate that a read needs exceeds it. The derate lengthens every delay arc of the array, because SDC cannot derate one arc of a cell, so the WD, WPH and WSEL to Q arcs carry the same pessimism.

.. list-table:: read_race against the single-input tables (``signoff sim signoff/jolatch.toml read_race --corner CORNER``, 20 December 2026)
   :header-rows: 1

   * - Corner
     - Slowest read
     - Largest ratio to the tables
     - Derate that covers it
   * - typ
     - 427.2 ps (Q[7] falling, word 3 to 0; RA[0] table 432.4 ps)
     - 1.0092 (Q[0] rising, word 3 to 0, 407.0 ps against RA[0]'s 403.3 ps)
     - 1.01
   * - slow
     - 645.0 ps (Q[7] falling, word 3 to 0; RA[0] table 658.2 ps)
     - 0.9961 (Q[0] rising, 609.7 ps against 612.0 ps)
     - none
   * - fast
     - 286.4 ps (Q[7] falling, word 2 to 1; RA[0] table 294.4 ps)
     - 0.9885 (Q[0] rising, 278.9 ps against 282.2 ps)
     - none

The race is close to the single-input tables because RA[0]'s tables take each bit's neighbours and the other pair of words switching the other way, the slowest single-input read, while the race moves every bit the same way. With jl_clkbuf_1 on RS[1], in the first array, the race was up to 1.41 % slower than tables that folded it in.

Write timing of the array
~~~~~~~~~~~~~~~~~~~~~~~~~

With its vector sequence signoff simulates none of the array's setup, hold and pulse-width tables, so the bench array_constraints holds them (``python3 -m jolatch.array_constraints``, and the rows array_CASE and array_CASE_tight of ``signoff/jolatch.toml``). Every word holds AA by ``.ic``, and each case writes 55 into word 1, so that every bit flips, half of them each way, at the Liberty's limit and 30 % past it, with all inputs at 0.0186 ns and again at 0.174 ns, the two slews of the array's constraint grid (0.174 ns is the write pins' ``max_transition``). The case wd_setup_words writes 55 into each of the four words in turn at WD's setup alone, once over AA, where each moving bit's neighbours move the other way, and once over 00, where they stand. After each run every stored node of the four words is judged: at the limit the written word must hold 55 and the others their old byte; 30 % past it at least one bit must end wrong, or the limit is not tight.

.. list-table:: Cases of array_constraints
   :header-rows: 1

   * - Case
     - What moves
     - Liberty limit
     - Word read
   * - wd_setup
     - each WD bit to the new byte, its own setup before WPH falls
     - WD setup_falling, rise or fall by the bit's edge
     - 1
   * - wd_setup_words
     - the same into each word in turn, over AA and over 00, at the limit only
     - WD setup_falling, rise or fall by the bit's edge
     - the written word
   * - wd_hold
     - each WD bit back to the old byte, its own hold after WPH falls
     - WD hold_falling
     - 3
   * - wsel_setup
     - WSEL[1] rising before WPH falls
     - setup_falling, rise_constraint
     - 1
   * - wsel_hold
     - WSEL[2], a second word's select, rising after WPH falls
     - hold_falling, rise_constraint
     - 3
   * - wsel_fall_hold
     - WSEL[1] falling after WPH falls, with WPH high for its shortest pulse
     - hold_falling, fall_constraint
     - 1
   * - wsel_fall_setup
     - WSEL[2], high before, falling before WPH rises
     - setup_rising, fall_constraint
     - 3
   * - wph_pulse
     - WPH high for its shortest pulse
     - min_pulse_width
     - 1

The first run of the bench, on the Liberty of 20 December 2026, found three limits wrong. At typ and 0.0186 ns, WSEL's hold of -0.222 ns let a second word's select that rose then write that word whole, which finding 19 of the design review had foreseen and which a deck written apart from the bench (``tests/cases/array_constraints/wsel_hold_by_hand.sp``) confirmed at -0.220 ns. WD's hold let the written word take the old byte back. Both came from the characteriser's runs, which read the written word: a word that RA addresses carries the read tree's load on its latch, which slows the latch both ways, so it is written later and closes later. At typ and 0.0186 ns, WD's hold for a bit that falls back is 0.019 to 0.029 ns over the four words with the word read (the characterisation of 20 December 2026) and 0.039 to 0.050 ns with its neighbour read (that of 21 December). The Liberty also gave no limit at all for a falling select: nothing kept a second word's select from falling after WPH rose, or the written word's from falling before WPH fell.

The characteriser was mended (page "Characterisation"): a run whose write must finish reads the written word, a run whose write must not happen reads the neighbour, every run is judged on the word's stored nodes, and each select has the two falling limits. Against the shortest pulse that writes, the written word's select must stay up about 0.1 ns after WPH falls at typ, because the word gate closes sooner when both its inputs fall; a bench that gives WPH 0.26 ns and drops the select with it still loses the rising bits. The Liberty therefore states a shortest WPH pulse 1.5 times the shortest that writes, and the falling select's hold is bisected against that width, which lets the select fall about 0.1 ns before WPH at typ. The array was characterised again on 21 December 2026 with ``--reuse``, which took every table run of 20 December again and ran only the 84 constraint decks, about 3.9 CPU-hours over three starts on two to five workers (the Liberty of commit 7d819a5).

On that Liberty the bench found three limits still wrong at the limit. A second word's select that rose at its hold wrote four bits of that word at 0.0186 ns at every corner: the characteriser ran each select with its word at 0 and every WD at 1, while the bench writes 55 over AA, and a select writes the bits that fall sooner. With word 3 read, as in the bench, the deck written apart at the typical limit of -0.1971 ns wrote word 2's falling bits with 55 over AA and the whole word with 00 over FF, and left it alone with FF over 00. At 0.174 ns the select's hold and its setup at WPH rising, and at slow WD's setup, were wrong because STA interpolated between the grid's 0.0186 and 0.6408 ns, and the real limits bend between them (8, 8 and 4 wrong bits at typ, slow and fast for the select, 3 for WD at slow).

The characteriser was mended again: the array's constraint grid has slews of 0.0186 and 0.174 ns, the largest that its write pins take, so WD's ``max_transition`` fell from 0.6408 to 0.174 ns, and each select's runs hold its word at AA with WD at 55. On that Liberty the written word's select, falling at its hold after WPH's shortest pulse, still lost four bits at 0.174 ns at typ and slow. The bisection had been run with ``reltol=1e-3``: the same deck at ``1e-4`` (the bench's value) passes at -0.1944 ns and fails at -0.1977 ns, the limit that ``1e-3`` gave at slow, and the bench with ``--at`` passes at -0.195 ns. The array's constraint runs therefore take ``reltol=1e-4``. The array was characterised again on 21 December 2026 with ``--reuse``: the 84 constraint decks took 3,581 s on seven workers and 6.8 CPU-hours, against 4.1 CPU-hours at ``1e-3``, and every table run was taken again unchanged.

.. list-table:: array_constraints on the present Liberty (``python3 -m jolatch.array_constraints --corner CORNER --workers 4``, 21 December 2026, 44 runs a corner in 123 to 142 s on four workers): wrong bits at the limit / fewest wrong past it, at 0.0186 and 0.174 ns
   :header-rows: 1

   * - Case
     - typ
     - slow
     - fast
   * - wd_setup
     - 0, 0 / 3 and 0, 0 and 0
     - 0, 0 / 3 and 0, 3 and 0
     - 0, 0 / 3 and 0, 0 and 3
   * - wd_setup_words
     - 0, 0
     - 0, 0
     - 0, 0
   * - wd_hold
     - 0, 0 / 0 and 0, 0 and 0
     - 0, 0 / 0 and 0, 0 and 0
     - 0, 0 / 0 and 0, 0 and 1
   * - wsel_setup
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
   * - wsel_hold
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
   * - wsel_fall_hold
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
   * - wsel_fall_setup
     - 0, 0 / 4, 8
     - 0, 0 / 8, 8
     - 0, 0 / 8, 8
   * - wph_pulse
     - 0, 0 / 0, 0
     - 0, 0 / 0, 0
     - 0, 0 / 0, 0

For WD, the figures past the limit are given for the rising and then the falling bits. Every case keeps every word right at the Liberty's limit, at each corner and slew, and wd_setup_words keeps all four words right with 55 over AA and over 00. Every select limit is tight: 30 % past it, four or eight bits end wrong. Three limits are not shown tight, and ``signoff/pending`` lists each: WD's setup and WD's hold, whose 30 % moves the edge by only 2 to 33 ps, and WPH's pulse, which is 1.5 times the shortest that writes by design. Each errs on the safe side. WD's rising setup is bisected with the neighbours moving against the bit at the same instant, while the bench moves them at their own, later, limit, so at 0.174 ns the rising bits are still written 30 % past it at typ and fast. The deck written apart gives the typical select hold of the present Liberty, -0.1908 ns, a second simulation: with word 3 read it leaves word 2 alone at that hold with 55 over AA, FF over 00 and 00 over FF, and 30 % past it writes the word (``python3 -m pytest tests/test_array_constraints.py -k deck_by_hand -s``, 21 December 2026).

A block built from kit cells meets the select limits. ``tests/cases/write_port/`` holds the study's write scheme as a netlist (``sg13g2_lgcp_1`` gating the clock into WPH, an ``sg13g2_dllrq_1`` open while the clock is low for each WSEL, ``sg13g2_dfrbpq_1`` for WD) and an OpenSTA script, which ``tests/test_array_constraints.py`` runs at fast and slow with the kit's Liberty, the array's and ``lib/jolatch.sdc`` (4 ns clock, 0.05 ns input slews). With the present Liberty the worst hold slack into any WSEL pin is 0.175 ns at fast and 0.419 ns at slow, and the worst setup slack 2.02 ns and 2.07 ns (``python3 -m pytest tests/test_array_constraints.py -k write_port -s``, 21 December 2026). That hold slack is more than ten times the largest error of the select's hold that the bench found at fast on the Liberty of commit 7d819a5 (15 ps). So the write row needs no clock gate per word. The margin rests on the kit's Liberty for its latches, which misses its extracted cells by 6 to 13 % on some delays; the slacks are larger than 13 % of those cells' delays.

Where the bits of Q differ, the table below gives the slowest bit, and the smallest ``max_capacitance``.

.. include:: cells/tables/jl_array4x8.rst

Results
-------

.. list-table:: Rows of the sign-off (``signoff run signoff/jolatch.toml`` and ``signoff/jolatch-skew.toml``, 2026-12-20)
   :header-rows: 1

   * - Row
     - Bench
     - Result
   * - paper_words
     - write the words D1 to D4 of the multiplexer paper into words 0 to 3 and read them back column by column (``benches/paper_words.sp``, written by ``python3 -m jolatch.paper_bench``)
     - 0 errors at typ, slow and fast and at the six skew corners; the 32 bits read 0000 0111 0110 0000 1011 1000 1001 1001
   * - read_disturb
     - 1000 alternating reads of a stored 0 and a stored 1 in jl_slice4 (``benches/read_disturb.sp``)
     - no word flips and both last reads right, at typ, slow and fast and at the six skew corners
   * - read_race
     - RA[1] and RA[0] at once with the words between holding the old level, at 0.174 ns and 23.4 fF (``benches/read_race.sp``); the slowest read of every bit and edge against the larger of the RA[0] and RA[1] tables
     - largest ratio 1.0092 at typ, 0.9961 at slow and 0.9885 at fast (``signoff sim``, 20 December 2026); the row's limit is the derate of ``lib/jolatch.sdc``, 1.085
   * - read_race_lag_sharp, read_race_lag_loaded
     - the same reads with RA[1] trailing RA[0] by 15 lags, at 0.0186 ns with 1 fF and at 0.174 ns with 23.4 fF, words set by ``.ic`` (``python3 -m jolatch.read_race``, in ``signoff/jolatch-array.toml``)
     - least derate that covers every read 1.0803 at worst (fast, 0.0186 ns), against the derate of ``lib/jolatch.sdc``, 1.085 (21 December 2026); see "Reads that move both address bits"
   * - array_CASE, array_CASE_tight
     - seven write races at the Liberty's setup, hold and pulse-width limits and 30 % past them, every stored bit judged (``python3 -m jolatch.array_constraints``)
     - every case keeps every word right at the limit at typ, slow and fast and at both slews; WD's setup and hold and WPH's pulse are not shown tight (21 December 2026); see "Write timing of the array" and ``signoff/pending``

Of the other sizes, the write row of 8 x 4 runs out of Metal3 tracks and the RS[0] pair of 4 x 16 is beyond jl_clkbuf_4 with the drive margin, which ``signoff/pending`` lists as open.
