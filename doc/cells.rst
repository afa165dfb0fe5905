NCL cells
=========

The central NCL cells are the 2-of-2 gate (TH22, the C-element) and the 3W22-of-4 gate (TH34W22), each in the three topologies of "A New CMOS Topology for Low Voltage Null Convention Logic Gates Design" (section II, section III and Fig. 2). Q is set when the weights of the high inputs add up to the threshold, reset when every input is low, and held otherwise. The 2-of-2 gate sets when A and B are both high. The 3W22-of-4 gate sets when A and B are both high, or when one of them is high together with C or D.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - function
   * - A, B
     - input
     - 2-of-2: weight 1 each, threshold 2
   * - A, B, C, D
     - input
     - 3W22-of-4: A and B weight 2, C and D weight 1, threshold 3
   * - Q
     - output
     - 2-of-2: ``(A & B) | Q & (A | B)``
   * - Q
     - output
     - 3W22-of-4: ``(A & B) | (A & C) | (A & D) | (B & C) | (B & D) | Q & (A | B | C | D)``
   * - VDD, VSS
     - supply
     - 3.3 V rails of the row template

Schematics
----------

The schematics are written by ``holdcell/ncl.py`` from ``cells/library.toml`` and never from a layout. A cell's entry names its gate (``gate = "th22"``, whose weights and threshold are in the ``[gate.th22]`` table), its ``topology``, its ``drive`` and its device widths. ``make schematics`` (``python3 -m holdcell schematics``) writes ``build/cells/NAME.spice``, and ``make schematics-update`` copies them to ``cells/``, where the layout stages read them. The first line of each names its generator. A ``[[rebuilt]]`` entry of ``signoff/holdcell.toml`` pairs the committed files with the built ones, so a gate table that was changed without ``make schematics-update`` fails the sign-off. The devices are ``X`` cards on ``sg13_hv_nmos`` and ``sg13_hv_pmos``, which ngspice needs and the netlist reader accepts.

Four series-parallel networks are built from the gate:

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - network
     - devices
     - structure
   * - SET
     - NMOS
     - the tree with the fewest devices whose function is the OR of the minimal products (A·B + (A+B)·(C+D) for 3W22-of-4, six devices where the five products take ten)
   * - RESET
     - PMOS
     - every input in series
   * - HOLD0
     - PMOS
     - the dual of SET
   * - HOLD1
     - NMOS
     - the dual of RESET, every input in parallel

The least tree is found by building every function that a tree of n devices can give, for n = 1, 2 and so on, until the set function appears. A series chain starts with its first input at the rail.

.. list-table::
   :header-rows: 1
   :widths: 20 56 12 12

   * - cell
     - structure
     - TH22 devices
     - 3W22 devices
   * - ``hc_th22_static_x1``, ``hc_th34w22_static_x1``
     - RESET and HOLD0 pull the inner node qn up, SET and HOLD1 pull it down, HOLD0 and HOLD1 each through a device gated by Q (P1, N1), and the output inverter P0-N0 drives Q
     - 12
     - 24
   * - ``hc_th22_semistatic_x1``, ``hc_th34w22_semistatic_x1``
     - RESET pulls qn up and SET pulls it down, a weak keeper from Q holds qn, and the output inverter drives Q
     - 8
     - 16
   * - ``hc_th22_loop_x1``, ``hc_th34w22_loop_x1``
     - SET with HOLD0 drives sn, the gate of P0, RESET with HOLD1 drives rn, the gate of N0, and P0 and N0 drive Q. P1-N1 and P3-N3 form the hold loop, and P2 (gate rn) and N2 (gate sn) cut P3-N3 on the side that P0 or N0 drives
     - 16
     - 28

The semi-static counts hold the keeper stacks that the write bench finds (below). TH22 takes one device on each side, as in the paper. The 3W22-of-4 gate takes one PMOS and three NMOS, two devices more than the paper's 14.

Sizing
------

The output stage (the output inverter, or P0 and N0) is the X1 stage of ``hc_inv_x1``, the ``wn`` and ``wp`` of the ``[template]`` table times the drive. SET and RESET are sized for the gate width that their node drives, at the X1 ratio of 1.0 um of NMOS and 2.2 um of PMOS for the 3.2 um of gate of an X1 input. In the static and semi-static cells that node is the output inverter's input, so each series device is 1.0 um (SET) or 2.2 um (RESET) wide. In the hold-loop cell SET drives only P0 and N2 (2.505 um of gate) and RESET only N0 and P2 (1.305 um), so they scale to 0.8 and 0.9 um (rounded up to 0.05 um). The 3W22-of-4 cells take the widths of the 2-of-2 cells of the same topology, because their SET and RESET drive the same nodes.

HOLD0, HOLD1, the Q devices of the static cell, the hold loop and the keeper take the least width that draws cleanly, 0.305 um. A contact of a signal strip must stay 0.365 um from the rail edge (``doc/row_template.rst``), and with the 0.05 um ``Activ`` enclosure and a 0.16 um contact, a diffusion that starts 0.27 um from that edge needs 0.305 um. At 0.300 um ``hc_th22_static_x1`` is a miss (``diffusion of qn too narrow for a contact``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - cell
     - SET
     - RESET
     - HOLD0, HOLD1
     - loop
     - keeper
   * - ``hc_th22_static_x1``
     - 1.0
     - 2.2
     - 0.305
     -
     -
   * - ``hc_th22_semistatic_x1``
     - 1.0
     - 2.2
     -
     -
     - 0.305, PMOS 1, NMOS 1
   * - ``hc_th22_loop_x1``
     - 0.8
     - 0.9
     - 0.305
     - 0.305
     -
   * - ``hc_th34w22_static_x1``
     - 1.0
     - 2.2
     - 0.305
     -
     -
   * - ``hc_th34w22_semistatic_x1``
     - 1.0
     - 2.2
     -
     -
     - 0.305, PMOS 1, NMOS 3
   * - ``hc_th34w22_loop_x1``
     - 0.8
     - 0.9
     - 0.305
     - 0.305
     -

Every device has the template gate length of 0.45 um, and widths are in um.

Semi-static keeper
------------------

The keeper must lose every write. A single minimum device is too strong against a long series write, because four 3.3 V PMOS in series need about 2.5 um each to pull the inner node past a 0.3 um keeper. The netlist reader refuses any gate length but the template's, and the generator draws only that length, so the keeper is weakened by stacking 0.305 um devices in series on each side, gates on Q. The stack shares its inner diffusions without contacts, at the uncontacted pitch of 0.70 um.

SET pulls qn down against the PMOS stack and RESET pulls it up against the NMOS stack, so each side has its own length, given as ``pmos`` and ``nmos`` in the cell's ``keeper`` entry (``keeper = { width = 0.305, pmos = 1, nmos = 1 }``). A longer stack writes more easily but holds qn more weakly against coupling, leakage and supply noise, so each side takes the shortest stack whose write meets the ``semistatic_write`` row at both corners.

Write bench
~~~~~~~~~~~

The DC write bench holds Q at its stored level with a source, so the keeper stays fully on and the bench measures the fight against it rather than the flip. The output inverter's switching point V\ :sub:`M` is found by sweeping qn in a copy of the cell. The RESET margin is the level of qn over V\ :sub:`M` with every input low and Q at VDD, and the SET margin is V\ :sub:`M` over the level of qn with the inputs of a set product high and Q at VSS. The ``semistatic_write`` row of ``signoff/holdcell.toml`` asks for 0.33 V in the weaker write, a tenth of the nominal supply, to leave room for mismatch, supply noise and input coupling, which a DC bench does not simulate. signoff runs ``benches/semistatic_write.sp`` for the row on the extracted cell at tt 3.3 V 25 C and ss 3.0 V 125 C. That deck drives A and B high, the only set product of TH22.

``benches/semistatic_write_3w22.sp`` is the same bench for ``hc_th34w22_semistatic_x1``, judged by the ``semistatic_write_3w22`` row at the same 0.33 V. It writes each of the five set products (A·B, A·C, A·D, B·C and B·D) on an instance of its own and prints the margin of each. The set margin is the least of the five, and the figure is the lesser of it and the RESET margin. The transfer copy holds A high and the other inputs low, a state that neither sets nor resets. Every conducting SET path of the generated tree is two 1.0 um devices in series, so the five products give the same margin on the schematic.

``python3 -m holdcell.keeper [CELL]`` finds the stacks. It writes the schematic with both stacks at 1, 2 and so on up to 6 devices, runs the same bench in ngspice at every corner of ``signoff/holdcell.limits.toml``, and takes for each side the first length whose margin meets the row's ``min`` at every corner. The search runs one SET write for each product of the set function and takes the weakest. Both stacks share a length in one run, because the stack that a write does not fight is off in that write. The chosen pair must then meet the row on both sides, in a run of its own where its lengths differ. A side that finds no stack within six devices is an error, and so is a gate table that states other lengths. Each run has its own folder under ``build/keeper/CELL/`` and one ngspice thread, with the kit's models loaded as in characterisation.

The margins below are from ``python3 -m holdcell.keeper`` on 2026-12-20, for ``hc_th22_semistatic_x1`` and for ``hc_th34w22_semistatic_x1``. Margins are in V, and a negative margin means that the keeper wins.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 14 12 12 12

   * - cell
     - PMOS
     - NMOS
     - write
     - tt 3.3 V 25 C
     - ss 3.0 V 125 C
     - taken
   * - ``hc_th22_semistatic_x1``
     - 1
     -
     - SET
     - 1.295
     - 1.233
     - yes
   * - ``hc_th22_semistatic_x1``
     -
     - 1
     - RESET
     - 0.772
     - 0.535
     - yes
   * - ``hc_th34w22_semistatic_x1``
     - 1
     -
     - SET
     - 1.295
     - 1.233
     - yes
   * - ``hc_th34w22_semistatic_x1``
     -
     - 1
     - RESET
     - −0.775
     - −0.798
     - no
   * - ``hc_th34w22_semistatic_x1``
     -
     - 2
     - RESET
     - 0.367
     - 0.243
     - no
   * - ``hc_th34w22_semistatic_x1``
     -
     - 3
     - RESET
     - 0.875
     - 0.750
     - yes

A RESET of four series PMOS against two NMOS meets the row at tt and misses it at ss, so both corners are needed to choose three. TH22 meets the row with one device on each side, so no shorter stack exists.

Write ratio
~~~~~~~~~~~

The write ratio is stated in the cell's entry as ``write_ratio``. It is the W/L of the weakest conducting SET path over the W/L of the PMOS keeper stack that SET overcomes, and the W/L of RESET over that of the NMOS keeper stack. Devices in series add as conductances in series, and mobility is left out.

.. list-table::
   :header-rows: 1

   * - write (2-of-2 unless named)
     - path W/L
     - keeper W/L
     - write ratio
   * - SET (two 1.0 um NMOS in series, one 0.305 um PMOS keeper)
     - 1.111
     - 0.678
     - 1.64
   * - RESET (two 2.2 um PMOS in series, one 0.305 um NMOS keeper)
     - 2.444
     - 0.678
     - 3.61
   * - 3W22-of-4 SET (two 1.0 um NMOS in series, one 0.305 um PMOS keeper)
     - 1.111
     - 0.678
     - 1.64
   * - 3W22-of-4 RESET (four 2.2 um PMOS in series, three 0.305 um NMOS keepers in series)
     - 1.222
     - 0.226
     - 5.41

``holdcell.ncl`` computes both ratios from the widths and stops when a stated value differs from them by more than its rounding to two decimals, so a new keeper needs a new stated ratio.

Layouts
-------

The table below is from ``make gds lef`` and ``signoff run signoff/holdcell.toml --only drc,abutment,lvs,pex,lef,original`` in a copy of the project on 2026-12-20 on this machine (8 cores, Intel Xeon at 2.0 GHz). All three cells passed drc, abutment, lvs, pex, lef and original. The semi-static row was measured again on the same day after its keeper became one device on each side, from ``make`` and ``signoff run signoff/holdcell.toml --only drc,abutment,lvs,pex,lef,original,logic,spec,arcs,liberty,rebuilt,routed``, which passed every check that it ran, while other jobs shared the machine. The area is signoff's ``CELL.area_um2``. The placement time is one call of ``place`` (width proof and second solve, one worker, seed 1), and the cell time is ``python3 -m holdcell gds CELL``, which also reads the rule table, routes and writes the GDS. The placement verdicts are those of the width solve and of the second solve, which ``build/cells.json`` records as ``verdict`` and ``second_verdict``. They hold for the pinned OR-Tools 9.15.6755, and ``make gds lef`` on commit 8004c3b gave the same.

The 3W22-of-4 rows are from ``make`` with the gate table of commit b1381ef and from ``signoff run signoff/holdcell.toml --only drc,abutment,lvs,pex,lef,original,spec,faults`` on 2026-12-20, which passed all eight checks for the three cells. Each cell is routed at its proven least width, with neither horizontal Metal2 nor widening. Their placement and cell times were measured on the same day, one cell at a time, while other jobs shared the machine. The second solve of each stops at its conflict limit, so their column orders hold for the pinned OR-Tools release only.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 7 9 9 15 10 10

   * - cell
     - devices
     - columns
     - sites
     - width (um)
     - area (um²)
     - placement (width, second solve)
     - placement (s)
     - cell (s)
   * - ``hc_th22_static_x1``
     - 12
     - 6
     - 12
     - 5.76
     - 31.45
     - OPTIMAL, OPTIMAL
     - 1.9
     - 3.8
   * - ``hc_th22_semistatic_x1``
     - 8
     - 4
     - 8
     - 3.84
     - 20.97
     - OPTIMAL, OPTIMAL
     - 0.3
     - 3.0
   * - ``hc_th22_loop_x1``
     - 16
     - 9
     - 16
     - 7.68
     - 41.93
     - OPTIMAL, FEASIBLE
     - 10.3
     - 11.3
   * - ``hc_th34w22_static_x1``
     - 24
     - 12
     - 22
     - 10.56
     - 57.66
     - OPTIMAL, FEASIBLE
     - 75.1
     - 73.9
   * - ``hc_th34w22_semistatic_x1``
     - 16
     - 10
     - 18
     - 8.64
     - 47.17
     - OPTIMAL, FEASIBLE
     - 6.6
     - 6.7
   * - ``hc_th34w22_loop_x1``
     - 28
     - 14
     - 26
     - 12.48
     - 68.14
     - OPTIMAL, FEASIBLE
     - 70.0
     - 68.8

The routing figures below are from ``python3 -m holdcell gds`` on commit 2173224 (the 3W22-of-4 rows on commit 50f2f53), which writes them into ``build/cells.json`` for every placed cell. The strap length is the drawn GatPoly joining the gates of neighbouring columns, and the Metal2 length is the longer side of each merged Metal2 shape, of which the part along the Metal1 tracks is given apart. Every cell routes at its proven least width with Metal2 on the site centres only, so no site was added. ``tests/test_build.py`` holds these figures, so a change in routing shows there even where the kit's DRC and LVS stay clean.

.. list-table::
   :header-rows: 1
   :widths: 28 10 10 10 12 10 10 10

   * - cell
     - least sites
     - sites
     - extra sites
     - GatPoly strap (nm)
     - Metal2 (nm)
     - along tracks (nm)
     - Via1
   * - ``hc_inv_x1``
     - 3
     - 3
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``hc_th22_static_x1``
     - 12
     - 12
     - 0
     - 0
     - 1140
     - 0
     - 2
   * - ``hc_th22_semistatic_x1``
     - 8
     - 8
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``hc_th22_loop_x1``
     - 16
     - 16
     - 0
     - 0
     - 1140
     - 0
     - 2
   * - ``hc_th34w22_static_x1``
     - 22
     - 22
     - 0
     - 0
     - 12720
     - 0
     - 13
   * - ``hc_th34w22_semistatic_x1``
     - 18
     - 18
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``hc_th34w22_loop_x1``
     - 26
     - 26
     - 0
     - 0
     - 11040
     - 0
     - 13

Q is listed in ``full_strips`` of every cell, so its strips take contacts over the whole finger. The hold-loop cell places P3 and N3 in columns of their own, so nine columns hold its 16 devices.

Drive 4 cells
-------------

``hc_inv_x4``, ``hc_th22_semistatic_x4`` and ``hc_th22_loop_x4`` carry four times the output stage of their X1 cells, a 4.0 um NMOS and an 8.8 um PMOS. The inverter's schematic ``cells/hc_inv_x4.spice`` is kept as a source file like that of ``hc_inv_x1``, and the two gates are generated from their entries with ``drive = 4``. The schematics hold each device at its full width. The generator folds every device wider than the X1 width of its kind (1.0 um NMOS, 2.2 um PMOS) into the fewest fingers of equal width on the 5 nm grid, so the output stage takes four fingers on each side.

SET and RESET follow the X1 rule of the section on sizing, 1.0 um of NMOS and 2.2 um of PMOS for each 3.2 um of gate that their node drives, rounded up to 0.05 um.

.. list-table::
   :header-rows: 1
   :widths: 26 12 22 20 20

   * - cell
     - write
     - gate driven (um)
     - width (um)
     - fingers (um)
   * - ``hc_th22_semistatic_x4``
     - SET
     - 4.0 + 8.8 = 12.8
     - 12.8 × 1.0 / 3.2 = 4.0
     - 4 × 1.0
   * - ``hc_th22_semistatic_x4``
     - RESET
     - 12.8
     - 12.8 × 2.2 / 3.2 = 8.8
     - 4 × 2.2
   * - ``hc_th22_loop_x4``
     - SET
     - P0 and N2, 8.8 + 0.305 = 9.105
     - 9.105 × 1.0 / 3.2 = 2.845, so 2.85
     - 3 × 0.95
   * - ``hc_th22_loop_x4``
     - RESET
     - N0 and P2, 4.0 + 0.305 = 4.305
     - 4.305 × 2.2 / 3.2 = 2.960, so 3.0
     - 2 × 1.5

The keeper, the hold loop, HOLD0 and HOLD1 stay at 0.305 um. ``python3 -m holdcell.keeper hc_th22_semistatic_x4`` on 2026-12-20 found one device on each side, as in the X1 cell, at ``write_ratio = { set = 6.56, reset = 14.43 }`` (two 4.0 um NMOS or two 8.8 um PMOS in series against one 0.305 um keeper). Its margins in V were:

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 14 12 12

   * - cell
     - PMOS
     - NMOS
     - write
     - tt 3.3 V 25 C
     - ss 3.0 V 125 C
   * - ``hc_th22_semistatic_x4``
     - 1
     -
     - SET
     - 1.443
     - 1.364
   * - ``hc_th22_semistatic_x4``
     -
     - 1
     - RESET
     - 1.585
     - 1.368

signoff judges it by the ``semistatic_write_x4`` row, which runs ``benches/semistatic_write_x4.sp``, the 2-of-2 deck on this cell, against the same 0.33 V.

The layout figures below are from ``make gds lef extract`` on 2026-12-20 (2 workers, pinned to two cores while other jobs shared the machine). The area is the width times the 5.46 um row height. The folded gates are the first cells to need Metal2 along the Metal1 tracks.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 7 9 9 15 10 10 10

   * - cell
     - devices
     - fingers
     - sites
     - width (um)
     - area (um²)
     - placement (width, second solve)
     - GatPoly strap (nm)
     - Metal2 (nm)
     - along tracks (nm)
   * - ``hc_inv_x4``
     - 2
     - 8
     - 8
     - 3.84
     - 20.97
     - OPTIMAL, OPTIMAL
     - 1280
     - 0
     - 0
   * - ``hc_th22_semistatic_x4``
     - 8
     - 26
     - 24
     - 11.52
     - 62.90
     - OPTIMAL, FEASIBLE
     - 3840
     - 25500
     - 21120
   * - ``hc_th22_loop_x4``
     - 16
     - 28
     - 31
     - 14.88
     - 81.24
     - OPTIMAL, FEASIBLE
     - 0
     - 39950
     - 33600

Every one is routed at its proven least width. On the same build, ``python3 -m holdcell characterise hc_inv_x4 hc_th22_semistatic_x4 hc_th22_loop_x4`` (2 workers, pinned to two cores) characterised all three at both corners in 151 s, together with ``hc_inv_x1`` as the load cell. ``signoff run signoff/holdcell.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs,spec`` then passed drc, abutment, lvs, pex, lef, original, logic, liberty and spec, and failed arcs on one of its 599 items. The summed input energy of A of ``hc_th22_loop_x4`` at ss with B and Q high is 277 fJ in the Liberty file and 160.8 fJ in signoff's own simulation, while the typical corner agrees within 3 %. When A falls in that state, HOLD0 (one 0.305 um PMOS) charges sn, which carries 9.1 um of gate. At ss 1.3 % of the peak supply current still flows at the regular stop time of that run, so the characteriser takes its longer run, which settles at 197 fJ for the falling edge. signoff's run of that edge stops 2.1 ns after it, by when the characteriser's longer run has drawn 176.9 fJ, so the window explains about 20 fJ of the difference. The rising edge gives 80.5 fJ in the Liberty file, and the cause of the rest is not found. The item stands in ``signoff/pending``.

``hc_th22_static_x4`` (SET 4.0 um, RESET 8.8 um, HOLD0, HOLD1 and the Q devices 0.305 um, 30 fingers) is not in the library. Its width proof stops at its conflict limit with a placement in 28 sites against a bound of 27, so the placer refuses it.

Characterisation
----------------

Every cell is characterised at both corners, each arc in every side state that reaches it (up to four for the 3W22-of-4 gates) over the 5 by 5 grid, and every input edge that moves no output at the five slews. The method is in the characterisation chapter. Each run starts at the DC operating point of the state before its edge, so the inner nodes that no device drives stand where the operating point puts them, as in signoff's own decks.

In the ``make`` of commit 0f9fded on 2026-12-20 (6 workers, ``taskset -c 2-7``, while other jobs shared the machine), ``python3 -m holdcell characterise`` took 397 s for the ten cell corners of the library and 35 min of processor time. Of the 2,040 runs of edges that move no output in the 3W22-of-4 cells, 151 were still open at their stop time and were run again 6 ns longer, and all of them closed then. No run of a 2-of-2 cell needed that. ``signoff run signoff/holdcell.toml`` on that build passed ``liberty`` (103 items) and ``arcs`` (454 items) for every cell at both corners.

Before runs started in their state, the 3W22-of-4 cells could not be characterised. 117 of the 3,700 runs of edges that move no output still drew over 1 % of their peak supply current at the stop time, and the operating point of every state together in one deck gave ``hc_th34w22_loop_x1`` with C high alone and Q stored low the other stored level. Each state now has an operating point of its own, in which that state keeps Q low.

Core cells
----------

The core library holds the buffer and the two ties beside the inverter. Every device is ``sg13_hv_nmos`` or ``sg13_hv_pmos`` at the template gate length of 0.45 um, and their schematics in ``cells/`` are source files, not generated from the gate table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - cell
     - function
     - circuit
   * - ``hc_buf_x2``
     - Y = A
     - an X1 inverter (MN0 1.0 um, MP0 2.2 um) drives the inner node an, and an X2 inverter (MN1 2.0 um, MP1 4.4 um, two fingers each) drives Y
   * - ``hc_tiehi``
     - Y = 1
     - MP0 (2.2 um) pulls Y to VDD, and its gate lo is held low by MN0 (0.305 um), an NMOS whose gate and drain are both lo
   * - ``hc_tielo``
     - Y = 0
     - MN0 (1.0 um) pulls Y to VSS, and its gate hi is held high by MP0 (0.305 um), a PMOS whose gate and drain are both hi

The buffer's first stage is the X1 inverter, so its input presents the load of one X1 input and the inner node a fanout of two. The output stage is twice the X1 stage, and the generator folds each of its devices into two fingers of the X1 width.

A tie never connects a gate to a supply, so no gate oxide sits on a rail. The output device takes its gate from the diode-connected device of the other kind, which holds that node one rail away from the output and keeps the output device fully on. The output device has the X1 width of its kind, and the diode-connected device has the least width that draws cleanly. A tie has no input, no timing arc and no input capacitance, and its Liberty holds the constant function and the leakage of its one state.

The table below is from ``python3 -m holdcell gds`` and ``lef``, ``signoff extract``, ``python3 -m holdcell characterise hc_buf_x2 hc_tiehi hc_tielo`` and ``liberty`` on commit 3a9eb95, and from ``signoff run signoff/holdcell.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,arcs`` on that build. Every cell was placed at a proven least width (verdict OPTIMAL on both solves). The delay and the peak supply current are those of the typical Liberty's middle grid point (input slew 200 ps from 20 % to 80 %, load 24.6 fF, four inputs of ``hc_inv_x1``), and the peak is the greater of the two output edges. The inverter's fanout-of-four delay proper, with real inverters as the load, is given in the characterisation chapter. The kit's 1.2 V cell of the same function is given as context only, with the area of its LEF.

.. list-table::
   :header-rows: 1
   :widths: 14 10 7 10 17 12 16 14

   * - cell
     - devices
     - sites
     - area (um²)
     - delay rise, fall (ps)
     - peak (mA)
     - kit cell
     - kit area (um²)
   * - ``hc_inv_x1``
     - 2
     - 3
     - 7.86
     - 177.5, 147.2
     - 0.43
     - ``sg13g2_inv_1``
     - 5.44
   * - ``hc_buf_x2``
     - 4 (6 fingers)
     - 7
     - 18.35
     - 177.3, 200.6
     - 0.78
     - ``sg13g2_buf_2``
     - 9.07
   * - ``hc_tiehi``
     - 2
     - 3
     - 7.86
     -
     -
     - ``sg13g2_tiehi``
     - 7.26
   * - ``hc_tielo``
     - 2
     - 3
     - 7.86
     -
     -
     - ``sg13g2_tielo``
     - 7.26

At the slow corner (ss, 3.0 V, 125 C) the same grid point gives 228.3 and 191.2 ps with a peak of 0.27 mA for the inverter, and 246.0 and 265.3 ps with a peak of 0.48 mA for the buffer. The input capacitance of the buffer is 6.28 fF at tt, against 6.14 fF for the inverter.

Tie levels
~~~~~~~~~~

signoff's ``logic`` check simulates each tie at both corners with its output open and requires it to settle within a tenth of the supply from its rail. The ``tie_levels`` row asks for more. ``benches/tie_levels.sp`` loads each tie with 10 uA toward the other rail, far more than the gate inputs that a tie drives can draw, and prints the drop of ``hc_tiehi`` below VDD and the rise of ``hc_tielo`` above VSS. The figure is the band of a tenth of the corner's supply less the larger of the two, and the row asks for at least 0.2 V.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - tiehi drop (mV)
     - tielo rise (mV)
     - level margin (V)
   * - tt, 3.3 V, 25 C
     - 22.9
     - 14.8
     - 0.307
   * - ss, 3.0 V, 125 C
     - 37.4
     - 23.3
     - 0.263

These are from ``signoff sim signoff/holdcell.toml tie_levels`` on the extracted netlists of the same build. Without load, the operating points of the characteriser put both ties at their rails. Their supply current is far below ngspice's absolute current tolerance (1 pA by default), so the leakage figures of the characterisation above lie within 1e-16 W of zero with either sign, and the Liberty carries them as they are.

Tests
-----

``tests/test_library.py`` checks each 2-of-2 cell's candidate count first, the closed form against a count by enumeration (2,880, 24 and 161,280 orders before merging for the static, semi-static and hold-loop cells), then requires the solver's verdict OPTIMAL and its width equal to that of the exhaustive search, which builds its own pairings. A conflict limit that the proof cannot meet is a miss and fails. The 3W22-of-4 cells have too many column orders for the exhaustive search, so the file requires only the solver's width proof, OPTIMAL at 22, 18 and 26 sites for the static, semi-static and hold-loop cells, with no conflicts given to the second solve. The drive 4 gates are proven the same way, OPTIMAL at 24 and 31 sites for the semi-static and hold-loop cells, and ``hc_inv_x4`` is compared with the exhaustive search at eight sites. Every core cell is either compared with the exhaustive search or proven this way.

``tests/test_ncl.py`` checks the networks against the gate for every input vector, the topologies device by device, the gate table entries with each key missing or garbled, the stated write ratio one rounding step off either way, and that the committed schematics are the generated ones. It also runs each committed schematic in ngspice at both corners through every input vector from each stored state, from the all-low reset, with 10 fF on Q, and requires Q within 10 % of the expected rail after each step. The same bench must reject a schematic generated with threshold 1. The 3W22-of-4 schematics run a longer walk at both corners, which applies each of the 16 input vectors once after the all-low reset and once after the all-high set, and a schematic generated with A and C of the other weights must fail it.

``tests/test_ncl.py`` also recomputes SET and RESET of every gate from the gate width of the node that each drives, and requires the stated widths. The drive 4 gates run the same walk as the 2-of-2 gates.

``tests/test_benches.py`` runs the keeper search on every semi-static cell of the gate table and requires the stated stacks to be the ones found. For each side longer than one device it runs the bench with one device less and requires a miss at one corner or more, and a side of one device is checked to be exactly one. The search on the 3W22-of-4 entry must take three NMOS, where two meet the row at tt alone, and the search must fail when its count stops at two. signoff's own run of the configured deck on the committed schematic must pass and agree with the search's margins and V\ :sub:`M` within 5 mV at both corners. The same holds for ``hc_th34w22_semistatic_x1`` and its own deck. ``hc_th22_semistatic_x4`` has no deck yet, so its row check and this comparison are kept as expected failures. That deck is also run by signoff on generated stand-ins: with two NMOS in the keeper the row must fail at ss and hold at tt, with the A·B path or the B·D path narrowed to 0.5 um that product must be the least and set the figure, and a schematic without the inner node qn must fail. The margin comparison is checked on written logs just inside and just outside 0.33 V, the weakest set product in both orders, and a missing, repeated, failed or non-numeric figure, a missing model file and a missing or garbled row must each fail.

Planted faults
--------------

``tests/faults/flipped_sharing_sign.patch`` makes the placer's diffusion-break pitch 105 nm short in both the CP-SAT model and the placement rebuilt from its answer, so the width proof still closes and the router still writes the layout. Despite its name it flips no sign. A break then fits within the 12 sites of ``hc_th22_static_x1``, where the clean placer shares every diffusion, and the second solve takes one. Its two diffusions stand 0.105 um apart, and the kit's DRC fails the cell on ``Act.b`` (0.21 um). The ``[[fault]]`` entry redraws only that cell's GDS with ``python3 -m holdcell gds hc_th22_static_x1`` and names ``drc:hc_th22_static_x1``. ``tests/test_ncl.py`` applies the patch to a copy and requires the diffusions of the written layout to stand exactly the patch's shortening below ``Act.b``, with both values read from the patch and the rule table.

``tests/faults/swapped_3w22_input.patch`` makes the netlist reader exchange A (weight 2) and C (weight 1) at every gate of a cell whose name starts with ``hc_th34w22``, so the generator draws A where C belongs and C where A belongs, while ``cells/`` is untouched. Each 3W22-of-4 cell is still placed, routed and written with its pins, and the kit's LVS must fail it against its schematic. The ``[[fault]]`` entry redraws only the three cells with ``python3 -m holdcell gds hc_th34w22_static_x1 hc_th34w22_semistatic_x1 hc_th34w22_loop_x1``, which leaves ``build/cells.json`` and ``build/misses.txt`` of the full build alone, and names ``lvs``. ``tests/test_ncl.py`` applies the patch to a copy and requires the patched reader to exchange exactly the A and C gates of the three cells and to read the 2-of-2 cells as written, and the patched generator to write all three layouts with the labels A, B, C, D and Q. A cell that the patched generator could not draw would lose its GDS and fail LVS for that reason alone, so the test guards the catch.

The literal sign flip in the sharing constraint, ``tests/faults/sharing_gap_sign.patch``, is a fault of the probe configuration and is described with the probe cells in the generator chapter. Since the router keeps the gate contacts of one net apart, every probe layout that the flipped placer still wrote passed the kit's DRC, and that fault has a row in ``signoff/pending``.
