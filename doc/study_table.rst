.. Made by python3 -m jolatch.study on 2026-12-21. Do not edit by hand.

From the flows of ``make -C blocks/regfile study`` on 2026-12-21 (a period search of each build, ``python3 -m jolatch.period_search``) and ``signoff run signoff/regfile-BUILD.toml --only decks`` on each build's shortest period, read by ``python3 -m jolatch.study``.

.. list-table:: Each build at its shortest clock period
   :header-rows: 1

   * - Figure
     - jl_array4x8 macro
     - sg13g2_stdcell only
   * - Shortest period that meets setup at slow, hold at fast and every pulse width (ns)
     - 2.25 (2.10 not met)
     - 1.50 (1.35 not met)
   * - Flow runs of the search
     - 6
     - 6
   * - Core area (um2)
     - 6169.0
     - 6782.2
   * - Cell area (um2)
     - 3039.1
     - 3414.7
   * - Cells, without fill
     - 81
     - 161
   * - Worst setup slack at slow (ns)
     - 0.034 (met)
     - 0.025 (met)
   * - Worst setup slack at fast (ns)
     - 0.373 (met)
     - 0.477 (met)
   * - Worst setup slack of both corners (ns)
     - 0.034 (met) at slow
     - 0.025 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.368 (met)
     - 0.247 (met)
   * - Worst hold slack at fast (ns)
     - 0.125 (met)
     - 0.071 (met)
   * - Worst hold slack of both corners (ns)
     - 0.125 (met) at fast
     - 0.071 (met) at fast
   * - Worst pulse-width slack of both corners (ns)
     - 0.452 (met) at slow
     - 0.508 (met) at slow
   * - Power at typ, 1,000 cycles of tb_regfile, seed 1 (mW)
     - 0.817
     - 2.105
   * - Of which jl_array4x8, read energy only (mW)
     - 0.077
     - no array
   * - Flow wall time (s)
     - 102
     - 135
   * - Macro halo (um)
     - 3.78
     - 3.78 (no macro)
   * - Kit's DRC through signoff
     - pass
     - pass
   * - Kit's LVS through signoff
     - pass
     - pass

.. list-table:: Both builds at the common period of 2.25 ns
   :header-rows: 1

   * - Figure
     - jl_array4x8 macro
     - sg13g2_stdcell only
   * - Core area (um2)
     - 6169.0
     - 6782.2
   * - Cell area (um2)
     - 3039.1
     - 3200.6
   * - Cells, without fill
     - 81
     - 151
   * - Worst setup slack at slow (ns)
     - 0.034 (met)
     - 0.312 (met)
   * - Worst setup slack at fast (ns)
     - 0.373 (met)
     - 0.862 (met)
   * - Worst setup slack of both corners (ns)
     - 0.034 (met) at slow
     - 0.312 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.368 (met)
     - 0.365 (met)
   * - Worst hold slack at fast (ns)
     - 0.125 (met)
     - 0.121 (met)
   * - Worst hold slack of both corners (ns)
     - 0.125 (met) at fast
     - 0.121 (met) at fast
   * - Worst pulse-width slack of both corners (ns)
     - 0.452 (met) at slow
     - 0.883 (met) at slow
   * - Power at typ, 1,000 cycles of tb_regfile, seed 1 (mW)
     - 0.817
     - 1.363
   * - Of which jl_array4x8, read energy only (mW)
     - 0.077
     - no array

.. list-table:: Views of the array that the macro build read
   :header-rows: 1

   * - View
     - SHA-256
   * - ``lef/jl_array4x8.lef``
     - ``6ae4177a080de7c80918d12973260e005c982beee1e3e7bba86a337df851b257``
   * - ``lib/jl_array4x8_slow_1p08V_125C.lib``
     - ``4d7b0cbc8bbbbb4346dff1ed2fc5e39a4f1fac6e1071dec8c8ddd8b89dd7f8dd``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``e516e4b916a8f66f92bea6193754a849871b121fe301b32785aacc08aba417b0``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``471b69e447f34e7306d25658d4196345f799f461a1da21bf0add9171cb9b8bc4``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``5fc204764daa04fe43d93268f23bfe3aa1e9bebf5863f9c3ab4c2e19254a7260``
