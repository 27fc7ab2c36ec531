Characterisation
================

The Liberty views in ``lib/`` are made by ``jolatch.characterise`` from ngspice runs on the netlists that ``signoff extract signoff/jolatch.toml`` writes to ``build/extracted/``. Those are the same netlists that signoff's model checks simulate, so the tables and the checks start from one extraction. You make them with ``make lib`` (which extracts first) and copy them over the committed views with ``make update-lib``, which also renews the specify blocks of the Verilog models from the typical Liberty.

Conditions
----------

The library uses the kit's own thresholds, driver and index grid, so a jolatch cell and a kit cell can be timed side by side.

=========================  ==============================================================
Item                       Value
=========================  ==============================================================
Corners                    typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 125 C), fast (ff, 1.32 V, -40 C)
Models                     the kit's ``cornerMOSlv.lib`` at the corner's process
Delay thresholds           50 % of VDD on input and output
Slew thresholds            20 % and 80 % of VDD
Input driver               a straight ramp; a slew s is a full ramp of s / 0.6
Delay and energy grid      7 x 7: slews 0.0186 to 2.5074 ns, loads 0.001 to 0.3 pF
Constraint grid            4 x 4: slews 0.0186, 0.51636, 1.263, 2.5074 ns
Simulator settings         ``method=gear reltol=1e-4``, one thread, a time step of at most 10 ps that grows with the load
=========================  ==============================================================

What each figure means
----------------------

Every table of an arc is the slowest of the side states that the arc allows. For the selector's A0 to Y, for example, the table takes the slower of A1 held low and A1 held high.

- **Delay and transition**: from the 50 % point of the input to the 50 % point of the output, and the 20 % to 80 % time of the output, with the output loaded by the grid's capacitance and every other output unloaded.
- **Internal energy**: the charge drawn from VDD over the edge, less the leakage current over the same window, times VDD, less C V\ :sup:`2` of the load where VDD charges it. Where an input charges the output through a pass gate (the selector's A0, A1 and S arcs), nothing is subtracted for the load. Each entry is the mean over the side states.
- **Pin capacitance**: the charge into the pin over one edge at 0.0966 ns, over VDD, averaged over every legal state of the other inputs. A complementary partner (SN, CLKN) moves with the pin it follows.
- **Leakage**: the power of all sources at the DC operating point of each state, started from the stored levels by ``.nodeset``. After the solution every stored node is read back, and where one lies more than a tenth of VDD from its level the state's power is taken instead from a transient that starts at the stored levels by ``.ic`` and runs for 10 ns, after which every stored node must still be within a tenth of VDD of its level, or the run fails. The operating point cannot hold the dynamic node of jl_tglatch_1 or the stored 0 of jl_latch4t_1 with D high, and at typ and slow it left every word of jl_array4x8 at 0; those states take the transient's figure. signoff's arcs check compares jl_tglatch_1's state with D, CLK and X at 0 at the operating point instead, where X has floated to 0.29 V at typ and 0.47 V at slow, 2,000 times the Liberty's power or more; that item is open in ``signoff/pending``.
- **Setup and hold**: D against CLK falling, found by bisection inside one ngspice process per cell, corner and kind. Setup is the smallest time before CLK falls at which the new level is stored. Hold is the smallest time after CLK falls at which D may return to the old level while QN stays within half of its swing and ends at the stored level. Hold is negative where D may leave before CLK has fallen.
- **Minimum pulse width**: the shortest CLK high pulse that writes the new level. The Liberty gives it as the kit's does, a ``timing`` group of ``timing_type : min_pulse_width`` related to the pin itself with a ``rise_constraint`` table, because OpenSTA ignores a ``min_pulse_width`` group (page "Register-file study"). In that form signoff's arcs check simulates every pulse width too: it finds jl_latch4t_1's slow pulse at the sharpest CLK 5 % short (``signoff/pending``), which the 0.50 ns pulse of ``lib/jolatch.sdc`` covers.
- **max_capacitance**: the largest grid load at which the output's own edges (read at the sharpest input slew) stay within 2.5074 ns. The selector's Y carries a limit of 0.02 pF, set by hand. No limit on Y brings OpenSTA within 10 % of ngspice for a pass input's driver, so the library ships usage constraints instead, and the pass_sta bench judges the paths up to this limit with them (the page "The pass_sta bench and the usage constraints").

Block cells
-----------

jl_slice4 is characterised by the same code on a grid of its own, with these differences, which keep its runs within the time of a CI run.

=========================  ==============================================================
Item                       Block cells
=========================  ==============================================================
Delay and energy grid      3 x 3: slews 0.0186, 0.174, 0.6408 ns, loads 0.001, 0.0234, 0.108 pF
Constraint grid            2 x 2: slews 0.0186 and 0.6408 ns
Prelude                    0.5 ns for each step that stores a word, then 2 ns and 40 ns/pF of load before the measured edge
Time step                  at most 100 ps, growing with the load as for the row cells
Bisection                  9 steps after the two bracket checks, to 2 to 6 ps, with ``reltol=1e-3`` (the array: ``1e-4``)
Pin capacitance            two states of the other inputs: all low, and all high (their complements opposite)
Leakage                    the mean of four stored patterns (all 0, all 1, and both alternations), with every word closed and word 0 addressed
=========================  ==============================================================

The tables keep the row cells' ``reltol=1e-4``, since a slew of 30 to 40 ps at a light load must be right within 2 ps: with ``reltol=1e-3`` and a 40 ps step the slice's slews came out 2 to 3 ps high. Their longest time step is 100 ps, which moved no delay or slew of the slice's read by more than 0.7 ps against 10 ps and took 30 % less time. The bisections take ``reltol=1e-3``, the value of signoff's own simulations. On the slice's setup at one point it moved the figure by 3 ps (1 %) and took 35 % less time than 1e-4. The array's bisections take ``reltol=1e-4``: with ``1e-3`` the written word's select hold at WPH's shortest pulse came out at -0.1977 ns at slow and 0.174 ns, where the same deck at ``1e-4`` fails and passes at -0.1944 ns, and the array_constraints bench (at ``1e-4``) wrote four bits at the Liberty's limit. That deck took about 11 minutes at ``1e-4`` against 260 s. Each arc's side states and the words that each constraint covers are listed in the page "Bit slice and array". A block's Liberty gives only the mean leakage, since its states differ in stored bits that no ``when`` condition can name.

jl_array4x8 is characterised on the same delay and energy grid by ``make lib-array``, into Liberty files of its own, and its constraint grid has slews of 0.0186 and 0.174 ns, the largest slew that its write pins take (their ``max_transition``). Interpolating between 0.0186 and 0.6408 ns, the block grid's constraint points, STA passed setup and hold limits that fail at 0.174 ns. Each run of an arc measures all eight bits of Q, each with its own load capacitor. Instead of a prelude that writes the stored words, each scenario sets the inner node of all 32 latches with ``.ic`` and runs in a deck of its own, with the edge 0.2 ns into the run and 10 ns/pF of load after it.

The array's runs are the states of its vector sequence, which ``jolatch.array_vectors`` writes and signoff replays: each judged change of the sequence that opens a word, moves WD through an open word or moves one address bit becomes one run, with every word's contents set by ``.ic`` as the sequence left them and every other input at its level there. So each table is the slowest of exactly the states that signoff's arcs check measures. A read runs with WPH low and every word closed, and each address bit moves alone, both ways in both pairs of words, over two sets of words: 55, AA, AA, 55, in which each bit's neighbours and the other pair of words switch the other way, and 00, FF, FF, 00, in which every bit switches the same way. ``python3 -m jolatch.read_states`` runs RA moves over 16 such sets of words at one grid point and prints, for each address bit, edge and bit, the slowest set and how far the sequence's sets lie from it.

An address edge that switches no Q still drives its clock buffer, its lines and every selector of its stage. The characteriser runs each RA bit both ways with all four words holding one byte (00, the sequence's idle stretch), checks that no Q moves by more than a tenth of VDD, and gives that energy to the RA pin's own ``internal_power``, for each edge and input slew. The Q arcs' energy is what a read draws beyond it, shared among the eight bits that switch. Setup, hold and pulse width are bisected for each of the four words with all eight data bits moving together, and a run passes only when every stored node of the word ends within a tenth of VDD of its new level, 1.5 ns after the last edge. A bit whose neighbours stand or move the other way needs more setup than one that moves with them, so WD's setup is also bisected in each word for the even and the odd bits alone, with the other half standing at the level that the moving bits leave, standing at the level they take, or moving the other way at the same instant, and only the moving half is judged. In word 0 at typ with both slews at 0.174 ns, a rising bit needs 55.5 ps with every bit moving, 58.6 ps with its neighbours standing and 67.9 ps with them falling (the characterisation of 21 December 2026). WD's hold is bisected with every bit moving: at the Liberty's hold each word keeps 55 with WD moving back to AA, 00 or FF at both slews and every corner (``python3 -m jolatch.array_constraints --case wd_hold_words``, 21 December 2026). A word that RA addresses latches more slowly, because the read tree loads its latch, so a run whose write must finish (the setups and the pulse width) reads the written word, and a run whose write must not happen (the holds and the select's setup at WPH rising) reads its neighbour; the array_constraints bench showed the difference. The Liberty takes the largest limit of the four words, since they share WPH. Each word's select holds its word at AA by ``.ic`` with WD at 55, so that every bit flips and half of them fall, and is bisected four ways: rising before WPH falls (setup, the word takes 55), rising after WPH falls (hold, rise_constraint, the word keeps AA), falling before WPH rises (``setup_rising``, fall_constraint, the word keeps AA), and falling after the end of the shortest pulse that writes (hold, fall_constraint). Until 21 December the select's runs held the word at 0 with every WD at 1, and a select that rose at that hold wrote the bits that fall (page "Bit slice and array", section "Write timing of the array"). For the last, each grid point first bisects the shortest WPH pulse that writes with the select high throughout, and then the select's fall against that pulse's end, so that a select which falls early never cuts short a write that STA passes on WPH's pulse width. On 21 December 2026 a run with eight workers (``python3 -m jolatch.characterise jl_array4x8``: 276 decks, 7,527 table runs and 1,008 bisections of 11 runs) took 12,966 s, about 3.6 hours, and its 156 constraint decks took 84,811 s of CPU time, the 72 of WD's patterns 42,622 s of it, while other runs shared the machine, so CI leaves it out (``plan:ci:jolatch-array`` in ``signoff/pending``). With ``--reuse`` a deck whose text and included netlists are unchanged gives its last output again, so a change to the Liberty writer alone costs seconds.

Verilog delays are read from the typical Liberty at the second slew (0.0966 ns) and the second load (0.0234 pF), and setup, hold and pulse width at the second constraint point. A block's second points are 0.174 ns, 0.0234 pF and 0.6408 ns, and the array's second constraint point is 0.174 ns. Setup and hold are written together as ``$setuphold``, which accepts the negative limits that the latches have. A lone check, the array's select setup at WPH rising, is written as ``$setup`` and held at zero where the Liberty's limit is negative, since ``$setup`` takes no negative limit. Icarus takes no single bit of a bus in a path, so a path from a bus bit is written for the whole bus (``(RS *> Q)``) with the slowest of its bits' delays.

Cost of a run
-------------

The step prints every deck as it ends, and at the end the count of decks and runs and the wall time. A whole run has 132 decks: 105 for tables, pin capacitance and leakage (4,998 transient runs) and 27 for the latch constraints (648 bisections of 14 runs each, 9,072 runs). The figures below come from ``python3 -m jolatch.characterise`` on 2026-12-19, while other simulations shared the machine, so they are upper bounds.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - CPU time
     - Peak memory
   * - 8 cores, 8 workers
     - 286 s
     - 1,056 s (user)
     - not measured
   * - 2 cores (``taskset -c 0,1``, ``--workers 2``)
     - 644 s
     - 940 s (user), 39 s (system)
     - 140 MB (largest process, from GNU time's ``-v``)

The two runs wrote byte-identical Liberty files, so the views do not depend on the number of workers. Characterisation is the largest step of ``make test``, and it stays within the 15 minutes that the build plan gives it on two cores.
