.. Made by python3 -m jolatch.study on 2026-12-20. Do not edit by hand.

From the flows of ``make -C blocks/regfile study`` on 2026-12-20 and ``signoff run signoff/regfile-BUILD.toml --only decks``, read by ``python3 -m jolatch.study``.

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
     - 0.397 (met)
     - 0.279 (met)
   * - Worst hold slack at fast (ns)
     - 0.135 (met)
     - 0.085 (met)
   * - Worst hold slack of both corners (ns)
     - 0.135 (met) at fast
     - 0.085 (met) at fast
   * - Flow wall time (s)
     - 79
     - 119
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
     - ``6f8c440d3889e2623d8d03fb7348fca5de131bd73b8580d2aa60a664357bb61c``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``ed25af0eafaf802040ca786b0ec6bc9831c27fed083f907cc31be3af487e03a6``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``eac6da56e5d67b0e618841dfaffdfe7e356fdef61744aee85888b0a280179731``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``5fc204764daa04fe43d93268f23bfe3aa1e9bebf5863f9c3ab4c2e19254a7260``
