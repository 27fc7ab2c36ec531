First sizing of jl_latch4t_1
============================

jl_latch4t_1 writes a 1 through its NMOS pass gate, so the inner node X only rises to about VDD - Vtn before the restorer takes over. The inverter must therefore switch well below that level when the NMOS threshold is highest, at ss and sf, 1.08 V, -40 C. A 0 is written against the restorer, which must stay weak enough for the pass gate to win at fs and sf, 1.20 V, 125 C, and strong enough to hold a 1 against the leakage of the pass gate. The sizes below meet all three on the schematic ``cells/jl_latch4t_1.spice``.

Sizes
-----

======  =========================  ============  ======  ======  ===========
Device  Role                       Model         W (um)  L (um)  First cut
======  =========================  ============  ======  ======  ===========
XMPASS  pass gate, CLK, D to X     sg13_lv_nmos  0.78    0.50    0.60 / 0.13
XMN     inverter pull-down         sg13_lv_nmos  0.78    0.50    0.60 / 0.13
XMP     inverter pull-up           sg13_lv_pmos  0.30    0.13    0.30 / 0.13
XMREST  restorer, gate QN, to X    sg13_lv_pmos  0.30    1.00    0.30 / 0.50
======  =========================  ============  ======  ======  ===========

In the kit's models a longer sg13_lv channel has a lower threshold voltage, and the write of a 1 when cold is decided by thresholds rather than by drive. Lengthening the pass gate from 0.13 to 0.30 um raises X 1 ns after the CLK edge at ss_cold from 0.561 to 0.639 V, and lengthening XMN to 0.30 um moves the switching threshold VM there from 0.505 to 0.448 V. Together they bring the shortest write pulse at ss_cold from 2.8 ns with the first-cut sizes down to 0.36 ns. The latch4t_write1 bench of the skew configuration, on the extracted cell with the same driver, then gave 0.477 ns at ss_cold against its limit of 0.349 ns, so both devices were lengthened to 0.50 um, which brings the schematic's figure down to 0.279 ns and the extracted one to 0.358 ns. The limit is twice the slow Liberty's shortest CLK pulse, and the resize also raised that pulse, so the limit moved with it from 0.349 to 0.405 ns. Longer still gave no more (0.279 ns at 0.60 um), and a 0.80 um pass gate was slower (0.328 ns). Both NMOS devices are at the widest the layout generator accepts. XMP stays at its minimum size, because a longer XMP made the write of a 1 slower at both cold corners. The restorer is 1.00 um long, the longest length the sizing bench tried, which costs about 20 ps of write pulse at ss_cold and halves the level that X reaches while the restorer fights a write of 0.

A longer XMN also gives QN a weaker pull-down than the first cut, and a longer pass gate loads CLK with more gate area. Neither is characterised here.

Benches
-------

The two decks in ``benches/sizing/`` instantiate the schematic several times, one copy for each figure, and drive D from a kit sg13g2_inv_1 (the weakest driver the datasheet will allow). CLK comes from an ideal source with 50 ps edges, and QN carries 2 fF.

- ``latch4t_write1.cir`` finds VM from a DC sweep with X forced (the X voltage where QN = X), and the level X reaches 1 ns after the CLK edge through the pass gate alone, with QN tied to VDD so that the restorer stays off. The margin is that level minus VM. It then finds the shortest CLK pulse that writes a 1 into a stored 0.
- ``latch4t_write0.cir`` finds VM, and the level X settles at with CLK high, D low and QN tied to VSS, so that the restorer is fully on. The margin is VM minus that level, and it must be positive for a 0 to be written at all. It then finds the shortest CLK pulse that writes a 0 into a stored 1.

Both decks also check that the restorer holds a 1 with CLK and D low. X is found with QN tied to VSS, and QN is then read from the inverter's DC transfer curve at that X. The 1 is held when X is at least 90% of VDD and QN at most 10% of VDD.

The shortest pulse is found by bisection inside one ngspice process for each corner. The first trial uses an 8 ns pulse, and if that does not write, the write fails and no further trial runs. Otherwise 12 more trials halve the interval, which gives a resolution of 2 ps. The pulse width is measured at 50% of VDD, and the runner checks every trial's measured width against the width asked for. A trial counts as written when the cell has reached the new state 10 ns after CLK falls. For a 1 that means X at least 90% and QN at most 10% of VDD. For a 0 it means QN at least 90% of VDD and X at most half of VDD, because a stored 0 is not restored and the falling CLK edge pulls X slightly below VSS. The table gives the shortest pulse that wrote. Near that width the latch resolves slowly, so with 30 ns instead of 10 ns after the pulse the figure at ss_cold dropped from 0.355 to 0.344 ns with the 0.30 um lengths. A maximum time step of 5 ps instead of 20 ps moves it by at most one 2 ps step.

Results
-------

Write of a 1 into a stored 0:

=======  =======  =======  ========  ======  ================  ==========  ===================  ==========  ===========
Corner   Process  VDD (V)  Temp (C)  VM (V)  X after 1 ns (V)  Margin (V)  Shortest pulse (ns)  Held X (V)  Held QN (V)
=======  =======  =======  ========  ======  ================  ==========  ===================  ==========  ===========
typ      tt       1.20     25        0.478   0.843             0.364       0.113                1.200       0.000
slow     ss       1.08     125       0.425   0.744             0.319       0.174                1.080       0.000
fast     ff       1.32     -40       0.526   0.963             0.437       0.076                1.320       0.000
ss_cold  ss       1.08     -40       0.435   0.651             0.216       0.279                1.080       0.000
sf_cold  sf       1.08     -40       0.463   0.674             0.211       0.225                1.080       0.000
=======  =======  =======  ========  ======  ================  ==========  ===================  ==========  ===========

Write of a 0 into a stored 1, against the restorer:

======  =======  =======  ========  ======  ======================  ==========  ===================  ==========  ===========
Corner  Process  VDD (V)  Temp (C)  VM (V)  X against restorer (V)  Margin (V)  Shortest pulse (ns)  Held X (V)  Held QN (V)
======  =======  =======  ========  ======  ======================  ==========  ===================  ==========  ===========
fs_hot  fs       1.20     125       0.451   0.036                   0.416       0.113                1.199       0.000
sf_hot  sf       1.20     125       0.520   0.043                   0.477       0.121                1.200       0.000
======  =======  =======  ========  ======  ======================  ==========  ===================  ==========  ===========

The slowest write of a 1 is 0.279 ns at ss_cold, against 2.8 ns with the first-cut sizes. The 0 is written at fs_hot and sf_hot with 0.113 and 0.121 ns, and the restorer holds a 1 at every corner in both tables.

The runner fails when a size is outside what the layout generator accepts (NMOS W 0.30 to 0.78 um, PMOS W 0.30 to 1.29 um, L 0.13 to 1.00 um, all on the 0.005 um grid), when a write of a 1 needs more than 2 ns, when a write does not happen with an 8 ns pulse, when the level against the restorer is not below VM, or when the restorer does not hold a 1.

Running it
----------

The tables above were made on 2026-12-19 with the command below, run from the top of the repository. It took 7 ngspice runs with 91 transient trials and 9 s of wall time on 6 cores.

.. code-block:: sh

   python3 -m jolatch.sizing

You need ngspice on PATH and ``PDK_ROOT`` pointing at a folder that holds ``ihp-sg13g2``. Each corner runs in its own folder under ``build/sizing/`` with a copy of the kit's ``.spiceinit``, the deck, the schematic and a ``corner.inc`` that selects the models, supply and temperature. ngspice's output stays there as ``ngspice.out`` and ``ngspice.err``, and ``build/sizing/summary.rst`` holds the tables. The command prints its progress, the run count and the wall time, and exits with 1 when a limit is missed. An ngspice error, a measurement that did not trigger or a line the runner cannot read stops it with an error.

To try other sizes without editing the schematic, give them in micrometres, for example ``python3 -m jolatch.sizing --size XMREST=0.30/0.50``. The tests are in ``tests/test_sizing.py``, and ``python3 -m pytest tests/test_sizing.py`` runs them in about 10 s.

What was not run
----------------

Every figure in the tables on this page comes from the schematic, so wiring and diffusion parasitics are missing from them. The one result from an extracted netlist is the latch4t_write1 bench of the skew configuration, quoted in the sizing section above. The following were not run on the schematic:

- mismatch, so every figure is for nominal devices,
- retention of a stored 0 and the minimum clock rate (latch4t_fmin),
- the write of a 1 at fs_hot, sf_hot and ff_hot, and the write of a 0 at the Liberty corners and the cold corners,
- read disturb, the delay from CLK or D to QN, the CLK load, energy and leakage.
