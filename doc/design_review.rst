Design review
=============

The architecture was reviewed before design work began. Each finding below was fixed in the plan. The last column names the test or run that covers it now, or the part of the work that will.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Views written in place under ``views/`` were compared with themselves, the Verilog ``specify`` took the previous commit's Liberty, and the block linked the previous commit's LEF.
     - high
     - Every stage writes under ``build/``. ``[[rebuilt]]`` pairs ``views/*`` with ``build/views/*``, and ``make views-update`` (never run by CI) copies them. Verilog is written after the Liberty and the block after every LEF and GDS of the same build.
     - ``signoff run`` check ``rebuilt`` for LEF, Liberty and Verilog, and ``tests/test_verilog.py`` (``test_changed_liberty_delay_reaches_the_rebuilt_model``). The block links the LEF, GDS and typical Liberty of the same ``make``.
   * - R2
     - Hysteresis models that start at X kept every register, completion and acknowledge of the pipeline at X through NULL and DATA.
     - high
     - Models power up at 0. The bench starts with a NULL phase and fails on X after it. The undefined power-up state of silicon stays listed in ``signoff/pending`` until resettable variants exist.
     - ``tests/test_verilog.py`` runs the TH22 and 3W22-of-4 models of the Verilog writer in an Icarus bench from power-up (``test_model_sets_holds_and_resets_as_its_statetable``), and a TH22 model that powers up at X (``test_model_that_powers_up_at_x_fails_the_bench``) must fail it. The pipeline bench is not yet covered (the NCL pipeline block).
   * - R3
     - ``hc_inv_x4`` drove the output acknowledge that the bench also drove, and a correct three-stage pipeline failed on its first NULL wavefront.
     - high
     - Ports ``ko`` (out) and ``ki`` (in). Each channel's 4-phase order is checked on its own, and output tokens are checked against input tokens.
     - Not yet covered (the NCL pipeline block and its bench).
   * - R4
     - ``hc_th34w22_semistatic_x1`` with a minimum keeper does not reset at ss 3.0 V 125 C or at tt.
     - medium
     - A keeper of series minimum devices on each side, each side the shortest stack that meets the write-margin row at both corners, write ratios stated in the gate table, own DC write bench with its margin as a ``[[spec]]`` row at both corners.
     - ``signoff run`` checks ``logic`` and ``spec`` (``semistatic_write``) for ``hc_th22_semistatic_x1``. ``tests/test_benches.py`` finds the stacks with the write bench and requires a 3W22-of-4 entry to take three NMOS, two missing the row at ss. The 3W22-of-4 cells themselves are not yet covered (3W22-of-4 gate).
   * - R5
     - Subtracting the load's C·V² on every arc made the falling-arc energy of ``hc_inv_x1`` negative.
     - medium
     - C·V² is subtracted only where the output rises. The cross-check also discharges the capacitor.
     - ``tests/test_characterise.py`` charges and discharges a known capacitor through the supply (``test_supply_energy_of_a_capacitor``, ``test_swapped_edge_misses_the_capacitor``), and ``signoff run`` check ``arcs`` compares rise plus fall energy of ``hc_inv_x1``.
   * - L1
     - The rule table stopped on the shipped kit: placeholders in the main deck, kit disagreements on ``AFil.b`` and ``GFil.j``, and ``M2.c1`` only in the extra deck.
     - high
     - Both decks are read, ``Mn_*`` keys are expanded to Metal2 to Metal5, only rules that a relation uses are compared, kit disagreements are listed, and every relation must find a rule.
     - ``tests/test_rules.py`` on the kit's deck: ``M2.c1`` is 0.05 um, ``AFil.b`` and ``GFil.j`` are listed as disagreements, every relation has its value, and garbled and missing decks, a missing rule and a renamed ``M1.b`` fail with named errors.
   * - L2
     - Two planted faults could never count: the sharing-sign flip gave no GDS, and the 3W22 swap stopped ``make`` at ``signoff extract``.
     - high
     - Fault builds redraw only the touched cells' GDS and never extract. The pre-draw check covers routed metal only.
     - The dropped-rule fault redraws only ``hc_inv_x1`` and counts in ``signoff run`` check ``faults``. ``tests/test_build.py`` applies the fault's patch to a copy and shows that the copy still writes the inverter, with its contacts against the gate. The sharing-sign and 3W22 faults are not yet covered (2-of-2 and 3W22-of-4 gate issues).
   * - L3
     - The 2-core CI plan summed to 105 minutes.
     - high
     - Draw-only fault builds, the study reads the characterisation runs, and planned figures are replaced by measured ones.
     - Each step of ``.ci/run`` prints its time. ``doc/ci.rst`` holds the whole ``.ci/run`` timed on two pinned cores.
   * - L4
     - The winner rule could cycle with near-equal peak currents.
     - medium
     - A tie set within 5 % of the lowest peak, the best speed-energy figure in it wins, and the winner is recorded and recomputed.
     - ``tests/test_study.py`` holds near-equal candidates in both orders (``test_tie_set_just_inside_and_just_outside_five_percent``, ``test_highest_speed_energy_wins_in_both_orders``), and ``make study`` recomputes the winner on every CI run against the one recorded in ``cells/library.toml``. The study stays undecided until every studied cell is in the library.
   * - B1
     - Characterisation time depended on an unstated time-step limit.
     - medium
     - Maximum step 20 ps, a stop time for each load column, and a 1 ps comparison within 0.5 ps as a test.
     - ``tests/test_characterise.py`` (``test_one_picosecond_step_gives_the_same_delays``) compares a 1 ps run of the inverter with the 20 ps run within 0.5 ps.
   * - B2
     - A 14-pitch row held only a small X1, and folding X1 grew the exhaustive search of the hold-loop 2-of-2 cell to 58 million candidates.
     - medium
     - X1 widths are fixed in the gate table before the row is derived and X1 is one finger. Identical fingers are interchangeable in the exhaustive search, and the test checks the candidate count.
     - ``cells/library.toml`` holds the X1 widths and ``tests/test_template.py`` the derived row. ``tests/test_place.py`` checks the candidate count of the inverter and of test netlists up to the static 2-of-2 gate, and ``tests/test_library.py`` that of the three 2-of-2 library cells before it compares their widths with the exhaustive search.
   * - B3
     - The peak and RMS check drove a resistor with a ramp that then held, so the 1 % window never closed.
     - medium
     - A triangle of rise T and fall T, and a case whose tail stays above 1 % must fail.
     - ``tests/test_characterise.py`` (``test_triangle_peak_and_rms``, ``test_triangle_with_a_tail``) against the closed form. The topology study that reports these figures is not yet built.

Second review
-------------

The changed parts of the plan (the row template with ``DigiBnd`` and layers past the outline, relations that must find a rule, the router over the whole cell, the placement objective and the probe cells) were reviewed once more, with the failing cases drawn with klayout.db and run through the kit's decks.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - Diffusions at half of ``Act.b`` from the rail edges let a flipped row's gate end caps (``Gat.c``) come 0.21 um from ours and overlap them, which joins two cells' gates. A cell alone is clean.
     - high
     - A rail-side margin of the largest of ``Act.b``/2, ``Gat.b1``/2 and ``Gat.c`` + ``Gat.b``/2 (0.27 um). The row stays 13 pitches.
     - ``signoff run`` check ``abutment`` (flipped rows, a cell against itself and the others) passes for every library cell and every probe, and check ``routed`` for the block. ``tests/test_template.py`` refuses a rail-side margin one grid step inside the rule.
   * - T2
     - A 0.32 um rail is wider than 0.30 um, so ``M1.e`` asks for 0.22 um beside a parallel run over 1 um, and a pin's Via1 landing on track 1 is 0.155 um from the rail.
     - high
     - The rail is the widest that leaves a Via1 landing on track 1 at ``M1.b`` and stays at or below the ``M1.e`` width (0.27 um). The block's follow-pins take the same width.
     - ``tests/test_template.py`` refuses a rail one grid step wider than either limit. ``tests/test_draw.py`` has the pre-draw check one grid step past ``M1.e`` and ``M2.e``, and ``hc_probe_far_tracks`` (a long wire and a pin on the first track beside each rail) passes ``drc``, ``lvs`` and ``abutment`` in the probe run. The routed block uses follow-pins of the rail width.
   * - T3
     - The width-then-gap-cut-then-span objective on a 24-device static 3W22-of-4 netlist took 475 s for one pairing of 144.
     - medium
     - Only the width must be OPTIMAL. A second solve under its own conflict limit improves gap cut and span with the width fixed and records its verdict.
     - The single placement model proves the width of the 24-device static 3W22-of-4 netlist OPTIMAL in about 30 s, and its second solve ends FEASIBLE at its own limit (``doc/generator.rst``). ``tests/test_place.py`` checks the recorded verdict of the second solve.
   * - T4
     - A one-pitch Metal2 hop is 0.142 um², under ``M2.d`` (0.144 um²), and the pre-draw check has no area rule for Metal2.
     - medium
     - Every Metal2 segment is at least ``M2.d`` over its width long, and minimum area is in the pre-draw check.
     - Every Metal2 end runs past its end cap so that a one-track hop meets ``M2.d``, and ``tests/test_draw.py`` (``test_metal2_area_just_past_the_limit``) holds the pre-draw check one grid step past it. The probes with Metal2 pass the kit's DRC.

Third review
------------

The parts that changed after the first library was signed off (the second solve's verdicts, two levers for cells of 20 or more devices, the keeper stack, the study's loads, drives and cycle energy, and second checks of the cell-level figures) were reviewed once more. The generated 3W22-of-4 cells were placed and routed in a copy, and the write bench and FO4 decks were run in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Four real X1 inverters load a rising output more than a capacitor of four input capacitances (``hc_inv_x1`` at tt rose in 233 ps into real inverters and in 204 ps into 29.4 fF), so FO4 figures checked against the Liberty table at 5 % fail a correct build.
     - high
     - The study's FO4 load is a capacitor of four times the input capacitance of the inverter of the same drive at that corner. FO4 figures are checked by ngspice ``.meas`` on the same deck, each edge on its own.
     - ``tests/test_second_runs.py`` (``test_fo4_against_meas``) measures both edges of the FO4 deck again with ``.meas`` within 1 ps and 2 %. ``tests/test_study.py`` (``test_study_edge_against_meas``) measures one edge of the study's own FO4 deck again with ``.meas``. The study takes every figure at the capacitor load.
   * - U2
     - Widening by a new solve depends on a FEASIBLE answer, and an unpinned OR-Tools can move the pins and the size of a cell of an unchanged commit.
     - high
     - Widening at the router's overflow gap, keeping the least-width order. The exact OR-Tools and KLayout releases are pinned and recorded in ``build/cells.json``.
     - ``tests/test_build.py`` (``test_every_dependency_is_pinned``, ``test_releases_are_recorded_and_pinned``) and ``signoff run`` check ``rebuilt``. ``tests/test_route.py`` places the extra site at the reported gap with two overflowing gaps in both orders (``test_widening_at_the_reported_gap``, ``test_overflow_gap_takes_the_most_in_both_orders``), and a cell that still overflows two sites past its least width is a miss with no layout (``test_cell_overflowing_past_two_sites_has_no_layout``). No probe of the probe run needed an extra site.
   * - U3
     - A Via1 landing drawn long in y is 0.17 um from horizontal Metal2 on the next track, under ``M2.b``.
     - medium
     - A via that ends horizontal Metal2 gets its landing long in x, and the template's pitch check covers that landing beside a line.
     - ``tests/test_route.py`` (``test_landing_long_in_x_beside_metal2_along_the_next_track``, ``test_landing_long_in_y_clashes_with_metal2_along_the_next_track``) and ``tests/test_template.py`` (``test_metal1_pitch_holds_a_landing_beside_metal2_along_the_next_track``) one grid step inside and outside ``M2.b``. The probes that route with Metal2 along the tracks (the 24-device 3W22-of-4 netlist, the static 3-of-4 and AO2-of-4 gates, the full adder and the folded NOR gates) pass ``drc``, ``lvs`` and ``abutment`` in the probe run.
   * - U4
     - One keeper length for both sides, never checked to be the shortest. The landed TH22 had four devices a side where one meets the write margin.
     - medium
     - A stack length for each side, the shortest that meets the row at both corners, and a test with each side one device shorter that must miss the row. TH22 is regenerated with one device a side.
     - ``tests/test_benches.py`` (``test_stated_stacks_are_the_shortest_that_write``, ``test_one_device_shorter_misses_the_row``, ``test_four_series_pmos_need_three_nmos``) and ``signoff run`` check ``spec`` for ``hc_th22_semistatic_x1``.
   * - U5
     - The study covers TH22 at X4, but no X4 cell was listed, signed off, characterised or placed.
     - medium
     - ``hc_th22_{static,semistatic,loop}_x4`` are library cells like the others, with ``hc_inv_x4`` for their load.
     - Not yet covered (topology study with the X4 2-of-2 gates).
