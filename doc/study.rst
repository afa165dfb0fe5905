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
.. end of the tables written by python3 -m holdcell.study --rst
