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
     - 3050.0
     - 3414.7
   * - Cells, without fill
     - 81
     - 161
   * - Worst setup slack at slow (ns)
     - 0.013 (met)
     - 0.025 (met)
   * - Worst setup slack at fast (ns)
     - 0.377 (met)
     - 0.477 (met)
   * - Worst setup slack of both corners (ns)
     - 0.013 (met) at slow
     - 0.025 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.355 (met)
     - 0.247 (met)
   * - Worst hold slack at fast (ns)
     - 0.119 (met)
     - 0.071 (met)
   * - Worst hold slack of both corners (ns)
     - 0.119 (met) at fast
     - 0.071 (met) at fast
   * - Worst pulse-width slack of both corners (ns)
     - 0.455 (met) at slow
     - 0.508 (met) at slow
   * - Power at typ, 1,000 cycles of tb_regfile, seed 1 (mW)
     - 0.821
     - 2.105
   * - Of which jl_array4x8, read energy only (mW)
     - 0.076
     - no array
   * - Flow wall time (s)
     - 119
     - 185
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
     - 3050.0
     - 3200.6
   * - Cells, without fill
     - 81
     - 151
   * - Worst setup slack at slow (ns)
     - 0.013 (met)
     - 0.312 (met)
   * - Worst setup slack at fast (ns)
     - 0.377 (met)
     - 0.862 (met)
   * - Worst setup slack of both corners (ns)
     - 0.013 (met) at slow
     - 0.312 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.355 (met)
     - 0.365 (met)
   * - Worst hold slack at fast (ns)
     - 0.119 (met)
     - 0.121 (met)
   * - Worst hold slack of both corners (ns)
     - 0.119 (met) at fast
     - 0.121 (met) at fast
   * - Worst pulse-width slack of both corners (ns)
     - 0.455 (met) at slow
     - 0.883 (met) at slow
   * - Power at typ, 1,000 cycles of tb_regfile, seed 1 (mW)
     - 0.821
     - 1.363
   * - Of which jl_array4x8, read energy only (mW)
     - 0.076
     - no array

.. list-table:: Views of the array that the macro build read
   :header-rows: 1

   * - View
     - SHA-256
   * - ``lef/jl_array4x8.lef``
     - ``6ae4177a080de7c80918d12973260e005c982beee1e3e7bba86a337df851b257``
   * - ``lib/jl_array4x8_slow_1p08V_125C.lib``
     - ``32b133abb539316e9edcc54f9ffd8f1b64707ba092b72b33565a0c46700db992``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``1e62e15e215f4dfe7a84df64a802b66a7373eabfaec63ea76748f6bfffce6e42``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``748de8bcc12f9823d6b7b6dc50f5aecf775a02cf30ffd4bb64fad6d6bc3f598c``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``5fc204764daa04fe43d93268f23bfe3aa1e9bebf5863f9c3ab4c2e19254a7260``
