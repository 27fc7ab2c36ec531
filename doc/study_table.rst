.. Made by python3 -m jolatch.study on 2026-12-20. Do not edit by hand.

From the flows of ``make -C blocks/regfile study`` on 2026-12-20 and ``signoff run signoff/regfile-BUILD.toml --only decks``, read by ``python3 -m jolatch.study``.

.. list-table:: Both builds at a 6.5 ns clock
   :header-rows: 1

   * - Figure
     - jl_array4x8 macro
     - sg13g2_stdcell only
   * - Core area (um2)
     - 4964.2
     - 6782.2
   * - Cell area (um2)
     - 2469.4
     - 3167.9
   * - Cells, without fill
     - 73
     - 148
   * - Worst setup slack at slow (ns)
     - 0.215 (met)
     - 2.569 (met)
   * - Worst setup slack at fast (ns)
     - 1.172 (met)
     - 3.289 (met)
   * - Worst setup slack of both corners (ns)
     - 0.215 (met) at slow
     - 2.569 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.417 (met)
     - 0.279 (met)
   * - Worst hold slack at fast (ns)
     - 0.143 (met)
     - 0.085 (met)
   * - Worst hold slack of both corners (ns)
     - 0.143 (met) at fast
     - 0.085 (met) at fast
   * - Flow wall time (s)
     - 88
     - 206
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
     - ``cfe8ee6d8892ed0746905325b2d21010aa4d5ef38883e2c1f12da33ec5bc4ee3``
   * - ``lib/jl_array4x8_slow_1p08V_125C.lib``
     - ``6bc7adb77eff719b62dc2fa806dc8de000295d71a741993dded4037a730be000``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``046a3225057309fb6aa1ee926f0bbcda173b718392db4ddcfc388195a359c49d``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``e83fa0b4edf28d0b4afd627739e609ccf750b5c1598de302ded971892fc47909``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``e79cb9fd9ea973383c1b61f75a7fa125af7c57f0d0033aed56522a1ae6f6e36d``
