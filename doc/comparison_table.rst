Made by ``python3 -m jolatch.compare --update-doc`` on 2026-12-19, from 20 ngspice runs on extracted netlists. Each pair of figures is typ / slow.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - CLK or S to output (ps)
     - D or A to output (ps)
     - Energy per output transition (fJ)
     - Leakage (nW)
   * - jl_latch4t_1
     - 14.52
     - 160 / 257
     - 158 / 248
     - 16.36 / 12.81
     - 0.214 / 6.085
   * - jl_tglatchr_1
     - 14.52
     - 130 / 194
     - 117 / 174
     - 19.83 / 15.27
     - 0.242 / 0.953
   * - sg13g2_dlhq_1
     - 30.84
     - 186 / 297
     - 189 / 296
     - 47.34 / 37.94
     - 0.336 / 1.664
   * - jl_tgsel_1
     - 10.89
     - 34 / 50
     - 20 / 31
     - 7.62 / 5.87
     - 0.047 / 0.387
   * - sg13g2_mux2_1
     - 18.14
     - 110 / 175
     - 110 / 172
     - 18.48 / 14.73
     - 0.225 / 1.044
