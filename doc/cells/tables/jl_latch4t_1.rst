.. Made by python3 -m jolatch.datasheet on 2026-12-19. Do not edit by hand.

Sizes
-----

From the schematic ``cells/jl_latch4t_1.spice``, read by ``python3 -m jolatch.datasheet``.

======  =====  ====  ======  ============  ======  ======
Device  Drain  Gate  Source  Model         W (um)  L (um)
======  =====  ====  ======  ============  ======  ======
XMPASS  X      CLK   D       sg13_lv_nmos  0.78    0.30
XMN     QN     X     VSS     sg13_lv_nmos  0.78    0.30
XMP     QN     X     VDD     sg13_lv_pmos  0.30    0.13
XMREST  X      QN    VDD     sg13_lv_pmos  0.30    1.00
======  =====  ====  ======  ============  ======  ======


Liberty figures
---------------

From ``lib/`` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), read by ``python3 -m jolatch.datasheet``. Delays are at an input slew of 0.0966 ns and a load of 0.0234 pF, setup and hold at slews of 0.51636 ns on both pins, and the shortest pulse at a clock slew of 0.0186 ns.

==============================  ======  ======
Figure                          typ     slow
==============================  ======  ======
Area (um2)                      14.52   14.52
Leakage, mean over states (nW)  0.210   0.888
D capacitance (fF)              4.45    4.29
CLK capacitance (fF)            2.45    2.37
QN max_capacitance (pF)         0.1080  0.0648
D to QN rising (ps)             387.7   604.4
D to QN falling (ps)            327.9   598.0
CLK rising to QN rising (ps)    381.9   604.2
CLK rising to QN falling (ps)   383.2   651.7
Setup of D to CLK falling (ps)  412.6   455.7
Hold of D to CLK falling (ps)   -299.6  -357.4
Shortest CLK high pulse (ps)    103.2   174.5
==============================  ======  ======


Bench results
-------------

From ``signoff run signoff/jolatch.toml`` of 2026-12-19 (signoff 1.6c, SIGNOFF OPEN) and ``signoff run signoff/jolatch-skew.toml`` of 2026-12-19 (signoff 1.6c, SIGNOFF OPEN), read by ``python3 -m jolatch.datasheet``. Each value is the worst at its corner, over mismatch samples where the row takes them.

==============  =============  =============  =======  ================  ======
Row             Configuration  Corner         Worst    Limit             Status
==============  =============  =============  =======  ================  ======
latch4t_fmin    jolatch        typ temp=125   0.1003   at most 5 MHz     met
latch4t_fmin    jolatch        slow temp=125  0.03179  at most 5 MHz     met
latch4t_fmin    jolatch        fast temp=125  0.4264   at most 5 MHz     met
latch4t_fmin    jolatch-skew   sf_hot         0.1321   at most 5 MHz     met
latch4t_fmin    jolatch-skew   fs_hot         0.09262  at most 5 MHz     met
latch4t_fmin    jolatch-skew   ff_hot         0.4264   at most 5 MHz     met
latch4t_write1  jolatch-skew   ss_cold        0.4765   at most 0.349 ns  missed
latch4t_write1  jolatch-skew   sf_cold        0.3287   at most 0.349 ns  met
==============  =============  =============  =======  ================  ======


Usage limits
------------

Drawn from the tables above by ``python3 -m jolatch.datasheet``.

=================================  ============  ================================
Limit                              Value         Basis
=================================  ============  ================================
Weakest driver of D                sg13g2_inv_1  stated; pass_sta is open
Lowest clock rate (50 % duty)      0.426 MHz     worst, at ff_hot in jolatch-skew
Shortest CLK high pulse when cold  0.476 ns      worst, at ss_cold
=================================  ============  ================================
