# jolatch

```sh
make          # installs what it needs, then builds every view into build/
make test     # also routes the 4:1 multiplexer, runs the unit tests and the sign-off, and prints the open items
```

jolatch is a library of latch-array cells for the IHP SG13G2 process. It takes the latch, selector and clock-buffer circuits of the multiplexer paper "Ultrahigh-speed low-power CMOS 4:1 multiplexer" (section 3), re-sizes them for the kit's sg13_lv devices at 1.2 V, and builds bit slices and N x M register-file arrays from them. Every layout is drawn by Python PCells written with klayout.db, so you can regenerate a cell with other device sizes and get the same row template.

Every row cell fits the kit's CoreSite (0.48 x 3.78 um). VDD and VSS run on Metal1 along the top and bottom edges, 0.44 um wide and centred on the edge, and each cell ties its own substrate and N-well under them, so you need no tap cells. Every signal pin is a Metal1 shape that holds a Via1 landing on a 0.48 um Metal2 track.

## Cells

| Cell | Circuit | Ports | Function | Width (sites) |
|---|---|---|---|---|
| jl_latch4t_1 | NMOS pass gate, skewed inverter, long PMOS restorer (paper, figure 3) | D, CLK, QN | latch, transparent while CLK is high, QN = !D | 9 |
| jl_tglatch_1 | transmission gate and inverter, dynamic (paper, figure 2) | D, CLK, CLKN, QN | latch, transparent while CLK is high, QN = !D | 7 |
| jl_tglatchr_1 | transmission gate, inverter and weak feedback inverter | D, CLK, CLKN, QN | latch, transparent while CLK is high, QN = !D | 8 |
| jl_tgsel_1 | two transmission gates with a common output (paper, figure 4) | A0, A1, S, SN, Y | Y = S ? A1 : A0 | 6 |
| jl_clkbuf_1 | inverter path and transmission-gate path joined by a cross-coupled pair (paper, figure 5) | CK, CKP, CKN | CKP = CK, CKN = !CK | 11 |
| jl_clkbuf_2 | the same at twice the output drive | CK, CKP, CKN | CKP = CK, CKN = !CK | 19 |
| jl_clkbuf_4 | the same at four times the output drive | CK, CKP, CKN | CKP = CK, CKN = !CK | 34 |

CLK and CLKN, and S and SN, must switch together. Drive each pair from one jl_clkbuf, never from two separate gates. jl_latch4t_1 keeps a stored 0 only by leakage and jl_tglatch_1 keeps both levels only on a gate capacitance, so both are meant for clocked pipelines and have a minimum clock rate. jl_tglatchr_1 holds its state statically and is the storage of the bit slice.

Source the usage constraints `lib/jolatch.sdc` in every block that uses the row cells or jl_array4x8, after its clocks. OpenSTA reads the paths into and through a pass input (A0 and A1 of jl_tgsel_1, D of the three latches) up to 48 % short with the Liberty alone, and no Liberty value can say so; the constraints put a late derate of 1.75 on those cells and on their drivers, and require a CLK high pulse of 0.50 ns on jl_latch4t_1, which a cold chip needs and the slow Liberty does not state. They also put a late derate of 1.085 on every jl_array4x8, whose reads in which RA[1] moves with RA[0] or trails it by up to twice the difference of their tables are slower than its tables. The page `doc/pass_sta.rst` gives all three, and `doc/slice_array.rst` the runs behind the array's.

From the row cells the generators build bit slices of 2 to 32 words (jl_slice4 is the library's, 28.32 x 3.78 um) and register-file arrays (jl_array4x8, eight slices of four words with a write row and a read row, 46.56 x 37.80 um). Both are block cells with their wells tied inside, and jl_slice4 has a Liberty view beside the row cells. The page `doc/slice_array.rst` gives their ports, timing and results.

## Views

| View | Where | Made by |
|---|---|---|
| layout | `build/gds/CELL.gds` (not committed) | `make gds`, from the PCells in `jolatch/cells.py` |
| schematic | `cells/CELL.spice` | written by hand, never from the layout |
| Verilog model | `cells/CELL.v` | written by hand, with a specify block that `make update-lib` writes from the typical Liberty |
| LEF | `lef/CELL.lef` | `make lef` writes `build/lef/`, and `make update-lef` copies it to `lef/` |
| Liberty | `lib/jolatch_typ_1p20V_25C.lib`, `..._slow_1p08V_125C.lib`, `..._fast_1p32V_m40C.lib` | `make lib` characterises every row cell and jl_slice4 into `build/lib/`, and `make update-lib` copies it to `lib/` and renews the Verilog delays |
| usage constraints | `lib/jolatch.sdc` | written by hand from the pass_sta, latch4t_cold_pulse, read_race and read_race_lag runs; `python3 -m jolatch.pass_sta --size` prints the least derate that holds |
| Liberty of the array | `lib/jl_array4x8_typ_1p20V_25C.lib`, `..._slow_1p08V_125C.lib`, `..._fast_1p32V_m40C.lib` | `make lib-array` characterises jl_array4x8 into `build/lib/` (12,966 s on eight workers on 21 December 2026, its 156 constraint decks 84,811 s of CPU time while other runs shared the machine), and `make update-lib` copies it |

To use the PCells in KLayout, import `jolatch.library` and create `JolatchLibrary()`. The library registers as `jolatch` with one PCell for each cell, and every device size is a parameter in micrometres. A parameter off the 0.005 um grid, outside what the row can hold or with an unknown name stops the build with an error that names it, and nothing is written.

## Commands

You need the tools of the chip machine on PATH (ngspice, KLayout, Magic, Netgen, OpenROAD, OpenSTA, Icarus Verilog), `PDK_ROOT` pointing at a folder that holds `ihp-sg13g2`, and `FLOW_HOME` pointing at the `flow` folder of OpenROAD-flow-scripts.

| Command | What it does |
|---|---|
| `make setup` | installs the Debian and Python packages the project uses (idempotent); every command that draws, extracts or simulates runs it first |
| `make` | builds every view of the library into `build/`: layouts, LEF, extracted netlists and Liberty |
| `make -C blocks/mux41` | places and routes the 4:1 multiplexer into `build/mux41`, times it at each corner and writes its typical SDF (`make block` from here) |
| `make pass-sta` | compares OpenSTA (Liberty and `lib/jolatch.sdc`) with ngspice at every pass input and on the mux41 chains, at typ, slow and fast |
| `make test` | runs the 4:1 multiplexer's flow, then the unit tests beside `signoff run` on `signoff/jolatch.toml`, `signoff/jolatch-skew.toml` and `signoff/jolatch-sizes.toml`, each whole, and the lock and Liberty checks of `signoff/jolatch-array.toml`, fails when any fails, and prints the open items |
| `make signoff-array` | characterises jl_array4x8 and runs `signoff/jolatch-array.toml` whole, which CI leaves out for its time |
| `make study` | builds the register file of `blocks/regfile` with jl_array4x8 and with sg13g2_stdcell only, finds each build's shortest period by flow runs (`python3 -m jolatch.period_search`), runs the kit's DRC and LVS on both through signoff, and renews `doc/study_table.rst` (outside CI) |
| `make compare` | compares jl_latch4t_1, jl_tglatchr_1 and jl_tgsel_1 with the kit's sg13g2_dlhq_1 and sg13g2_mux2_1, and renews `doc/comparison_table.rst` |
| `python3 -m jolatch.clkbuf_slew` | finds each clock buffer's CK `max_transition` at each corner, the largest CK slew at which its phases hold at every load (the Liberty's table `CK_MAX_TRANSITION_NS`) |
| `python3 -m jolatch.clkbuf_phases jl_clkbuf_2` | measures a clock buffer's phases at equal and at the array's unequal loads |
| `python3 -m jolatch.clkbuf_slew --cells jl_clkbuf_4 --loads 100 150 --slews 0.0966 limit` | measures a clock buffer's phases at loads beyond its rows, at each corner and at the CK slews given (`limit` is the corner's CK `max_transition`) |
| `python3 -m jolatch.cold_pulse --sweep` | runs the cold write bench of jl_latch4t_1 on the extracted cell at ss_cold over CLK pulses from 0.20 to 0.50 ns |
| `python3 -m jolatch.pass_sta_first` | runs the first pass_sta bench from its commit and the present runner on the same two paths at typ, and prints both |
| `python3 -m jolatch.array_constraints` | writes jl_array4x8 at its Liberty's setup, hold and pulse-width limits and 30 % past each, at typ, slow and fast, and prints the stored bits that end wrong (the array_constraints rows of `signoff/jolatch.toml`) |
| `python3 -m jolatch.read_race` | reads jl_array4x8 with RA[1] trailing RA[0] by up to twice the difference of their tables, at 0.0186 ns with 1 fF and at 0.174 ns with 23.4 fF, at typ, slow and fast, and prints the least derate on the tables that covers every read (the read_race_lag rows of `signoff/jolatch-array.toml`) |
| `python3 -m jolatch.array_lines --gates` | measures the edge of each of the array's word gates at the CK of its write buffer |
| `python3 -m jolatch.read_states --corner typ` | times the array's reads over 16 sets of stored words, to show which are the slowest |
| `python3 -m jolatch.datasheet` | renews the tables of the datasheets in `doc/cells/tables/` (row cells and jl_slice4) from `lib/` and the last runs of both configurations |

## Sign-off

The project needs the `signoff` command of the chip machine. It judges the layouts, schematics, LEF and models against the kit's DRC and LVS and fresh ngspice runs, and runs the project's benches in `benches/` on the extracted netlists. Its configuration is `signoff/jolatch.toml`, which includes the locked specification `signoff/jolatch.limits.toml`. Its `[routed]` section names the final database and GDS of the 4:1 multiplexer in `build/mux41`, so run `make -C blocks/mux41` before sign-off. `signoff/jolatch-skew.toml` runs the hold, write and retention benches at the skew corners tt, ss_cold, sf_cold, sf_hot, fs_hot and ff_hot, where they are decided, and `signoff/jolatch-sizes.toml` judges the slices of 2, 8 and 32 words. `signoff/jolatch-array.toml` judges jl_array4x8 with its own Liberty files. Its arcs check simulates the array again for each arc, so CI runs only its lock and Liberty checks (a partial run, which prints `SIGNOFF PARTIAL`) and you run it whole with `make signoff-array`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and a release is not cut while that list holds a row.

## CI budget

`.ci/run` runs `make setup` and `make test` and must end within 60 minutes on two cores. It does not yet, and the open item plan:ci:two_cores says so. `make test` runs the unit tests and the last three configurations beside `signoff/jolatch.toml`, and prints their logs after its run. The clean clone of commit 4642842 took 3,963 s with `taskset -c 6,7`, an empty HOME and CI=true on 22 December 2026, while nothing else ran on the machine:

| Step | Wall time (s) |
|---|---|
| setup, layouts, LEF, extraction, the 4:1 multiplexer flow and its timing at three corners (flow 81) | 95 |
| characterisation of the row cells and jl_slice4 (180 decks) | 924 |
| generated sources | 6 |
| `signoff/jolatch.toml` whole (spec rows 2,924 s, arcs check 1,699 s, logic check 1,167 s, side by side), with the next two rows beside it | 2,941 |
| unit tests (941 passed, 2 expected failures), beside it | 770 |
| `signoff/jolatch-skew.toml`, `signoff/jolatch-sizes.toml` whole and the lock and Liberty checks of `signoff/jolatch-array.toml`, one after the other, beside it | 1,061 |

The clean clone of 9d0417b, which ran the same steps one after the other, took 4,272 s in the same way on 21 December 2026: characterisation 1,109 s, unit tests 211 s, `signoff/jolatch.toml` 2,300 s with both cores busy throughout (sampled from `/proc/stat` every 10 s), and the last three configurations 532 s.

## Documents

| Page | Contents |
|---|---|
| `doc/design_review.rst` | the findings of the design review and what covers each |
| `doc/sizing_latch4t.rst` | the first sizing of jl_latch4t_1 on its schematic |
| `doc/sizing_rows.rst` | the first sizing of jl_tglatchr_1 and the clock buffers on their schematics |
| `doc/clkbuf_resize.rst` | the resize of jl_clkbuf_4 on its extracted layout, and its phases at every load and corner |
| `doc/clkbuf_2.rst` | the sizes of jl_clkbuf_2 on its extracted layout, its width, and its phases at every load and corner |
| `doc/characterisation.rst` | how the Liberty views are made, and what a characterisation run costs |
| `doc/slice_array.rst` | the bit slice and the register-file array: structure, ports and results |
| `doc/mux41.rst` | the routed 4:1 multiplexer block: design, flow, area, timing and gate-level simulation |
| `doc/study.rst` | the register file built with the array and with the kit's cells alone: shortest period, area, slack and checks |
| `doc/using_the_array.rst` | how to put jl_array4x8 into your own OpenROAD-flow-scripts design: views, usage constraints, halo, power grid and write scheme |
| `doc/pass_sta.rst` | the usage constraints, and OpenSTA against ngspice at the pass inputs |
| `doc/benches.rst` | the benches in `benches/`, their rows and corners, and how their figures are checked |
| `doc/cells/CELL.rst` | the datasheet of each row cell: ports, function, sizes, Liberty figures, bench results and usage limits |
| `doc/comparison.rst` | the latches and the selector beside the kit's sg13g2_dlhq_1 and sg13g2_mux2_1 |
