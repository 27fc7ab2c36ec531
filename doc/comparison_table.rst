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
     - 16.33
     - 202 / 331
     - 200 / 321
     - 18.94 / 14.84
     - 0.384 / 12.974
   * - jl_tglatchr_1
     - 14.52
     - 133 / 200
     - 117 / 175
     - 20.02 / 15.48
     - 0.242 / 0.953
   * - sg13g2_dlhq_1
     - 30.84
     - 186 / 298
     - 189 / 296
     - 47.36 / 38.05
     - 0.336 / 1.664
   * - jl_tgsel_1
     - 10.89
     - 37 / 57
     - 20 / 31
     - 7.83 / 6.06
     - 0.047 / 0.387
   * - sg13g2_mux2_1
     - 18.14
     - 110 / 177
     - 110 / 172
     - 18.56 / 14.86
     - 0.225 / 1.044
