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
     - 3004.7
     - 3167.9
   * - Cells, without fill
     - 78
     - 148
   * - Worst setup slack at slow (ns)
     - 0.159 (met)
     - 2.569 (met)
   * - Worst setup slack at fast (ns)
     - 1.144 (met)
     - 3.289 (met)
   * - Worst setup slack of both corners (ns)
     - 0.159 (met) at slow
     - 2.569 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.273 (met)
     - 0.279 (met)
   * - Worst hold slack at fast (ns)
     - 0.081 (met)
     - 0.085 (met)
   * - Worst hold slack of both corners (ns)
     - 0.081 (met) at fast
     - 0.085 (met) at fast
   * - Flow wall time (s)
     - 99
     - 263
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
     - ``f1864da967a5020ddaf5b0fd0c069af62df65ee9f28332d79dc3d494f881f83c``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``3c37bafbefac6e0026ee1f92149204e18a9a5b41d0eb0839efff092e6a225a36``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``58dfb262db9db681533b4059524a692ca20ad4a2c83d3760f620391f1faa468d``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``5fc204764daa04fe43d93268f23bfe3aa1e9bebf5863f9c3ab4c2e19254a7260``
