.. Made by python3 -m jolatch.study on 2026-12-21. Do not edit by hand.

From the flows of ``make -C blocks/regfile study`` on 2026-12-21 and ``signoff run signoff/regfile-BUILD.toml --only decks``, read by ``python3 -m jolatch.study``.

.. list-table:: Both builds at a 6.5 ns clock
   :header-rows: 1

   * - Figure
     - jl_array4x8 macro
     - sg13g2_stdcell only
   * - Core area (um2)
     - 6553.6
     - 6782.2
   * - Cell area (um2)
     - 3022.8
     - 3167.9
   * - Cells, without fill
     - 80
     - 148
   * - Worst setup slack at slow (ns)
     - 0.170 (met)
     - 2.569 (met)
   * - Worst setup slack at fast (ns)
     - 1.148 (met)
     - 3.289 (met)
   * - Worst setup slack of both corners (ns)
     - 0.170 (met) at slow
     - 2.569 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.278 (met)
     - 0.279 (met)
   * - Worst hold slack at fast (ns)
     - 0.084 (met)
     - 0.085 (met)
   * - Worst hold slack of both corners (ns)
     - 0.084 (met) at fast
     - 0.085 (met) at fast
   * - Flow wall time (s)
     - 65
     - 113
   * - Macro halo (um)
     - 3.78
     - 3.78 (no macro)
   * - Kit's DRC through signoff
     - pass
     - pass
   * - Kit's LVS through signoff
     - pass
     - pass

.. list-table:: Views of the array that the macro build read
   :header-rows: 1

   * - View
     - SHA-256
   * - ``lef/jl_array4x8.lef``
     - ``6ae4177a080de7c80918d12973260e005c982beee1e3e7bba86a337df851b257``
   * - ``lib/jl_array4x8_slow_1p08V_125C.lib``
     - ``9c6a0faeea907c82b2d24d7b84d017f16c04268129bb9d1600afa5e21aa656bf``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``f86170ecae6c53ef1b11186209404afbf5e3a7e922d6a3c68344b73382570a7b``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``392b7cb0d37885332d0c59c6ffa62a861e21915a8c9f53051ba236350680554c``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``5fc204764daa04fe43d93268f23bfe3aa1e9bebf5863f9c3ab4c2e19254a7260``
