Design review
=============

The first plan for jolatch stored every bit of a slice in the 4T latch and drove the slice's data line return-to-zero. That plan was examined in a single round by reading it against the project's requirements alone. Three separate reviews each searched the whole design for one kind of failure: ordinary operation, limits and mode changes, and budgets. Because the plan gave no device sizes, each review chose first-cut sizes of its own and worked its cases by hand and in small ngspice decks on the IHP SG13G2 models. No layout was built, and neither signoff nor the flow was run, so every figure below comes from those calculations and decks and not from the library's cells.

The architecture is the plan with the fixes applied. When you change a cell or a step that a finding touches, the last column tells you which bench or run must still pass.

Findings
--------

Where the coverage belongs to a later part of the project, the row gives the key of the open item in ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 32 24 18

   * - #
     - Finding
     - Severity
     - Failing case as worked by the review
     - Fix
     - Covered by
   * - 1
     - A stored 0 in the 4T latch is lost while its data input is held high.
     - high
     - At ff, 1.32 V, 125 C with the clock low and D high, the inner node leaks up and the latch flips after 1.5 to 2.9 us (4.4 us with a 2 um restorer). At sf, 125 C it flips after 5 to 11 us. A write clock slower than about 300 kHz, or a clock stopped with the write phase high, corrupts the words that are not being written.
     - The slice stores each bit in jl_tglatchr_1, which is static and restores both levels. jl_latch4t_1 remains a row cell for clocked pipelines, with its minimum clock rate stated.
     - latch4t_fmin over 30 samples at every corner at 125 C in ``signoff/jolatch.toml`` and at the hot skew corners in ``signoff/jolatch-skew.toml``, and retention for jl_tglatchr_1 in the skew configuration
   * - 2
     - Retention of a 0 with the data line low depends on mismatch.
     - high
     - At ss, 1.08 V, 125 C with a 0.15/4 um restorer, the inner node sits at 52 mV nominally. With the pass NMOS at +3 sigma (16.7 mV sigma from the kit's mismatch data) and the restorer at -3 sigma, it rises to 1.08 V within 1 ms. At sf, 125 C with a 2 um restorer, a 1 sigma shift already flips it. An array of 2048 bits needs a margin of about 4.5 sigma.
     - Static storage in the slice, as for finding 1. The stated minimum clock rate of the 4T latch is the worst over 30 mismatch samples.
     - retention over 30 samples at every skew corner, and latch4t_fmin over 30 samples
   * - 3
     - The 4T latch cannot write a 1 in time when cold.
     - high
     - At ss, 1.08 V, -40 C the inner node reaches 0.55 V after 1 ns against a switching point of 0.51 V, and a 2 ns write pulse fails with the node stuck at 0.48 V. The shortest pulse that writes a 1 is 0.8 ns at ss, 125 C but 4 ns at ss, -40 C and 2.5 ns at sf, -40 C, so the pulse width in the slow Liberty would be about five times too short at those corners.
     - The skew corners ss_cold and sf_cold are added, and the 4T latch is sized there with its shortest write pulse stated (the architecture, section "Corners"). The slice writes through a transmission gate, which passes a full 1 at every corner.
     - The first sizing is done on the schematic by the sizing bench (the page "First sizing of jl_latch4t_1", run with ``python3 -m jolatch.sizing``). The row latch4t_write1 runs on extracted netlists at ss_cold and sf_cold in the skew configuration, and it passes there after the NMOS devices were lengthened to 0.50 um (0.358 ns at ss_cold against 0.405 ns). Its limit is twice the slow Liberty's shortest CLK pulse, and the resize raised that pulse too, so the limit moved from 0.349 to 0.405 ns with it. paper_words runs in the skew configuration too and reads every bit right at all six corners.
   * - 4
     - Repeated reads through the selector tree flip a stored 0 in the 4T latch.
     - high
     - With reads alternating between a stored 0 and a stored 1 every 1 ns, charge sharing pulls QN of the 0 down to 0.75 to 0.83 V on each read. The restorer then conducts, and the latch flips after about 108 reads at sf, 125 C and about 525 reads at tt, 25 C.
     - The storage in the slice drives the tree from a strong inverter and holds its node with a feedback inverter.
     - read_disturb with 1000 reads at typ, slow and fast in the main configuration and at the six skew corners
   * - 5
     - The CI time budget is broken.
     - high
     - One 6 ns run of the 4x8 array schematic (368 devices) takes 7.7 to 9.5 s. RA to Q on a 7 x 7 grid at three corners is 1,176 runs, about 83 min on 2 cores, while the whole characterisation step was given 12 min. The row cells alone need about 2,940 delay runs (16 min on 2 cores), and signoff's own re-simulation of the array is estimated at about 27 min on 2 cores.
     - One ngspice process computes a whole table. Block cells use a 3 x 3 grid and time all Q bits in one run. Every step prints its run count and wall time. The register-file study leaves CI for ``make study``, and a hash test keeps its committed table current.
     - The CI wall time on 2 cores, measured and reported in each issue's closing note, and the study's hash test (``plan:study:regfile``)
   * - 6
     - The skew-corner configuration does not run in CI.
     - medium
     - A 0.15/0.5 um restorer holds a 0 at tt, ss and ff at 125 C but flips at sf, 1.2 V, 125 C. That restorer would pass every check that gates CI.
     - CI runs ``signoff/jolatch-skew.toml`` whole, with the supply given for each of its corners.
     - The whole run of ``signoff/jolatch-skew.toml`` in ``make test``, which CI runs
   * - 7
     - The clock-buffer bench uses a quarter of the real load.
     - medium
     - RS[0] of the 4x8 array drives 16 selectors and about 34 um of Metal2 (about 30 fF). A buffer that meets 10 ps skew with four selector loads gives 23 to 44 ps at the real load (ss), with slews of 166 to 190 ps. At 32 x 64 a single line would carry about 1.9 pF.
     - clkbuf_phase runs at every load up to the cell's max_capacitance and at the extracted array lines. The buffer comes in three drives (jl_clkbuf_1, jl_clkbuf_2, jl_clkbuf_4), and a unit test fails when a line's load exceeds its driver's max_capacitance.
     - clkbuf_phase at every load up to each drive's max_capacitance (20 fF for jl_clkbuf_1, 50 fF for jl_clkbuf_2, 100 fF for jl_clkbuf_4) and with CK slews of a tenth, half and all of each corner's max_transition of CK, which ``python3 -m jolatch.clkbuf_slew`` sets at the largest slew that holds in 0.01 ns steps. The rows clkbuf_lines_duty, clkbuf_lines_skew and clkbuf_lines_crossing run each of the array's clock buffers with its own lines' extracted loads (``python3 -m jolatch.array_lines``), and ``tests/test_array_lines.py`` fails when an extracted load exceeds its driver's max_capacitance. The generator chooses each pair's drive so that its larger load times 1.5 lies within the drive's max_capacitance, which puts jl_clkbuf_2 on the write clocks and RS[1] and jl_clkbuf_4 on RS[0]; every pair then holds the three rows at typ, slow and fast (``signoff sim signoff/jolatch.toml clkbuf_lines``, 20 December 2026). jl_clkbuf_4 was resized on its extracted layout (the page "Resize of jl_clkbuf_4 on its extracted layout")
   * - 8
     - The register-file study does not fit the macro with the platform's defaults.
     - medium
     - The platform's macro halo of 40 um makes the 21 x 34 um array take about 110 x 114 um, against about 2,800 um2 of core for the build with standard cells only. The platform's power grid has no macro grid and cannot reach Metal4 straps, so the macro would be left unpowered.
     - Both builds set the halo to the array's real keep-out. Metal5 supply rails run over the array where the block's grid reaches them. Both builds must be DRC and LVS clean before the table is written (the architecture, section "Blocks").
     - The study's report, whose table gives DRC, LVS, halo and areas (``plan:study:regfile``)
   * - 9
     - The Liberty capacitance of a pass input leaves out the load behind the gate.
     - low
     - A kit inv_1 driving jl_tgsel_1 takes 81 ps in ngspice against 68 ps in OpenSTA at tt and 10 fF, and 196 ps against 146 ps at ss and 20 fF. OpenSTA is therefore 17 to 25% optimistic.
     - The max_capacitance of Y is set so that this path is within 10% of ngspice or pessimistic.
     - Replaced in the second round (findings 11 to 13): no limit on Y meets the bar, so ``lib/jolatch.sdc`` carries a late derate of 1.75, and the rows pass_sta_inputs and pass_sta_chains of ``signoff/jolatch.toml`` judge every pass input and the mux41 chains with it at every corner; they pass (the page "The pass_sta bench and the usage constraints")
   * - 10
     - A planted fault is seen only if its layout is drawn again.
     - low
     - A patch to a PCell leaves the built GDS unchanged unless the layout is rebuilt. The selector with swapped phases is the original cell with A0 and A1 exchanged, so LVS sees it only through its port names, while the logic check catches it.
     - Every fault is drawn again before it is judged, and tgsel_swapped_phases is required to fail the logic check.
     - The ``[[fault]]`` entries latch4t_inner_cut and tgsel_swapped_phases in ``signoff/jolatch.toml``, each with ``build = "make gds"``

Second round
------------

After the first measurements the plan changed: finding 9's fix (a smaller output limit) could not work, the array got two periphery rows, and a probe found the 4T latch undecided at ss, 1.08 V, -40 C for CLK pulses that the slow Liberty allows. In a second round the changed plan was read against the requirements, and its cases were worked on the extracted cells with OpenSTA 3.1. Benches of the project now check those cases: the rows pass_sta_inputs and pass_sta_chains of ``signoff/jolatch.toml`` time every pass input and the mux41 chains at typ, slow and fast (findings 11 and 13), the row latch4t_cold_pulse of ``signoff/jolatch-skew.toml`` writes with the shortest pulse that the views allow at ss_cold and sf_cold (finding 15), and the README's CI table gives pass_sta's measured share of CI's time on two cores (finding 14). Finding 12 removed a part of the plan and needs no check. The last column gives what the project built for each.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 32 24 18

   * - #
     - Finding
     - Severity
     - Failing case as worked by the review
     - Fix
     - Covered by
   * - 11
     - A conducting-gate pin capacitance and a smaller output limit cannot both fit.
     - high
     - A0's charge over swing is 4.8 fF conducting, so signoff accepts at most 6.4 fF; with it, pass_sta holds only to 7 fF at typ and 5 fF at fast. A limit of 5 fF on Y is less than the D pin of jl_tglatchr_1 and jl_latch4t_1.
     - Usage constraints (an SDC file) with a late derate on pass-input paths, sized from pass_sta.
     - ``lib/jolatch.sdc`` (derate 1.75) and the row pass_sta_inputs, which passes at typ, slow and fast
   * - 12
     - CCS receiver capacitance does nothing here.
     - high
     - Receiver groups on the A0 and A1 arcs leave OpenSTA 3.1's path delay unchanged to 0.1 ps, since the kit's Liberty has no output current tables.
     - Removed from the plan.
     - none needed
   * - 13
     - The chain latch, selector, latch fails where the one-cell bench passes.
     - high
     - jl_latch4t_1 QN, selector A0, Y to a transparent jl_tglatch_1 D: OpenSTA 23 to 29 % low at every corner; Y's slew read about 30 % fast.
     - pass_sta judges whole mux41 chains, and the derate is sized at the worst path.
     - the row pass_sta_chains (26 to 36 % low without the constraints, 12 to 28 % long with them)
   * - 14
     - The widened pass_sta would break the CI budget.
     - medium
     - 20 driver and input pairs with loads in 1 fF steps: about 17,900 runs, at least 40 min on 2 cores.
     - Only the loads that reach the driver, on the kit's 7-point grid; pass_sta gets its own CI budget line.
     - 144 measurements a corner in two decks, about 75 s a corner on one core; the README gives its CI line
   * - 15
     - A cold-write row judged at the slow Liberty's pulse can never close.
     - medium
     - The slow Liberty's min_pulse_width is 0.203 ns; the cold write needs 0.358 ns at ss_cold and 0.270 ns at sf_cold.
     - The usage constraints set the cold pulse on jl_latch4t_1's CLK, and a skew row writes with the shortest pulse that the views allow.
     - ``set_min_pulse_width -high 0.50`` in ``lib/jolatch.sdc`` and the row latch4t_cold_pulse (QN settled in 0.64 ns at ss_cold and 0.15 ns at sf_cold with an ideal CLK and nominal devices; 20 ns, not settled, with the Liberty's 0.203 ns alone)

Third round
-----------

The plan was changed for the second release (arrays of other sizes, ROM and CAM), for the array's timing view and for the study's write scheme. In a third round the changed plan and the project's measured figures were read against the requirements, and the cases were worked by hand, from the kit's Liberty and with one ngspice deck of a match line with first-cut sizes. Findings 16, 18 and 20 concern parts that are not built yet, so the last column gives the key of the open item in ``signoff/pending`` that holds each.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 32 24 18

   * - #
     - Finding
     - Severity
     - Failing case as worked by the review
     - Fix
     - Covered by
   * - 16
     - MATCH pulses high on every differing word when a search starts.
     - high
     - With one differing bit the output stage sees SRCH high while the precharged line is still high: MATCH pulses full swing for 0.66 ns at ss, 1.08 V, -40 C, so a SRCH to MATCH arc would be about 0.65 ns optimistic.
     - The CAM's output is MISS[w], low during precharge and rising only during a search; a match is MISS low at the end of the search.
     - not built: ``plan:cam:cells`` and ``plan:cam:cam_match``
   * - 17
     - The second release breaks the CI budget.
     - high
     - The sizes configuration would hold about 16,000 transistors; one write-then-read of the extracted 32 x 32 takes 4 to 5 minutes, and five new row cells nearly double characterisation and the main sign-off.
     - Every new item is timed on two cores before it enters CI; larger simulations run outside CI, each a row of ``signoff/pending`` with its measured time.
     - the README's CI table, measured on two cores in every issue; the array's whole run is outside CI (``plan:ci:jolatch-array``)
   * - 18
     - At 32 words the read selects exceed every drive.
     - high
     - Each selector adds about 3.5 fF to its select line: a 32-word slice puts about 55 fF on RS[0], a 16-slice bank of 32 x 32 about 0.9 pF against jl_clkbuf_4's 100 fF.
     - Banks sized from the load per slice, local first-stage buffers from 16 words, every extracted line within its driver's ``max_capacitance``.
     - not built: ``plan:array:sizes``, ``plan:array:array_sizes`` and ``plan:cell:jl_clkbuf_8``
   * - 19
     - The write select races WPH's falling edge, and the Liberty's WSEL hold is not tested.
     - medium
     - In the study's scheme the next word's select reaches the array about 0.08 ns after WPH falls at fast, and the Liberty's WSEL hold of -0.45 ns let STA pass a select that rises before the end of a pulse that writes.
     - The bench array_constraints moves the written word's and a second word's select at both WPH edges, at each limit and 30 % past it, and judges every word; the Liberty's WSEL limits follow it. A block of kit latches meets them at fast, so the write row has no clock gate per word.
     - the rows array_CASE and array_CASE_tight of ``signoff/jolatch.toml`` at typ, slow and fast, in CI: every word right at every limit, every select limit tight (21 December 2026); ``tests/cases/write_port/`` with OpenSTA: WSEL hold slack 0.175 ns at fast
   * - 20
     - Nothing checks the CAM's constraints.
     - medium
     - A key bit that makes a matching word differ for 0.25 ns after SRCH rises discharges that word's line to half VDD in 0.22 ns at ff, 125 C, and the keeper cannot restore it.
     - array_constraints also holds SK's setup and hold around SRCH and both SRCH pulse widths.
     - not built: ``plan:cam:array_constraints``

Faults found since
------------------

The project's own benches and probes found these faults after the third round. Each row gives the case that failed and the check that now holds it.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 32 24 18

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 21
     - WD's setup was bisected with every bit moving together.
     - high
     - 55 over AA into word 0 lost three rising bits at the Liberty's limit at typ, slow and fast.
     - Setup also bisected with neighbours standing and moving against.
     - the row array_wd_setup_words
   * - 22
     - Leakage states were lost at the operating point.
     - medium
     - Every word of jl_array4x8 fell to 0 at typ and slow; jl_tglatch_1's node went to mid-rail.
     - Stored nodes read back; lost states held by a transient.
     - ``tests/test_characterise.py``
   * - 23
     - Reads with RA[1] trailing RA[0] outran the array's derate.
     - medium
     - At fast, 0.0186 ns and 1 fF, Q came 10.1 ps after OpenSTA with the derate of 1.01.
     - Derate 1.085, sized over 15 lags at two points.
     - the rows read_race_lag_sharp and read_race_lag_loaded
   * - 24
     - Documents claimed more than their runs held.
     - low
     - Lowest clock rates, jl_clkbuf_2's unequal loads and the cold pulse's settling went beyond the conditions run.
     - Each claim narrowed to its run.
     - none needed

Found sound
-----------

The reviews found the following parts of the first plan sound.

* The dynamic TG latch holds its state for about 330 to 420 ns at ff, 1.32 V, 125 C. That is a minimum clock rate of about 1.2 to 1.5 MHz, inside the 25 MHz limit.
* The 4T latch writes a 1 at ss, 125 C, where its inner node reaches 0.62 V after 1 ns against a threshold of 0.49 V.
* Cutting the inner node of the 4T latch on either side of the restorer leaves QN stuck, and ngspice still converges, so the logic check catches the fault without a crash.
