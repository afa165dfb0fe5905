Topology study
==============

The study compares the three NCL topologies of "A New CMOS Topology for Low Voltage Null Convention Logic Gates Design" (static, semi-static and the hold loop) after extraction, and picks the one that the core library is built in. It covers the gates and drives below, each in the three topologies, at both corners of ``signoff/holdcell.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - gate
     - drive
     - FO4 load
   * - TH22 (2-of-2)
     - X1
     - four inputs of ``hc_inv_x1``
   * - TH34W22 (3W22-of-4)
     - X1
     - four inputs of ``hc_inv_x1``
   * - TH22 (2-of-2)
     - X4
     - four inputs of ``hc_inv_x4``

``make study`` (``python3 -m holdcell.study --rst``) reads the results of the last ``make`` and writes one table for each gate and drive to ``build/study/GATE_xN.csv``, and to the generated part of this page. It runs in CI after the build, and fails on any error below.

Load and input edge
-------------------

Every figure is taken with a capacitor as the load, four times the worst input capacitance (``rise_capacitance`` or ``fall_capacitance`` of any pin) of the inverter of the same drive at the same corner. Real inverters load a rising output about 10 % more than that capacitor, because their inputs couple to their outputs, so the study never mixes the two.

The input edge has the slew that a chain of such inverters gives, each driving the same capacitor. A rising input takes the rising output slew of the inverter and a falling input the falling one. The slews are the fixed point of the inverter's own slew tables: starting from 200 ps, each round takes the rising output slew at the falling slew of the round before, and the other way round. After 12 rounds the slews must move by less than 0.01 ps, or the study fails.

Where the characterisation tables hold the FO4 point, the study interpolates them there, linearly in the input slew and the load. Where the point lies outside a table, the study runs the characteriser's own decks at that one point, for every side state of the arc, under ``build/study/CORNER/CELL/``. For X1 and X4 the point lies inside the tables, which span 1 to 32 inverter loads, so the study simulates nothing.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - taken as
   * - area
     - width times height of the placed cell, from ``build/cells.json``
   * - worst input capacitance
     - the greatest of every pin and direction
   * - mean and worst delay
     - the mean and the greatest over every arc and output edge, 50 % to 50 %
   * - energy per output transition
     - the mean over every arc and output edge of what the supply gives from the input edge on, less leakage. This is the characteriser's energy with the load's C·V² added back on rising outputs, because the NCL paper integrates the supply current.
   * - energy of one NCL cycle
     - the sum of the four input edges of one DATA and NULL wavefront, the edges that move no output included. The inputs of the first set of the gate (A and B for both gates) rise in pin order, then fall in the same order. An edge that moves Q takes the arc's energy at the FO4 point. An edge that moves no output takes the energy that the characteriser records for that very state, at the input slew and the smallest load of the grid.
   * - mean and worst leakage
     - over every static state, hold states included
   * - peak and RMS supply current
     - the greatest over every arc and output edge, over the transition window of the characterisation
   * - GTPS/EPT
     - the NCL paper's speed-energy figure (section IV B): one over the mean delay, over the energy per output transition

Each table has a row for each topology and corner, and every figure is followed by its percentage of the hold-loop topology at the same corner. An arc table holds the slowest side state at each grid point, so an arc with several side states (TH34W22) gives the figures of its worst side state.

Winner
------

The rule was fixed before the first figure was seen. Among the topologies whose TH34W22 X1 switches and holds correctly at both corners, every topology whose worst peak supply current at the typical corner lies within 5 % of the lowest forms the tie set, and the one in the tie set with the highest GTPS/EPT wins. Both figures are taken over the three studied cells of a topology at the typical corner: the peak is the greatest of the three, and the GTPS/EPT is their geometric mean, so that no one gate or drive weighs more than another.

A TH34W22 X1 switches and holds correctly when its characterisation passes at both corners, because the characteriser fails a cell whose output misses its rail after an edge or leaves it on an edge that should hold. Such a failure is a ``characterise`` line of ``build/misses.txt``, and the study then leaves that topology out of the rule and lists it.

The winner is recorded as ``winner`` in the ``[study]`` table of ``cells/library.toml``. The study recomputes it on every run and fails when the two differ. While a studied cell is not in ``cells/library.toml`` yet, the rule cannot be applied, and the study gives ``undecided``. The recorded value is then ``undecided`` too, so the build passes, and ``library:study:topologies`` stays in ``signoff/pending``. Once the last studied cell is listed, the recomputed winner differs from ``undecided`` and the study fails until the winner is recorded.

The study fails, and decides nothing, when a listed studied cell or its inverter has no characterisation result at a corner (other than a TH34W22 X1 with its miss recorded), when a result or ``build/cells.json`` is missing, does not parse or lacks a field or a table entry, when an arc is neither positive nor negative unate, when an FO4 point outside the tables cannot be simulated, or when the recorded winner is missing or names no topology. Two topologies of equal GTPS/EPT in the tie set are an error, never a coin toss.

Results
-------

.. tables written by python3 -m holdcell.study --rst
.. on commit d5e7d67 at 2026-12-20 10:14 UTC, over the build folder of that working tree

TH22 (2-of-2) X1
~~~~~~~~~~~~~~~~

FO4 load of ``hc_inv_x1``: typ_3p3V_25C 24.57 fF with input slews of 147.8 ps rising and 124.6 ps falling, slow_3p0V_125C 23.51 fF with input slews of 218.3 ps rising and 171.6 ps falling. Each figure is followed by its percentage of the hold-loop topology at the same corner.

.. list-table:: TH22 (2-of-2) X1, extracted, into FO4
   :header-rows: 1

   * - topology
     - corner
     - area (um²)
     - worst input capacitance (fF)
     - mean delay (ps)
     - worst delay (ps)
     - energy per output transition (fJ)
     - energy of one NCL cycle (fJ)
     - mean leakage (pW)
     - worst leakage (pW)
     - peak supply current (uA)
     - RMS supply current (uA)
     - GTPS/EPT (GTPS/pJ)
     - GTPS/leakage (GTPS/pW)
   * - static
     - typ_3p3V_25C
     - 31.45 (75.0 %)
     - 9.09 (150.5 %)
     - 262.4 (102.6 %)
     - 283.9 (95.5 %)
     - 248.4 (99.7 %)
     - 500.4 (86.4 %)
     - 1.161 (78.8 %)
     - 1.434 (83.7 %)
     - 407.7 (101.5 %)
     - 206.1 (96.6 %)
     - 15.35 (97.8 %)
     - 3.282 (123.6 %)
   * - semistatic
     - typ_3p3V_25C
     - 20.97 (50.0 %)
     - 6.00 (99.4 %)
     - 315.9 (123.6 %)
     - 391.9 (131.8 %)
     - 325.6 (130.7 %)
     - 655.7 (113.3 %)
     - 1.199 (81.4 %)
     - 1.433 (83.7 %)
     - 422.0 (105.0 %)
     - 219.1 (102.7 %)
     - 9.72 (61.9 %)
     - 2.641 (99.4 %)
   * - loop
     - typ_3p3V_25C
     - 41.93 (100.0 %)
     - 6.04 (100.0 %)
     - 255.6 (100.0 %)
     - 297.4 (100.0 %)
     - 249.2 (100.0 %)
     - 578.9 (100.0 %)
     - 1.473 (100.0 %)
     - 1.713 (100.0 %)
     - 401.7 (100.0 %)
     - 213.3 (100.0 %)
     - 15.70 (100.0 %)
     - 2.656 (100.0 %)
   * - static
     - slow_3p0V_125C
     - 31.45 (75.0 %)
     - 8.78 (150.6 %)
     - 396.8 (101.3 %)
     - 421.1 (93.2 %)
     - 197.8 (99.7 %)
     - 399.1 (86.4 %)
     - 157.577 (85.3 %)
     - 222.161 (86.3 %)
     - 237.4 (101.7 %)
     - 118.8 (97.4 %)
     - 12.74 (99.0 %)
     - 0.016 (115.7 %)
   * - semistatic
     - slow_3p0V_125C
     - 20.97 (50.0 %)
     - 5.74 (98.5 %)
     - 495.7 (126.6 %)
     - 624.7 (138.2 %)
     - 265.1 (133.6 %)
     - 533.5 (115.5 %)
     - 160.766 (87.1 %)
     - 222.161 (86.3 %)
     - 246.0 (105.3 %)
     - 125.7 (103.1 %)
     - 7.61 (59.1 %)
     - 0.013 (90.7 %)
   * - loop
     - slow_3p0V_125C
     - 41.93 (100.0 %)
     - 5.83 (100.0 %)
     - 391.6 (100.0 %)
     - 452.1 (100.0 %)
     - 198.4 (100.0 %)
     - 461.9 (100.0 %)
     - 184.637 (100.0 %)
     - 257.576 (100.0 %)
     - 233.5 (100.0 %)
     - 121.9 (100.0 %)
     - 12.87 (100.0 %)
     - 0.014 (100.0 %)

.. list-table:: NCL paper, Table I, 2-of-2: percent of the proposed (hold-loop) topology at 65 nm, 1 V, 25 C
   :header-rows: 1

   * - drive
     - topology
     - area
     - input capacitance
     - parasitic capacitance
     - GTPS/EPT
     - GTPS/leakage
   * - X2
     - static
     - 71.4
     - 98.4
     - 82.0
     - 102.3
     - 108.3
   * - X2
     - semistatic
     - 50.0
     - 59.0
     - 47.0
     - 58.4
     - 58.3
   * - X7
     - static
     - 71.4
     - 106.5
     - 92.8
     - 74.9
     - 75.0
   * - X7
     - semistatic
     - 50.0
     - 58.1
     - 53.7
     - 64.4
     - 62.5
   * - X13
     - static
     - 81.3
     - 88.5
     - 76.7
     - 69.4
     - 60.0
   * - X13
     - semistatic
     - 68.8
     - 100.0
     - 86.7
     - 74.9
     - 80.0

TH34W22 (3W22-of-4) X1
~~~~~~~~~~~~~~~~~~~~~~

Not tabled:

- static at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml
- semistatic at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml
- loop at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml

.. list-table:: NCL paper, Table I, 3W22-of-4: percent of the proposed (hold-loop) topology at 65 nm, 1 V, 25 C
   :header-rows: 1

   * - drive
     - topology
     - area
     - input capacitance
     - parasitic capacitance
     - GTPS/EPT
     - GTPS/leakage
   * - X2
     - static
     - 81.8
     - 111.7
     - 111.1
     - 99.1
     - 151.6
   * - X2
     - semistatic
     - 77.3
     - 64.2
     - 80.3
     - 47.0
     - 87.1
   * - X7
     - static
     - 81.8
     - 129.7
     - 109.3
     - 78.3
     - 112.0
   * - X7
     - semistatic
     - 77.3
     - 65.3
     - 77.7
     - 57.4
     - 84.0
   * - X13
     - static
     - 84.0
     - 129.0
     - 100.5
     - 72.8
     - 94.1
   * - X13
     - semistatic
     - 72.0
     - 87.1
     - 75.6
     - 64.7
     - 82.4

TH22 (2-of-2) X4
~~~~~~~~~~~~~~~~

Not tabled:

- static at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml
- semistatic at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml
- loop at typ_3p3V_25C, slow_3p0V_125C: not in cells/library.toml

.. list-table:: NCL paper, Table I, 2-of-2: percent of the proposed (hold-loop) topology at 65 nm, 1 V, 25 C
   :header-rows: 1

   * - drive
     - topology
     - area
     - input capacitance
     - parasitic capacitance
     - GTPS/EPT
     - GTPS/leakage
   * - X2
     - static
     - 71.4
     - 98.4
     - 82.0
     - 102.3
     - 108.3
   * - X2
     - semistatic
     - 50.0
     - 59.0
     - 47.0
     - 58.4
     - 58.3
   * - X7
     - static
     - 71.4
     - 106.5
     - 92.8
     - 74.9
     - 75.0
   * - X7
     - semistatic
     - 50.0
     - 58.1
     - 53.7
     - 64.4
     - 62.5
   * - X13
     - static
     - 81.3
     - 88.5
     - 76.7
     - 69.4
     - 60.0
   * - X13
     - semistatic
     - 68.8
     - 100.0
     - 86.7
     - 74.9
     - 80.0

Recomputed winner
~~~~~~~~~~~~~~~~~

The rule gives: **undecided** (not tabled: th22 x4 loop, th22 x4 semistatic, th22 x4 static, th34w22 x1 loop, th34w22 x1 semistatic, th34w22 x1 static).

.. end of the tables written by python3 -m holdcell.study --rst

The tables above were written by ``make study`` on commit d5e7d67, over a build made by ``taskset -c 0,1 make`` on commit a6edb4d of the same branch. No file that the build reads changed between the two commits. The library then held the TH22 X1 cells only, so the other tables are empty and the winner is undecided.

Comparison with the NCL paper
-----------------------------

The percentages of "A New CMOS Topology for Low Voltage Null Convention Logic Gates Design" (section IV B, Table I) are printed beside each table as context, never as a pass mark. They were measured in a 65 nm bulk process at 1 V and 25 C, at drives X2, X7 and X13, so only the orders compare. The paper gives no energy of an NCL cycle, no supply current and no leakage apart from GTPS over the mean leakage. The sentences below hold for the run named above.

Area agrees. The static TH22 takes 75.0 % of the hold-loop area and the semi-static 50.0 %, against 71.4 % and 50.0 % at the paper's X2. The four devices of the loop are a fixed cost in both processes.

GTPS/EPT agrees in order. The semi-static TH22 reaches 61.9 % of the hold loop at tt and 59.1 % at ss, against 58.4 % at the paper's X2, because its falling output must overcome the keeper: its mean delay is 123.6 % and its energy per output transition 130.7 % of the hold loop at tt. The static TH22 reaches 97.8 % and 99.0 %, close to the paper's X2 (102.3 %) and well above its X7 and X13 (74.9 % and 69.4 %). The 2.2 % between the static and the hold-loop TH22 at tt is larger than the study's own error on that ratio (below).

Input capacitance differs. In the paper the semi-static gate has about 59 % of the hold loop's input capacitance and the static gate about the same as the hold loop. Here the semi-static TH22 has 99.4 % and the static 150.5 %. Each input of the semi-static cell drives SET and RESET devices of 1.0 and 2.2 um, as wide as those of the static cell, while the hold-loop cell's are 0.8 and 0.9 um, because they drive only P0 or N0 and one gate of the loop. Per input, the static cell has 3.81 um of gate, the semi-static 3.2 um and the hold loop 2.31 um, two minimum hold devices included. The measured capacitances of the semi-static and hold-loop cells are equal although their gate widths are not, which this study did not pursue.

Leakage differs in part. The hold-loop TH22 leaks the most (the static cell's mean leakage is 78.8 % of it at tt), so the static cell's GTPS over leakage is 123.6 %, in the same direction as the paper's X2 (108.3 %). The semi-static cell reaches 99.4 % here against 58.3 % in the paper, because its leakage is close to that of the other two.

The energy of one NCL cycle shows what the paper's energy per transition leaves out. The hold-loop TH22 pays for the input edges that move no output, because they swing its inner nodes, so its cycle costs 578.9 fJ at tt against 500.4 fJ for the static cell (86.4 %), while the two energies per output transition differ by 0.3 %.

Checks of the method
--------------------

``tests/test_study.py`` checks the study on synthetic characterisation results whose figures follow in closed form: the interpolation on a plane and just inside and outside each end of both axes, the FO4 slews against the closed form of a linear inverter (and against the same inverter with its edges swapped), the mean and worst delay, worst input capacitance, mean and worst leakage and worst peak and RMS current with the greater value on either input, the load's C·V² on rising outputs only, and the cycle energy of TH22 edge by edge. The rule is checked with peaks of 1.00, 1.04 and 1.08 and speed-energy in reverse order, in both orders, with a second candidate at 1.0499 and 1.0501 times the lowest peak, and with equal speed-energy, which must fail. Whole runs on a synthetic build must decide and agree with the record, fail on a record that differs or is missing or garbled, stay undecided without error while a studied cell is not listed, fail where a listed cell or its inverter lacks a result at one corner or has a garbled result or no size, and leave out a topology whose TH34W22 X1 has a characterisation miss.

The study's own deck is measured again with ngspice. The static TH22 schematic of ``tests/cases/th22.spice`` is simulated by the study at 150 ps into 20 fF, outside any table, and the same deck with its ``wrdata`` replaced by ``.meas`` (``TRIG`` and ``TARG`` at 50 %, ``INTEG`` of the supply current less its standing current, ``MAX`` of its magnitude) must give the delay within 1 ps, the supply energy within 2 % and the peak within 1 %, each edge on its own. Each edge's figures against the other edge's second run, and the load's C·V² given to the other edge, must miss. The same cell characterised on a 2 by 2 grid around that point (63 and 200 ps, 12 and 24 fF) must give, interpolated there, the delay, the supply energy and the rising output's peak within 2 % of the simulation at the point.

Interpolation error
-------------------

``python3 -m holdcell.study --direct`` simulates every FO4 point, inside the tables too, including the inverter's slews, and writes its tables to ``build/study/direct/``. On commit 0436d6c over the build named above it took 42.6 s for 82 decks. Against the interpolated tables, the FO4 slews moved by up to 3.5 %, the mean delays by up to 0.5 %, the worst delays by up to 1.2 %, the energies per output transition and per cycle by up to 0.6 %, the worst peak supply current by up to 0.3 % and GTPS/EPT by up to 1.0 %. The static TH22's GTPS/EPT was 97.8 % of the hold loop's at tt both ways.

A falling output's peak is the current through both devices of the output stage, which the grid follows only roughly. A one-off comparison of every arc of these cells, by a script (not committed) that called the study's simulator at the FO4 points, found it up to 19 % above the simulation when interpolated. It never sets the worst peak of a TH22 X1, whose rising output draws 1.7 to 3.8 times as much at the middle point of the grid. The X4 point lies between the grid's columns of 10 and 32 inverter loads, wider apart than at X1, so ``--direct`` should be compared once the X4 cells are built.

Run time
--------

``make study`` read the build above in 0.1 s and simulated nothing. It only reads the characterisation results, so its time grows with the number of studied cells, not with their simulations.
