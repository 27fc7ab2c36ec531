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
     - 0.203 (met)
     - 2.569 (met)
   * - Worst setup slack at fast (ns)
     - 1.168 (met)
     - 3.289 (met)
   * - Worst setup slack of both corners (ns)
     - 0.203 (met) at slow
     - 2.569 (met) at slow
   * - Worst hold slack at slow (ns)
     - 0.414 (met)
     - 0.279 (met)
   * - Worst hold slack at fast (ns)
     - 0.141 (met)
     - 0.085 (met)
   * - Worst hold slack of both corners (ns)
     - 0.141 (met) at fast
     - 0.085 (met) at fast
   * - Flow wall time (s)
     - 89
     - 127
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
     - ``de9b832c5b1a4b0977cb9b917be943437fc13c874a0c82ec80d00707dac1450f``
   * - ``lib/jl_array4x8_typ_1p20V_25C.lib``
     - ``30695e5a8c90fc3bda93b64a7adc717b1d4df7b1c7d705ec37bd7d8a9445d731``
   * - ``lib/jl_array4x8_fast_1p32V_m40C.lib``
     - ``b57be27175fe4d8cecc23a5c6214ed8b1958074723e2d5395c4d6c6c8b45d681``
   * - ``build/gds/jl_array4x8.gds (geometry)``
     - ``eaa34f51237a1c20398c6740581dd6404f1a271abe3357c84a9cc6e3a3506863``
