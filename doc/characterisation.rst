Characterisation
================

Every cell with logic is simulated in ngspice on the netlist that ``signoff extract signoff/holdcell.toml`` writes (``build/extracted/NAME.spice``), at each corner of the locked limits file ``signoff/holdcell.limits.toml``. The results are written as one Liberty file for each corner, and the Verilog models take their ``specify`` delays from the typical one. ``signoff run`` simulates the Liberty again in its checks ``logic``, ``liberty`` and ``arcs``, so the project only characterises and never repeats those checks.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - corner
     - process
     - supply and temperature
   * - ``typ_3p3V_25C``
     - tt
     - 3.3 V, 25 C
   * - ``slow_3p0V_125C``
     - ss
     - 3.0 V, 125 C

Simulator set-up
----------------

The decks load the same model sections as signoff's own decks: ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` at the corner's process, the typical resistor, capacitor and HBT sections, the diode section of the process and ``sg13g2_bondpad.lib``. ngspice finds the PSP models only through OSDI, which it loads from a ``.spiceinit``. The kit's own ``.spiceinit`` (under ``libs.tech/ngspice``) names its four OSDI files through ``$PDK_ROOT`` and ``$PDK``, and this machine sets ``PDK`` to another kit, so each run folder receives its own ``.spiceinit`` with those ``osdi`` lines written out in full and ``set num_threads=1``. ``SPICE_USERINIT_DIR`` points ngspice at that folder. The options are those of signoff's timing decks (``method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` with KLU), with ngspice's own ``abstol``, and the maximum step is 100 ps. On the 25 runs of A falling of ``hc_th34w22_static_x1`` at ss, the 100 ps step took 8.0 s where a 20 ps step took 10.5 s, and moved no delay by more than 0.02 % (0.3 ps), no slew by more than 0.25 % (3.1 ps), and the energy, peak and RMS current by at most 0.03, 0.08 and 0.18 % (runs of 2026-12-20). ``trtol=0.5`` was faster again (6.1 s), but the capacitor switched by the static TH22 then added 0.977 C·V² to the energy of A's rise, outside the 2 % that the tests allow, so it is not used.

One ngspice process simulates one arc in one side state over the whole grid, as a ``.control`` loop of 25 transient runs, in its own folder ``build/characterise/CORNER/CELL/ARC/``, which holds ``deck.sp``, ``deck.log`` and one ``wrdata`` file for each run. A process pool with one worker for each core of the process's CPU set runs the decks. Every run has a maximum time step of 100 ps and a stop time for each load column, and nothing is limited by wall-clock time.

Every state is reached from the all-low input state, which the simulator starts from its DC operating point. All-low resets every NCL gate, so that operating point is never one of a bistable. From there the inputs change one at a time, each with a 50 ps edge, until the state is reached: a step that moves an output is held 2 ns, as is any other step, and the last for 5 ns. The leakage job makes one such transient for every state and reads the voltage of every node of the cell at its end. Each run of an arc or of an edge that moves no output then starts in the state before its edge: the inputs stand at that state's levels from time zero, the node voltages of its transient are the run's initial conditions (``.ic``), which ngspice holds while it finds the operating point and then releases, and the measured edge starts 0.5 ns later. The run stops one settling time after the end of the edge's ramp: 2 ns plus 60 ps for each fF of load. The supply current of ``hc_inv_x1`` at ss 3.0 V 125 C falls to 1 % of its peak about 25 ps per fF after a fast edge, so this holds 2.4 times that. An edge that moves no output can leave an inner node of a long stack charging through a device that is nearly off; a run of such an edge whose supply current is still above 1 % of its peak at the stop time is run once more, 6 ns longer, in a deck of its own (``longer/`` in the edge's folder), and fails if it is still open then. A job that is not given the node voltages, as in the tests and the topology study, makes the same transient into its state itself, in ``state/`` of its folder. The load grid comes from the input capacitance of ``hc_inv_x1``, whose job therefore finds its states itself and runs with the leakage jobs, before any other capacitance, arc or hold job. Before runs started in their state, each run walked from all-low through every step of its path under its own load; the two methods gave the delays of the three 2-of-2 cells within 1.1 % at every grid point and corner, and the arc energies within 5.5 % (``hc_th22_loop_x1``), in a comparison of the two builds on 2026-12-20. The deck of A falling with Q falling of ``hc_th34w22_loop_x1`` at ss, 25 runs, took 34.7 s as walks and 14.1 s started in its state, one ngspice process each on an otherwise idle core.

Grid
----

The tables are 5 by 5. The input slew is the first index and the output load the second. Input edges are straight ramps, delays run from 50 % of the input to 50 % of the output, and slews from 20 % to 80 % of the swing. The Liberty header states these thresholds and the ramp.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - index
     - values
   * - input slew
     - 0.02, 0.063, 0.2, 0.63 and 2 ns
   * - output load
     - 1, 2, 4, 10 and 32 inputs of ``hc_inv_x1``, by its input capacitance as measured at the same corner, rounded to 0.1 fF

The middle point of the grid (0.2 ns, four inverter inputs) gives the ``specify`` delays of the Verilog models.

Measurements
------------

The measurements are plain Python over the waveforms that ngspice writes with ``wrdata``.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - method
   * - delay, slew
     - the last crossing of each output threshold after the input edge starts. The output must end within 10 % of its rail, or the run fails.
   * - arcs
     - every input to every output, rising and falling, in each side state that lets the edge happen. Each table holds the greatest value at each grid point over the side states, so the delay is that of the slowest side state.
   * - energy
     - the supply's charge from the start of the input edge to the stop time, less its standing current, times the supply voltage. Where the output rises, the load's C·V² is subtracted, because the supply charges the load only then. The transition window (below) must close before the stop time.
   * - peak and RMS supply current
     - over the transition window, which runs from the start of the input ramp until the supply current has fallen below 1 % of its peak for good. A window that does not close before the stop time is an error. These figures are kept for the topology study and are not in Liberty.
   * - leakage
     - every static state, hold states included, as the supply power at a DC operating point. The state is reached by a transient from all-low and held 5 ns, and the operating point starts from the voltage of every node of the cell at the end of that transient, so it keeps the stored level. Each state has an operating point of its own: in one operating point of every state together, the state C=1 with Q low of ``hc_th34w22_loop_x1`` came out with Q high, which that state alone keeps low. Each output must stand within 10 % of its rail in the transient and at the operating point. Each state has a ``when`` on the input pins, and on ``IQ`` where two states share their inputs. ``cell_leakage_power`` is the mean over the states.
   * - input capacitance
     - charge over swing of the input's source, for a 50 ps ramp on the pin in every state, the other pins held and the output unloaded. The runs of one state share a deck, which starts at that state's operating point. ``rise_capacitance`` and ``fall_capacitance`` are the greatest of each direction and ``capacitance`` the greatest of both.

The energy runs on to the stop time because an exponential tail still holds 1 % of the charge when its current has fallen to 1 % of the peak. Falling-output energy is negative at fast input edges, where the supply takes back more charge over the edge than it gives. Only the sum of the rise and fall energy is compared by signoff.

NCL gates
---------

An NCL cell names its gate in ``cells/library.toml`` (``gate = "th22"``), and ``holdcell.gates`` gives the gate's weights and threshold from the ``[gate.NAME]`` table. Its output expression names the output itself as the stored level, for example ``Q = "(A & B) | Q & (A | B)"``, and it must agree with the gate for every input vector and stored level, or the cell fails. All-low inputs must reset every stored output.

A state is an input vector with the level that Q holds. The states are found by a breadth-first walk from all-low, one input changing at each step, and each state keeps the shortest path that reaches it. TH22 has six states: the four input vectors with Q low, and A=1 B=0, A=0 B=1 and A=1 B=1 with Q high.

An arc is every input edge that moves Q, in every state from which that edge moves it. Each such state is a side state of the arc, and each table holds the greatest value of its side states at each grid point, so the delay is that of the slowest side state. TH22 has one side state for each arc.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - arc
     - side state
     - path from all-low
   * - A to Q rising
     - B=1, Q low
     - B rises, then A
   * - A to Q falling
     - B=0, Q high
     - A rises, B rises, B falls, then A falls
   * - B to Q rising
     - A=1, Q low
     - A rises, then B
   * - B to Q falling
     - A=0, Q high
     - A rises, B rises, A falls, then B falls

An input edge that moves no output (in TH22, A rising or falling with B low and Q low, or with B high and Q high) is simulated at each input slew with the smallest load, and its supply energy, less leakage, goes into an ``internal_power`` group on the input pin. The group's ``when`` names the other inputs and ``IQ``, and it holds ``rise_power`` and ``fall_power`` over the input slew (template ``energy_5``). Q must stay within 50 % of its rail throughout, and within 10 % of it at the end. The edges of one state that move no output share a deck, which starts at that state's operating point. Each edge of such a pair is large, of either sign, because an input edge couples into the supply through the gate capacitance, and only the sum of the rise and fall energy is a loss.

Liberty describes the cell with a ``statetable`` over the inputs and ``IQ``, an internal pin ``IQ`` and ``function : "IQ"`` on Q. Each input vector has one row, in binary order with the first input as the most significant bit, and its next state is ``H`` where the gate sets, ``L`` where it resets and ``N`` where it holds. The arcs are ``positive_unate`` and ``combinational``. The Liberty writer refuses a result that lacks a state, an arc or an edge that holds, or that gives one that all-low inputs never reach.

The Verilog model stores the level in a ``reg IQ`` that powers up at 0, the state that all-low inputs force and that Liberty and signoff take as state 0. An ``always`` block on the inputs sets it to the next-state expression, with Q replaced by ``IQ``, so the model sets, resets or holds as the statetable says, and ``Q`` is assigned from ``IQ`` under the ``specify`` delays.

Stages and files
----------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - target
     - result
   * - ``make extract``
     - ``build/extracted/NAME.spice`` by ``signoff extract``. A cell with no layout fails here and is listed by the next stage.
   * - ``make characterise``
     - ``build/characterise/CORNER/NAME.json`` with every table in SI units, and the run folders
   * - ``make lib``
     - ``build/views/lib/holdcell_CORNER.lib``
   * - ``make verilog``
     - ``build/views/verilog/NAME.v`` with the middle delays of the typical Liberty
   * - ``python3 -m holdcell fo4``
     - the fanout-of-four figures below, under ``build/fo4/``

A cell without logic (``hc_tap``) is characterised by nothing. Liberty holds it with its area from the LEF, its supply pins, ``dont_touch`` and ``dont_use``, which OpenSTA, Yosys and signoff's ``liberty`` check accept.

A cell whose characterisation fails (a missing or unreadable netlist, a gate that ``cells/library.toml`` does not define or that disagrees with the output expression, an ngspice error or a failed measurement) is listed in ``build/misses.txt`` with the deck that failed, and the other cells go on. Its results of an earlier build are deleted first. A Liberty file is written only when every cell of ``cells/library.toml`` has its results and its area, and otherwise the old file is deleted and the library is listed as a miss. The Verilog stage writes a model only where the typical Liberty gives a rise and a fall delay for every arc of the cell's logic, that is for every input whose edge moves an output in some state that all-low inputs reach, and no delay for any other pair. A cell without logic (``hc_tap`` and the fill cells) needs none. A cell whose delays are missing, incomplete or unreadable gets no model, its model of an earlier build is deleted, and it is listed in ``build/misses.txt`` under the tag ``verilog``. The load grid of a corner comes from ``hc_inv_x1``, so a failure of that cell stops every cell at its corner.

Results
-------

The figures below come from a run on 2026-12-20 on this machine (8 cores, Intel Xeon at 2.0 GHz) in a copy of the working tree on commit f25c4ff, with the TH22 schematics written by ``python3 -m holdcell schematics``: ``make gds lef``, ``signoff extract signoff/holdcell.toml``, then ``python3 -m holdcell characterise``, ``liberty`` and ``verilog``. They are read from ``build/characterise/CORNER/NAME.json`` at the middle point of the grid. For the TH22 cells a pair gives input A, then input B, and the hold energy is the sum of the rise and fall energy of one ``internal_power`` group of an input pin, over the four groups. ``signoff run signoff/holdcell.toml --only logic,liberty,arcs`` on that build passed ``liberty`` (70 items), ``logic`` (17 items) and ``arcs`` (191 items) for the four cells at both corners. The semi-static column is from the ``make`` step of ``.ci/run`` on a clean clone of commit bc8d18b, after its keeper became one device on each side, and that run's ``signoff run signoff/holdcell.toml`` passed every check. The other columns of that run equal the ones above. The one-device keeper fights the write harder than the four-device stack did, so the falling output of the semi-static cell is now about 100 ps slower at tt and 180 ps slower at ss.

.. list-table:: typ_3p3V_25C (loads 6.1 to 196.5 fF)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - ``hc_inv_x1``
     - ``hc_th22_static_x1``
     - ``hc_th22_semistatic_x1``
     - ``hc_th22_loop_x1``
   * - input capacitance
     - 6.14 fF
     - 9.09 / 8.20 fF
     - 5.79 / 6.00 fF
     - 6.04 / 5.91 fF
   * - delay, output rising
     - 177.5 ps
     - 237.0 / 267.1 ps
     - 236.7 / 268.9 ps
     - 215.2 / 222.3 ps
   * - delay, output falling
     - 147.2 ps
     - 284.3 / 302.4 ps
     - 407.6 / 425.8 ps
     - 310.4 / 320.7 ps
   * - slew, output rising / falling
     - 154.3 / 132.0 ps
     - 161.2 / 137.4 ps
     - 164.6 / 170.9 ps
     - 170.9 / 157.9 ps
   * - energy, output rising
     - 61.2 fJ
     - 51.9 / 76.4 fJ
     - 88.4 / 110.1 fJ
     - 84.0 / 91.3 fJ
   * - energy, output falling
     - −7.7 fJ
     - 169.8 / 159.8 fJ
     - 303.5 / 291.9 fJ
     - 146.9 / 143.5 fJ
   * - hold energy
     - none
     - 0.2 to 5.3 fJ
     - 0.0 to 3.2 fJ
     - 77.0 to 94.9 fJ
   * - peak supply current, output rising / falling
     - 425 / 32 uA
     - 407 / 209 uA
     - 421 / 240 uA
     - 400 / 104 uA
   * - leakage over the states
     - 0.39 to 0.78 pW
     - 0.88 to 1.43 pW
     - 0.99 to 1.43 pW
     - 1.28 to 1.71 pW

.. list-table:: slow_3p0V_125C (loads 5.9 to 188.1 fF)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - ``hc_inv_x1``
     - ``hc_th22_static_x1``
     - ``hc_th22_semistatic_x1``
     - ``hc_th22_loop_x1``
   * - input capacitance
     - 5.88 fF
     - 8.78 / 7.89 fF
     - 5.53 / 5.74 fF
     - 5.83 / 5.77 fF
   * - delay, output rising
     - 228.2 ps
     - 360.7 / 393.8 ps
     - 352.0 / 388.0 ps
     - 327.7 / 334.0 ps
   * - delay, output falling
     - 191.2 ps
     - 412.1 / 427.9 ps
     - 621.6 / 635.5 ps
     - 455.9 / 459.0 ps
   * - slew, output rising / falling
     - 219.1 / 167.4 ps
     - 241.6 / 197.4 ps
     - 246.4 / 254.8 ps
     - 256.7 / 229.8 ps
   * - energy, output rising
     - 44.9 fJ
     - 42.7 / 62.5 fJ
     - 66.6 / 83.5 fJ
     - 66.6 / 71.8 fJ
   * - energy, output falling
     - −9.6 fJ
     - 134.4 / 127.6 fJ
     - 249.1 / 239.8 fJ
     - 117.0 / 114.4 fJ
   * - hold energy
     - none
     - 0.5 to 4.7 fJ
     - 0.1 to 3.0 fJ
     - 59.5 to 74.0 fJ
   * - peak supply current, output rising / falling
     - 269 / 26 uA
     - 238 / 117 uA
     - 247 / 138 uA
     - 234 / 62 uA
   * - leakage over the states
     - 26.2 to 116.6 pW
     - 117 to 222 pW
     - 128 to 222 pW
     - 136 to 258 pW

Input B is the slower input of every TH22 cell at the middle point. The hold-loop cell pays 60 to 95 fJ for an input edge that moves no output, because every such edge moves the gate of P0 or N0 and a gate of the loop (the node that drives P0 also drives N2, and the one that drives N0 also drives P2).

The input capacitance of ``hc_inv_x1`` lies 12 % below the gate area times the oxide capacitance of the kit's models (``sg13g2_moshv_parm.lib``: ``toxo`` 7.4256 nm for NMOS and 6.945 nm for PMOS, ``epsroxo`` 3.9, so 4.65 and 4.97 fF/um², and 7.01 fF for the 1.44 um² of gate). The extracted netlist sets the models' ``pre_layout`` to 0, which drops their overlap and fringe allowance. The schematic netlist, with ``pre_layout`` at its default, gives 7.35 fF.

Fanout of four
--------------

The figures of this section come from ``python3 -m holdcell fo4`` on commit fc34029 on 2026-12-20 on the same machine, on the extracted netlists of a ``make`` of commit 689392a, whose inverter layout is unchanged since. ``python3 -m holdcell fo4`` drives each inverter with a copy of itself that also drives four, and loads it with four copies whose outputs are open. The cell under test has a supply of its own. The energy is the mean of that supply's energy over a rising and a falling output, less leakage, with the load's charge included. ``hc_inv_x1`` is simulated on its extracted netlist and the kit's ``sg13g2_inv_1`` on the kit's ``sg13g2_stdcell.spice`` with ``cornerMOSlv.lib`` at tt, 1.2 V, 25 C.

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 16 20

   * - cell
     - corner
     - fall
     - rise
     - energy
   * - ``hc_inv_x1``
     - tt, 3.3 V, 25 C
     - 133.0 ps
     - 159.6 ps
     - 157.3 fJ
   * - ``hc_inv_x1``
     - ss, 3.0 V, 125 C
     - 202.5 ps
     - 230.6 ps
     - 124.2 fJ
   * - ``sg13g2_inv_1``
     - tt, 1.2 V, 25 C
     - 79.3 ps
     - 72.3 ps
     - 12.5 fJ

The kit's 1.2 V cell is given as context only. Its own typical Liberty, read at four times its stated input capacitance (2.87 fF) and at the input slews of this bench (77 ps before the fall, 56 ps before the rise), gives 68.3 ps and 65.0 ps.

Run time
--------

``python3 -m holdcell characterise`` for ``hc_inv_x1`` and the three TH22 cells at both corners (92 decks with 1,056 transient runs, and one operating-point deck for each cell and corner) took 191.0 s inside the stage under ``taskset -c 0,1`` and 62.9 s on 8 cores, one run each, in the run of the results above. The whole command took 3 min 12 s and 1 min 5 s. The falling arcs of the TH22 cells take about half of that time, because their walk passes through A=1 B=1 and back under the load.

Checks of the method
--------------------

``tests/test_characterise.py`` and ``tests/test_second_runs.py`` hold the second methods of the measurements. A resistor driven by a triangle that rises over T and falls over T must give a peak of V/R and an RMS of V/(R·√3) over 2T, and a tail at 1.1 % of the peak must fail while one at 0.9 % passes. A capacitor charged from the supply must give C·V² on the rising edge, the falling edge must give only the charge of a short triangle of current through both devices, and each edge given the other's sense misses by C·V². A supply current that never moves after the input edge, or a window that starts at or after the last sample, is an error for the energy and for the input capacitance, never a zero. The same capacitor, switched to the supply by input A of the static TH22 (``tests/cases/th22.spice``) while B is low and Q holds, must add C·V² to the energy of A's rise and nothing to that of its fall, each within 2 % of C·V² (0.995 and 0.989 C·V² were seen on the rise). The inverter's leakage in both states must lie within 1 % of ngspice's operating point, and the leakage of the same TH22 holding Q high with A high and B low within 5 % of its mean supply power over the last millisecond of a 20 ms transient (1.5948 against 1.5949 pW were seen), its input capacitance within 30 % of its gate area times the kit's oxide capacitance, and a 1 ps step must give the delays of the 100 ps step within 0.5 ps at the four grid points of the test (the largest difference seen was 0.11 ps with a 20 ps step; the 100 ps step passes the same test).

The second runs are ngspice decks of their own, in their own folder with the kit's OSDI loads on one thread, that measure with ``.meas`` what the project reads from ``wrdata`` records. Both simulate the schematic of ``hc_inv_x1`` with X cards at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 24 44 32

   * - figure
     - second run
     - limit
   * - energy of each output edge
     - the same input ramp (200 ps slew) into 24 fF, ``INTEG`` of the VDD current from the start of the measured input edge to the stop time, less the last sample of that current over the same time, times the supply voltage, less the load's C·V² on the rising output
     - 1 % of the figure plus 0.1 fJ
   * - peak and RMS supply current of each output edge
     - the same runs, ``MAX`` of the magnitude of the VDD current, then ``WHEN`` it falls for the last time through 1 % of that peak, and ``RMS`` of the VDD current up to then
     - 1 %
   * - fanout-of-four delay and energy of each output edge
     - the deck that ``fo4`` wrote, its ``wrdata`` replaced by ``TRIG`` and ``TARG`` at 50 % and by ``INTEG`` of the supply current of the cell under test over each half of the run, less its standing current
     - 1 ps, 2 %

A copy of the characteriser with a deliberate test bug from ``tests/faults`` must miss the second run on the figures that the bug moves, and on no other: the load's C·V² taken from the falling edge instead of the rising one (both energies), the peak and RMS taken from the VSS source (both currents of both edges), the supply energy halved (both energies, of the arc and of the fanout of four), and the fanout-of-four energies of the two edges swapped. A ``fo4`` record that ends 0.5 ps before the stop time, a record left by an earlier run, a missing netlist, a netlist with other ports, without ``.ends`` or with an unknown subcircuit, and a garbled record must each fail, and ``fo4_stage`` must return 1 without a limits file or an extracted netlist.

``python3 -m pytest -q -s tests/test_second_runs.py`` on commit 6cdcca0 printed these figures against those of the second runs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - project
     - ``.meas``
     - deliberate test bug
   * - energy, output rising
     - 71.218 fJ
     - 71.211 fJ
     - 332.6 fJ (C·V² on the falling edge)
   * - energy, output falling
     - −17.052 fJ
     - −17.052 fJ
     - −278.4 fJ (C·V² on the falling edge)
   * - peak supply current, output rising / falling
     - 432.2 / 41.5 uA
     - 432.2 / 41.5 uA
     - 28.8 / 474.3 uA (VSS source)
   * - RMS supply current, output rising / falling
     - 198.6 / 19.8 uA
     - 198.6 / 19.8 uA
     - 13.2 / 237.6 uA (VSS source)
   * - fanout of four, delay rising / falling
     - 193.123 / 153.888 ps
     - 193.123 / 153.887 ps
     -
   * - fanout of four, energy rising / falling
     - 388.508 / −16.172 fJ
     - 388.504 / −16.172 fJ
     - −16.172 / 388.508 fJ (swapped)

The deliberate-test-bug column was printed by the same test with each patch applied to the working tree in turn, and the tests that apply the patches to a copy passed in that run.

The states and side states of TH22 and of TH34W22 are checked against lists written out in the tests, and a TH22 netlist whose hold networks are replaced by an AND must fail its leakage and hold decks. ``tests/test_liberty.py`` checks both statetables row by row against a table written out in the test, and refuses results with a missing, unreachable or reordered state, a missing edge that holds, or a missing arc. ``tests/test_verilog.py`` runs each model in Icarus through a bench that powers it up on an input vector that holds, then takes each stored level through every input vector and checks Q against the statetable after each step. A TH22 model that powers up at x (``tests/cases/th22_powerup_x.v``) must fail that bench at its first check. The arcs that a model needs are compared with those that the characterisation finds, for every library cell and TH34W22, and the Verilog stage must refuse the inverter with its ``timing`` group removed from the typical Liberty, a TH22 with the group of either input removed, and a Liberty that is missing or garbled.
