Benches
=======

The library's own benches are plain ngspice decks in ``benches/``. Each starts with a title line, instantiates the cells by name, feeds them from ``{vdd}`` and prints its figures as ``name = value``. signoff runs them on the netlists that ``signoff extract`` writes, with the models, temperature, supply and mismatch seed of each corner, and judges the ``[[spec]]`` rows of ``signoff/jolatch.toml`` and ``signoff/jolatch-skew.toml``. Where a figure needs more than a measurement, the deck prints its raw results and ``python3 -m jolatch.benches BENCH``, run by signoff as the bench's ``post`` step, reads them from ``run.log`` and prints the figure. That step exits with an error when a line is missing, printed twice or not a number, so the run fails.

The benches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 16 14

   * - Bench
     - Cell
     - What it does
     - Figures
     - Rows
   * - tglatch_hold
     - jl_tglatch_1
     - Writes a 0 and a 1 with CLK high, closes the latch at 1 ns and moves D to the other level. The run is lengthened by decades (1 us to 1 ms, each with steps of a thousandth of its length) until a latch lets QN leave 10 % of its rail, which fixes the shortest hold. The hold ends at the last step inside the band.
     - ``hold_ns``, ``fmin_mhz`` = 1 / (2 hold), ``bound`` = 1 where no latch lost its level within 1 ms
     - tglatch_fmin
   * - latch4t_hold
     - jl_latch4t_1
     - The same, with a third copy that keeps a stored 0 with D low, since mismatch can lose that state too.
     - as tglatch_hold
     - latch4t_fmin
   * - latch4t_write1
     - jl_latch4t_1
     - Stores a 0, raises D through a kit sg13g2_inv_1 and bisects the 50 % width of one CLK pulse (edges of 0.031 ns, the Liberty's sharpest slew) from 8 ns down, in 13 trials to about 2 ps. A trial writes when QN is within 10 % of VSS 3 ns after the pulse, as the Liberty's pulse width is judged. The post step replays the bisection.
     - ``pulse_ns``, or ``written`` = 0 and no pulse where 8 ns does not write
     - latch4t_write1
   * - retention
     - jl_tglatchr_1
     - Holds a 0 and a 1 against D at the other level, once in DC and once for 1 ms after a write. In DC a source pins X to the stored level and a DC sweep lets it go in 20 steps.
     - ``droop_pct``, the furthest move of QN from its rail as a share of VDD, and ``lost``, the cases past 10 %
     - retention
   * - clkbuf_phase
     - jl_clkbuf_1, jl_clkbuf_2, jl_clkbuf_4
     - Runs each cell's CK at 250 MHz (the rate at which the demultiplexer paper shows the buffer) with 20 to 80 % edges of ``{ckshare}`` times the cell's CK ``max_transition`` at that corner, which the deck tells by the supply, loads CKP and CKN each with ``{cload}``, and reads the third cycle. A cell's figures are printed only where the load is within its ``max_capacitance``.
     - ``duty_pct`` of CKP and CKN, ``skew_ps`` of both edges, ``crossing_pct`` of both edges, each for every cell that the point is judged for
     - clkbuf_duty, clkbuf_skew, clkbuf_crossing
   * - clkbuf_lines
     - jl_clkbuf_2, jl_clkbuf_4
     - The same clock and reading, for each of jl_array4x8's six clock buffers, with CKP and CKN each loaded by its own line's extracted load and CK at ``{ckshare}`` times the buffer's CK limit (for a read buffer, its address pin's ``max_transition``). ``python3 -m jolatch.array_lines`` writes the deck from the extracted array and slice, and signoff's ``rebuilt`` check holds it to them.
     - ``duty_pct``, ``skew_ps`` and ``crossing_pct`` of each buffer, as clkbuf_phase
     - clkbuf_lines_duty, clkbuf_lines_skew, clkbuf_lines_crossing
   * - read_race
     - jl_array4x8
     - Moves RA[1] and RA[0] with the same ramp (0.174 ns slew, 23.4 fF on every Q) between words 0 and 3 and between words 1 and 2, both ways and for both edges of Q, eight reads in all. Before each read, two real writes leave the new word at the new level and the other three at the old level, so Q moves only once both address bits have passed. Each read is timed from the common 50 % crossing of the address bits. The post step takes the slowest read of each bit and edge and divides it by the larger of the RA[0] and RA[1] tables of the array's Liberty at the same point, interpolated where the point is off the grid.
     - ``worst_ps``, the slowest read; ``derate``, the largest ratio over the eight bits and both edges; ``excess_pct``, that ratio less one in percent; ``table_ps``, the table at that ratio
     - read_race
   * - read_race_lag
     - jl_array4x8
     - A command in ``signoff/jolatch-array.toml``: ``python3 -m jolatch.read_race --signoff`` makes the eight reads of read_race with RA[1] trailing RA[0] by 15 lags from 0 to twice the difference of the slowest RA[0] and RA[1] tables, densest around that difference, with RA at 0.0186 ns and 1 fF on every Q and again at 0.174 ns and 23.4 fF. The words are set by ``.ic``, the new word at the new level and the other three at the old. For each read, lag and bit it takes the least derate at which OpenSTA's arrival, the later of each address bit's 50 % crossing plus its derated table at that slew and load, reaches Q's 50 % crossing.
     - ``sharp_derate`` and ``loaded_derate``, the largest of those derates at each point; ``sharp_late_ps`` and ``loaded_late_ps``, how far that read's Q comes after OpenSTA's arrival with the derate of ``lib/jolatch.sdc``
     - read_race_lag_sharp, read_race_lag_loaded
   * - array_constraints
     - jl_array4x8
     - A command, not a deck: ``python3 -m jolatch.array_constraints --signoff`` reads the array's Liberty at one corner and runs seven write races on the extracted array, each at the Liberty's limit and 30 % past it, at the two slews of its constraint grid (0.0186 ns, and 0.174 ns, the write pins' ``max_transition``): WD's setup and hold against WPH falling, the written word's select rising before and falling after WPH falls, a second word's select rising after WPH falls and falling before WPH rises, and WPH's shortest pulse. Every word holds AA by ``.ic`` and the case writes 55 into word 1, so each bit flips, both ways; a case whose write must finish reads word 1, one whose write must not happen reads word 3. The case wd_setup_words writes 55 over AA and over 00 into each of the four words in turn, reading that word, at WD's setup alone; its run for word 1 over AA is wd_setup's deck at the limit, so that deck runs once for both. Each stored node is judged 1.5 ns after the last edge, within a tenth of VDD of its level (page "Bit slice and array", "Write timing of the array"). With ``--case wd_hold_words`` the command also moves WD back to AA, 00 and FF at its hold after writing 55 into each word, reading the word's neighbour; no row counts those runs.
     - ``CASE_limit_wrong_bits``, the stored bits of the four words that end wrong at the limits, summed over both slews (and over the words and old bytes of wd_setup_words); ``CASE_past_wrong_bits``, the fewest that end wrong 30 % past them, over both slews and both edges of WD
     - array_CASE, array_CASE_tight
   * - latch4t_cold_pulse
     - jl_latch4t_1
     - Stores a 0, raises D through a kit sg13g2_inv_1 and gives one CLK pulse of the shortest width that the views allow: the larger of the slow Liberty's min_pulse_width at the sharpest slew and ``lib/jolatch.sdc``'s cold pulse. ``python3 -m jolatch.cold_pulse`` writes the deck from those two files, and signoff's ``rebuilt`` check holds it to them.
     - ``pulse_ns``, and ``settle_ns``, the time from the pulse's 50 % fall until QN last enters 10 % of VSS, or 20 where QN has not settled 20 ns after the pulse
     - latch4t_cold_pulse
   * - pass_sta
     - jl_tgsel_1 and the three latches
     - A command, not a deck: ``python3 -m jolatch.pass_sta --signoff`` times 64 paths into and through the pass inputs in OpenSTA (Liberty and ``lib/jolatch.sdc``) and in ngspice, at one corner (the page "The pass_sta bench and the usage constraints").
     - ``inputs_error_pct`` and ``chains_error_pct``, the most optimistic gap of OpenSTA below ngspice
     - pass_sta_inputs, pass_sta_chains

The rows and their corners are these.

.. list-table::
   :header-rows: 1
   :widths: 16 20 14 50

   * - Row
     - Configuration
     - Limit
     - Corners and samples
   * - tglatch_fmin
     - jolatch (locked), jolatch-skew
     - at most 25 MHz
     - typ, slow and fast at 125 C in jolatch, and every skew corner
   * - latch4t_fmin
     - jolatch, jolatch-skew
     - at most 5 MHz
     - 30 samples at typ, slow and fast at 125 C in jolatch, and at sf_hot, fs_hot and ff_hot
   * - latch4t_write1
     - jolatch-skew
     - at most 0.405 ns, twice the slow Liberty's min_pulse_width of CLK at its sharpest slew (0.203 ns), which a test holds to lib/
     - ss_cold and sf_cold
   * - retention
     - jolatch-skew
     - at most 10 %
     - 30 samples at every skew corner
   * - latch4t_cold_pulse
     - jolatch-skew
     - at most 1 ns
     - ss_cold and sf_cold
   * - read_race
     - jolatch
     - at most ``jolatch_array_derate`` of ``lib/jolatch.sdc`` (1.085), which a test holds to the row
     - typ, slow and fast
   * - read_race_lag_sharp, read_race_lag_loaded
     - jolatch-array
     - at most ``jolatch_array_derate`` of ``lib/jolatch.sdc`` (1.085), which a test holds to the rows
     - typ, slow and fast
   * - array_CASE (eight rows)
     - jolatch
     - at most 0 wrong bits
     - typ, slow and fast
   * - array_CASE_tight (seven rows)
     - jolatch
     - at least 1 wrong bit, so that the limit is tight
     - typ, slow and fast
   * - pass_sta_inputs, pass_sta_chains
     - jolatch
     - at least -10 % (within 10 %, or pessimistic)
     - typ, slow and fast
   * - clkbuf_lines_duty, clkbuf_lines_skew, clkbuf_lines_crossing
     - jolatch
     - 48 to 52 %, at most 10 ps, 40 to 60 %
     - typ, slow and fast, at a tenth, half and all of each buffer's CK limit
   * - clkbuf_duty, clkbuf_skew, clkbuf_crossing
     - jolatch
     - 48 to 52 %, at most 10 ps, 40 to 60 %
     - typ, slow and fast, at the loads 1, 2, 5, 10, 20, 30, 50 and 100 fF and CK slews of a tenth, half and all of each cell's CK max_transition at that corner; each cell is judged up to its max_capacitance (20, 50 and 100 fF for jl_clkbuf_1, _2 and _4)

The limit of latch4t_write1 is twice the slow Liberty's shortest CLK pulse of jl_latch4t_1 at a clock slew of 0.0186 ns, rounded down. When you renew the Liberty, renew that limit with it. A test fails when it is above twice the committed value.

Where a figure is only a bound
------------------------------

A latch that keeps its level through the longest run of 1 ms is given a hold of 1 ms, and its rate of 500 Hz is an upper bound of the real minimum clock rate. This happens for jl_tglatch_1 at ss_cold, and would happen for jl_latch4t_1 at the cold corners, which is why latch4t_fmin runs at the hot skew corners only. The printed ``bound = 1`` marks such a run. Because the bound is above the real rate, a row that passes with it still holds.

Checks of the figures
---------------------

signoff simulates every figure again in each run, but nothing else computes them. ``tests/test_benches.py`` therefore checks each one once at one point against a hand calculation or a second simulation.

- **Minimum clock rates**: at ff, 1.32 V, 125 C, the test forces X with a source, takes the leakage into X and QN from a DC sweep and the capacitance of X from a 10 ns ramp, and integrates C dV / I from X's level after D's edge to the level where QN leaves its band. The bench's hold of the stored 0 must agree within 10 % for both latches.
- **Write pulse**: at ss_cold, a separate deck with the same driver and load must write with a pulse 1.1 times the bench's figure and must not write with 0.9 times it.
- **Retention**: at sf_hot, a plain operating point with nodesets and a hold started from ``.ic`` must give each of the four droops within 10 %.
- **Comparison energy**: see "Comparison with the kit's latch and mux2".
- **pass_sta**: ``tests/test_pass_sta.py`` times a kit inv_1 into A0 at typ and 1 fF in a separate plain deck, which must agree with the bench's ngspice delay within 3 % while the two edges differ by more than 5 %. It also runs OpenSTA on three of the bench's paths with and without ``lib/jolatch.sdc``: the inverter-and-selector path must grow by the derate, the inverter alone not at all, and the chain that ends in a kit buf_4 by less. The derate that ``--size`` prints is checked by hand on two made-up points.

The same file tests the parsers: missing, repeated and garbled lines fail, values just past 10 % of VDD count as lost, and the worst case is found in either order. ``tests/test_read_race.py`` does the same for read_race's ratio, with a case just past the row's limit and the table's interpolation by hand. read_race is itself a second simulation of the array's Liberty at one point, so it needs no other. ``tests/test_array_constraints.py`` tests array_constraints' Liberty reader (a table at an index point and between, a bus's timing for each bit, a missing table, a garbled Liberty), its judge (a stored bit just inside and just outside the band, the sum and the least in both orders, missing, repeated, garbled and unmeasured nodes) and its waveforms, checks that a deck two cases share runs once while unequal decks in either order run apart, and runs one limit again in a deck written by hand (``tests/cases/array_constraints/wsel_hold_by_hand.sp``: a second word's select rising at the typical Liberty's hold with word 3 read and WD at 55 over AA, at FF over 00 and at 00 over FF, which must leave that word alone, and 30 % past it, which must write it). ``tests/test_read_race.py`` also runs OpenSTA on two arrays with and without ``lib/jolatch.sdc`` and checks the derate of each.

Running them
------------

``make test`` runs ``signoff/jolatch.toml``, ``signoff/jolatch-skew.toml`` and ``signoff/jolatch-sizes.toml`` whole after the unit tests, with the lock and Liberty checks of ``signoff/jolatch-array.toml``, and fails when any fails. To run one bench while you work, use ``signoff sim``, which prints every figure at every corner and sample.

.. code-block:: sh

   signoff sim signoff/jolatch.toml tglatch_hold
   signoff sim signoff/jolatch-skew.toml latch4t_write1 --corner ss_cold

Each run keeps its deck and ``run.log`` under ``build/signoff/NAME/spec/BENCH/POINT/``. In the run of 2026-12-20 the main configuration made 123 bench runs before read_race was added, which adds three (about a minute each at typ and slow on one core), and the skew configuration made 290: 180 retention samples, 90 of latch4t_hold, 6 each of tglatch_hold, read_disturb and paper_words, and 2 of latch4t_write1. In the CI run of that day on two cores, the spec check took 1,098 s in the main configuration and 405 s in the skew configuration, while other simulations shared the machine.
