Layout generator
================

A cell is built from its schematic in ``cells/NAME.spice`` in five steps: the netlist is read, devices are cut into fingers and paired into columns, the columns are ordered, the nets are routed, and the result is checked and written as GDS. ``python3 -m holdcell gds`` runs them for every cell of ``cells/library.toml``. LEF and Verilog follow with the ``lef`` and ``verilog`` stages.

Netlist and columns
-------------------

The schematic is read with KLayout's SPICE reader, from ``M`` cards or from the ``X`` cards that the kit's own netlists use. Only ``sg13_hv_nmos`` and ``sg13_hv_pmos`` are accepted, at the template's gate length. NMOS bulks must be VSS and PMOS bulks VDD, every port other than the supplies must reach a device, and any dot-card other than ``.subckt`` and ``.ends`` is refused with its file and line. A device card may set ``w``, ``l``, ``ng`` and ``m``, in any case and each once, and ``w`` and ``l`` must be given. Any other parameter is refused with its file, line and name, because ngspice ignores an instance parameter that the kit's subcircuit does not declare (``nosuch=1`` runs clean), and the parameters that the kit does declare beyond these four (``as``, ``trise``, ``mm_ok`` and the others) would change a simulation of the schematic but not the layout. A device gives ``ng`` fingers for each of its ``m`` copies. A finger wider than the X1 width of its row is folded into the fewest fingers that fit, each on the manufacturing grid, with the spare grid steps on the first fingers (5.99 um folds into 2.0, 1.995 and 1.995 um at a 2.2 um limit).

A column is one vertical gate with a PMOS finger above, an NMOS finger below, or one of them alone. A PMOS and an NMOS finger on one gate net may share a column or stand in columns of their own, and the placer makes that choice.

Placement
---------

One CP-SAT model holds every column that a finger can stand in, so that the pairing of P and N fingers is a choice of the model and one proof covers every pairing. The model chooses the columns, their order and the flip of every finger. Two neighbouring fingers of a row share their diffusion where the nets meet. The pitch between two columns is the largest of the uncontacted gate pitch and what each row needs: the contacted pitch where the shared net must be contacted, the uncontacted pitch where the net joins only those two diffusions, the stepped pitch (0.75 um) where a shared diffusion changes width, and the break pitch otherwise.

The first solve minimises the cell width in whole sites. It runs with one worker, seed 1 and the conflict limit of the cell's class (see Conflict limits below), and only the verdict OPTIMAL closes a cell. It stops at the first placement that meets the width bound, which is then OPTIMAL. Any other verdict is a miss, and a width solve that ends FEASIBLE names in its reason the width that it found and the bound. A second solve holds that width and lowers the greatest number of nets that cross any gap between neighbouring columns, then the summed horizontal span of the nets, under the second limit of the class. It is hinted with the first solution, keeps the better of the two placements and never reopens the width. CP-SAT may stop somewhat past a conflict limit, up to about 2.2 times the limit in the runs seen here (4,294 conflicts against 2,000 for the drive-4 static 2-of-2 gate).

The ``gds`` and ``probes`` stages place and route their cells on one worker process for each core of the run's CPU set. Each placement is one solver thread with seed 1 and limits by count, so the layouts do not depend on the number of workers. On 2026-12-20 the library's GDS files and ``build/cells.json`` from four workers were byte for byte those of the earlier one-worker ``make`` of the same commit, and the probe records from six workers those of the one-worker probe run of commit f12284b, apart from the seconds. The library's ``gds`` stage then took 74 s on four cores.

The width is already proven when the second solve runs, so its verdict decides only whether the cell has a placement of the second solve:

.. list-table::
   :header-rows: 1

   * - second verdict
     - meaning
     - result
   * - OPTIMAL
     - the least cut, then span, within the width is proven
     - the placement is kept
   * - FEASIBLE
     - the conflict limit was reached
     - the best placement found is kept
   * - INFEASIBLE, MODEL_INVALID
     - the model refuses the hinted placement or cannot be read
     - miss
   * - UNKNOWN
     - the solve ended without even the hinted placement
     - miss

The hint sets every choice of the model and the rest follows by propagation, so the solve reaches the hinted placement without a conflict. With a limit of 0 conflicts, ``place`` ended the second solve FEASIBLE or OPTIMAL for every library cell and every probe on commit 8004c3b, and with the hint taken away the same solve ends UNKNOWN. UNKNOWN under the second limit therefore means a lost or refused hint, a fault of the model like INFEASIBLE, and the cell is a miss instead of keeping the first placement unnoticed.

The ``gds`` stage writes ``build/cells.json`` with two tables: ``cells``, an entry for each cell that was drawn, and ``releases``, the OR-Tools and KLayout releases of the run as the packages report them. A placed cell's entry holds the figures below. A cell that misses is not in ``cells`` and stands in ``build/misses.txt`` with the kind of its miss.

.. list-table::
   :header-rows: 1

   * - key
     - value
   * - ``width_um``, ``height_um``
     - the drawn outline
   * - ``verdict``
     - verdict of the width solve (OPTIMAL)
   * - ``second_verdict``
     - verdict of the second solve (OPTIMAL or FEASIBLE)
   * - ``sites``
     - width in sites
   * - ``cut``, ``span``
     - most nets over one gap, and summed span of the nets in dbu
   * - ``order``
     - gate net of each column from left to right
   * - ``strap_nm``, ``metal2_nm``, ``metal2_across_nm``, ``vias``
     - GatPoly join length, Metal2 length, the part of it along the Metal1 tracks (nm), and the Via1 count
   * - ``least_sites``, ``extra_sites``
     - proven least width in sites, and the sites added by widening (``sites`` is then the routed width)

A FEASIBLE answer repeats only with the same seed and the same OR-Tools release, and another release can move the pins and obstructions of an unchanged commit. ``pyproject.toml`` therefore pins OR-Tools 9.15.6755 and KLayout 0.30.12 exactly, and ``tests/test_build.py`` requires the releases in ``build/cells.json`` to equal these pins.

The exhaustive search shares no code with the placer. It reads the circuit and its fingers, takes the gate pitches, the cell edge and the site width in its own ``Spacing`` (made from the row template's pitches) and returns its own result. It builds its own pairings from the fingers, smaller matchings included, enumerates the column orders with identical columns interchangeable and an order and its mirror counted once, and finds the best flips of each order by a left-to-right scan with its own pitch rules. The tests compare the two as plain numbers. The search's width in sites must equal the solver's for every library cell and for the test netlists in ``tests/cases``, its (sites, span) must equal the solver's where both search the same space, and its candidate count must equal the closed form. A planted fault in the placer's rule for contact-free nets (``tests/faults/placer_free_net.patch``), applied to a copy, makes that comparison fail.

Alike fingers
~~~~~~~~~~~~~

Fingers are alike where they have the same kind, gate net, diffusion nets and width, as the fingers of a folded device. On a gate net whose P fingers are all alike and whose N fingers are all alike, P finger k may stand in a column only with N finger k, pair k is built only where pair k - 1 is, and alike fingers keep the order in which they are given among the paired ones and among the lone ones. No width is lost. In any placement the paired columns can be renamed from left to right as pairs 1 to c, and the lone fingers of each row from left to right as the fingers after c. Renaming alike fingers moves nothing, so the renamed placement has the same width and keeps all three rules. The order is not kept between the last paired finger and the first lone one, because a lone finger may stand left of a pair. A gate net whose P fingers or whose N fingers are not all alike keeps every pairing. A 16x inverter of 16 P and 16 N fingers then has 48 candidate columns instead of 288.

Width bound
~~~~~~~~~~~

Before the search the placer takes a least width from the diffusion of each row. The fingers of a row are the edges of a graph on their diffusion nets, and a run of fingers that share their diffusion is a trail in it. A connected part with o nets of odd degree needs max(1, o/2) trails, and every trail after the first starts at a break. Two fingers of one row that do not share stand a break pitch apart, or two gaps, which are no less. A share costs the contacted pitch, or the uncontacted one on a contact-free net, which joins two diffusion ends and is shared once at most. The reach of a row is therefore at least (t - 1) times the break pitch plus its shares at these costs, where t is the fewest trails. The bound in sites covers the greater reach of the two rows, or the uncontacted pitch between every two of the fewest columns (for each gate net, the larger of its P and N finger counts) where that is more, plus both cell edges.

A placement in as few sites as the bound is proven least for the whole cell, so the width solve stops there with the verdict OPTIMAL. The tests require the bound never to exceed the width of the exhaustive search on the test netlists and on random cells, and a cell that meets it to come back OPTIMAL after a limit of one conflict, with none used. A placement narrower than the bound makes the cell a ``MISMATCH`` miss. The bound is not a constraint of the model: as a lower bound of the objective it slowed the proof of ``tests/cases/th34w22_static.spice`` from 1,522 to 5,716 conflicts. The same reach written as linear constraints on the shares that the solver takes was measured too, and is not used: it cut the latch probe from 1,776 to 226 conflicts but raised the AO2-of-4 probe from 996 to 1,719 and the 24-device 3W22-of-4 netlist from 1,522 to 2,689.

The bound can be met where the width solve does not reach it. The static 2-of-2 gate at drive 4 (``tests/cases/hc_th22_static_x4.spice``) folds into 15 fingers in each row. Each row's diffusion graph has two nets of odd degree (qn and h0 in the P row), so the best a row can do is one trail of 14 contacted shares, 2 x 650 + 14 x 830 = 12,920 dbu or 27 sites. The two rows are the same graph with VDD, r1 and h0 in place of VSS, s1 and g0, so one gate order runs both trails with every column paired, and that placement takes 27 sites. ``tests/test_place.py`` builds it, measures it with the placer and with the exhaustive search, and has the width model accept it with every choice fixed, after no conflict. A bound that also asks both rows to share one column order would therefore stay at 27 for this cell. In a run of ``place`` on commit ee1ff48 (2026-12-20) with seed 1 and the limit of its class (2,000 conflicts), the width solve ended FEASIBLE at 28 sites after 4,294 conflicts and 559 s on one core, so the cell is a miss of the search and not of the bound.

Conflict limits
~~~~~~~~~~~~~~~

The cost of one conflict grows with the model, so the conflict limits are set by the number of fingers of the cell. The limits stay counts.

.. list-table::
   :header-rows: 1

   * - fingers
     - width solve
     - second solve
   * - up to 16
     - 200,000
     - 2,000
   * - 17 to 28
     - 5,000
     - 200
   * - 29 or more
     - 2,000
     - 100

The library cells (``hc_inv_x1`` and the three 2-of-2 gates) have 2 to 16 fingers and keep the limits that they had before the classes were set. Each of them places OPTIMAL at the width of the exhaustive search (``tests/test_library.py``), after at most 265 conflicts in the run below. The lower counts of the larger classes keep ``make probes`` of 26 probes within 628 s on one core of this machine (commit 3623f10). The cells of the larger classes in the run below closed after at most 1,613 conflicts, and the width proof of the flip-flop probe, which does not close, ends at its limit.

Levers that were measured
~~~~~~~~~~~~~~~~~~~~~~~~~

Each lever below was measured on the probes with one worker and seed 1, as the width solve of ``place`` on the kit's pitches.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - lever
     - measured
     - used
   * - alike fingers paired in order
     - the 16x buffer probe has 60 candidate columns instead of 312, and its width solve ends OPTIMAL in 36 sites after 209 conflicts. With every pairing its model held 88,168 arcs instead of 3,460 and took 29 s to build, and a width solve with a limit of 2,000 conflicts had not ended 15 minutes after the start.
     - yes
   * - stop at the width bound
     - the static 3-of-4 probe meets its bound of 27 sites after 1,613 conflicts. Without the bound, a solve of the same model with a limit of 20,000 conflicts had not ended after 18 minutes of processor time.
     - yes
   * - bound as a constraint of the model, or the row reach as constraints on the shares
     - as above, faster on some cells and slower on others, and much slower on the 24-device 3W22-of-4 netlist
     - no
   * - decomposition into channel-connected components
     - the NCL gates are one component of 18 to 26 devices beside their output inverter (3-of-4 26 and 2, AO2-of-4 18 and 2, 3W22-of-4 22 and 2), so their proof would stay as hard, and the flip-flop splits into components of 12, 4, 4, 2, 2 and 2 devices. A width found that way is proven only for the components taken apart.
     - no
   * - presolve and search probing cut to a deterministic time of 0.1
     - the static 3-of-4 probe closes after 255 conflicts instead of 1,613, but the buffer takes 843 instead of 209, the AO2-of-4 probe 1,133 instead of 996 and a hold-loop 3W22-of-4 netlist of 28 devices 3,741 instead of 2,265
     - no

Placement benchmark
~~~~~~~~~~~~~~~~~~~

``make bench-place`` (``python3 -m holdcell bench-place``) places every library cell of class CORE and every probe one after the other, each with the limits of its class, and writes ``build/bench_place.tsv``, one row per cell, which it also prints. A cell whose netlist cannot be read is named and makes the command fail. The seconds cover both solves and are measured, never used as a limit. For a width solve that ends FEASIBLE the sites are those of the placement found, which is not proven least. The columns are the placed ones, and the candidates those of the model.

The table is from ``make bench-place`` on commit 897c27a, on 2026-12-20 on this machine (8 cores, Intel Xeon at 2.0 GHz), which other jobs shared at the time, so the seconds are those of a loaded machine. The flip-flop probe's 29 sites were found but not proven.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - fingers
     - candidates
     - columns
     - width limit
     - verdict
     - conflicts
     - seconds
     - sites
     - bound
   * - ``hc_inv_x1``
     - 2
     - 2
     - 3
     - 1
     - 200,000
     - OPTIMAL
     - 0
     - 0.0
     - 3
     - 3
   * - ``hc_th22_static_x1``
     - 12
     - 12
     - 22
     - 6
     - 200,000
     - OPTIMAL
     - 4
     - 2.1
     - 12
     - 12
   * - ``hc_th22_semistatic_x1``
     - 8
     - 8
     - 12
     - 4
     - 200,000
     - OPTIMAL
     - 5
     - 0.3
     - 8
     - 8
   * - ``hc_th22_loop_x1``
     - 16
     - 16
     - 28
     - 9
     - 200,000
     - OPTIMAL
     - 265
     - 13.0
     - 16
     - 15
   * - ``hc_probe_inv``
     - 2
     - 2
     - 3
     - 1
     - 200,000
     - OPTIMAL
     - 0
     - 0.0
     - 3
     - 3
   * - ``hc_probe_inv_folded``
     - 2
     - 4
     - 6
     - 2
     - 200,000
     - OPTIMAL
     - 0
     - 0.1
     - 5
     - 5
   * - ``hc_probe_nand2``
     - 4
     - 4
     - 6
     - 2
     - 200,000
     - OPTIMAL
     - 0
     - 0.1
     - 5
     - 5
   * - ``hc_probe_nand3``
     - 6
     - 6
     - 9
     - 3
     - 200,000
     - OPTIMAL
     - 2
     - 0.2
     - 7
     - 7
   * - ``hc_probe_nor2``
     - 4
     - 4
     - 6
     - 2
     - 200,000
     - OPTIMAL
     - 0
     - 0.1
     - 5
     - 5
   * - ``hc_probe_nor3``
     - 6
     - 6
     - 9
     - 3
     - 200,000
     - OPTIMAL
     - 2
     - 0.2
     - 7
     - 7
   * - ``hc_probe_aoi21``
     - 6
     - 6
     - 9
     - 3
     - 200,000
     - OPTIMAL
     - 3
     - 0.2
     - 7
     - 7
   * - ``hc_probe_aoi22``
     - 8
     - 8
     - 12
     - 4
     - 200,000
     - OPTIMAL
     - 2
     - 0.3
     - 8
     - 8
   * - ``hc_probe_and2``
     - 6
     - 6
     - 9
     - 3
     - 200,000
     - OPTIMAL
     - 2
     - 0.2
     - 7
     - 7
   * - ``hc_probe_xor2``
     - 12
     - 12
     - 22
     - 7
     - 200,000
     - OPTIMAL
     - 92
     - 5.9
     - 13
     - 12
   * - ``hc_probe_mux2``
     - 12
     - 12
     - 20
     - 7
     - 200,000
     - OPTIMAL
     - 91
     - 3.6
     - 13
     - 12
   * - ``hc_probe_stepped``
     - 4
     - 4
     - 6
     - 2
     - 200,000
     - OPTIMAL
     - 0
     - 0.1
     - 5
     - 5
   * - ``hc_probe_th22_static``
     - 12
     - 12
     - 22
     - 6
     - 200,000
     - OPTIMAL
     - 149
     - 5.8
     - 13
     - 12
   * - ``hc_probe_th22_semistatic``
     - 8
     - 8
     - 12
     - 4
     - 200,000
     - OPTIMAL
     - 8
     - 0.4
     - 9
     - 8
   * - ``hc_probe_th22_loop``
     - 16
     - 16
     - 28
     - 9
     - 200,000
     - OPTIMAL
     - 279
     - 9.3
     - 16
     - 15
   * - ``hc_probe_far_tracks``
     - 4
     - 4
     - 6
     - 2
     - 200,000
     - OPTIMAL
     - 9
     - 0.1
     - 5
     - 5
   * - ``hc_th34w22_static``
     - 24
     - 24
     - 52
     - 12
     - 5,000
     - OPTIMAL
     - 1,522
     - 46.8
     - 23
     - 22
   * - ``hc_probe_nor3_x2``
     - 6
     - 12
     - 18
     - 6
     - 200,000
     - OPTIMAL
     - 26
     - 1.6
     - 12
     - 12
   * - ``hc_probe_nor4_x2``
     - 8
     - 16
     - 24
     - 8
     - 200,000
     - OPTIMAL
     - 57
     - 4.2
     - 15
     - 15
   * - ``hc_probe_buf16``
     - 4
     - 40
     - 60
     - 20
     - 2,000
     - OPTIMAL
     - 209
     - 90.9
     - 36
     - 36
   * - ``hc_probe_latch``
     - 12
     - 12
     - 22
     - 7
     - 200,000
     - OPTIMAL
     - 1,776
     - 6.3
     - 14
     - 13
   * - ``hc_probe_dffr``
     - 26
     - 26
     - 51
     - none
     - 5,000
     - FEASIBLE
     - 5,140
     - 38.0
     - 29
     - 26
   * - ``hc_probe_th34_static``
     - 28
     - 28
     - 66
     - 14
     - 5,000
     - OPTIMAL
     - 1,613
     - 110.2
     - 27
     - 27
   * - ``hc_probe_ao24_static``
     - 20
     - 20
     - 38
     - 11
     - 5,000
     - OPTIMAL
     - 996
     - 19.4
     - 20
     - 19

Diffusion
---------

Where two neighbouring fingers of a row share a diffusion, their Activ runs from gate to gate. Where the two widths differ, the narrower finger's gate runs on past its own diffusion as an end cap, so the wider finger's extra width stops ``Gat.d`` (0.07 um) short of that gate and must still reach ``Act.c`` (0.23 um) past its own. Such a pair needs 0.30 um between its gates, a pitch of 0.75 um, which the contacted pitch (0.83 um) always holds. A placement that gives the pair less is a miss with both rules named, because the step would otherwise land on the gate edge. The contacts of a shared diffusion lie within the span that both fingers cover.

Routing
-------

The router works on a graph of the row template's tracks over the whole cell. Metal1 runs along every Metal1 track between the rails (tracks 1 to 12) and across the tracks on vertical columns: the site centres, the source and drain strips, the gates, and the points halfway from a gate to a neighbouring strip. Metal2 runs vertically on the site centres and meets Metal1 through a Via1 where it crosses a Metal1 track. A gate is reached through a gate contact on one of the gap tracks (tracks 4 to 6) within half a contacted pitch of its column, with GatPoly widened out to the contact, or through a horizontal GatPoly join, as wide as ``Gat.a``, on a gap track to the neighbouring gate of the same net. Each element of the graph carries the shapes that it would draw. Two elements conflict where shapes of one layer come closer than that layer's space (``M1.b``, ``M2.b``, ``V1.b``, ``Gat.b``, ``Cnt.b``), and an element that comes within that space of a rail, a strip, a source or drain contact or a gate stem of another net is closed to every net but that one. Metal1 stays half of ``M1.b`` inside the side edges. The track beside each rail keeps ``M1.b`` from the 0.27 um rail with a Via1 landing on it.

Source and drain strips are decided before the nets are routed. Contacts are packed against the gap side of a signal strip and keep ``M1.b``, to a minimum wire, from every track over the far half of the finger, so those tracks stay free for other nets. Where no contact fits that way the strip keeps one contact at its gap edge. The gate table may name nets whose strips take contacts over the whole finger (``route_cell`` and ``logic_cell`` take them as ``full_strips``). A supply on the wrong row gets a signal strip and is routed to its rail.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15 15

   * - strip
     - extent
     - contacts on 1.0 um NMOS
     - contacts on 2.2 um PMOS
   * - VSS on the NMOS row, VDD on the PMOS row
     - from the rail over the whole finger
     - 3
     - 6
   * - any other net
     - from the gap side, clear of track 1 (NMOS) or tracks 10 to 12 (PMOS)
     - 1
     - 3
   * - a net in ``full_strips``
     - the whole finger, 0.365 um clear of each rail
     - 3
     - 6

The nets are routed by negotiated congestion (PathFinder). The order is fixed: nets with more groups to join come first (strips, gates and a pin each count one), then by name. Each round reroutes every net in that order while the others keep their trees, and an element costs a net its base cost plus 1000 h plus (1000 + 1000 h) p n, where n is the number of other nets that hold a conflicting element, p is 0.5 in the first round and grows by 1.3 times each round, and h grows by 1 on every element that still clashes at the end of a round. A cell gets at most 40 rounds, and the first round without a clash ends the negotiation. The base costs are in nm of Metal1, so that Metal2 is taken only where Metal1 cannot close:

.. list-table::
   :header-rows: 1

   * - element
     - base cost
   * - Metal1
     - its length
   * - Via1
     - 1680 (four Metal1 pitches)
   * - Metal2
     - three times its length
   * - gate contact
     - 300 and its offset from the gate
   * - GatPoly join
     - 300 and twice its length
   * - pin landing
     - 100 and 30 for each track away from the middle gap track
   * - a change between running along and across the tracks
     - 50

A net's tree grows from its first group by the cheapest path to the nearest group still apart. Its pin comes last: a Via1 landing (0.29 by 0.21 um) centred on a site centre, and no Metal2 of any net within ``M2.b`` of the Metal2 landing above it. A Metal1 piece under ``M1.d`` takes the cheapest Metal1 edges beside it until it meets the area. One net never uses two Metal1 columns side by side closer than ``M1.b``, nor two GatPoly pads or joins closer than ``Gat.b``, and what gaps within a net remain closer than the layer's space are filled once the nets are routed. Every Metal2 landing runs 5 nm past the ``M2.c1`` endcaps at each end, so a hop of one track is 0.72 by 0.20 um, the ``M2.d`` area of 0.144 um². After the first round without a clash, each net in turn is rerouted at base cost around the others and keeps the new tree where it is cheaper, for up to three passes, which sheds detours taken while the nets were congested.

Two gate contacts of one net that overlap in part are drawn as one oblong contact, which the kit's deck takes for a ``ContBar`` and fails on ``CntB.a1`` and ``CntB.h1``, and two that stand apart must keep ``Cnt.b`` like any other pair. The negotiation does not see this, so that nets that never meet it keep their trees. Once the tidy passes are done, a net whose tree holds such a pair is routed again at base cost around the others, with every pair of its gate contacts that neither coincide nor keep ``Cnt.b`` barred within the path being searched and against the tree. The search checks only the path that first reaches a node, so it can miss a way around such a pair, and a net that finds none makes the cell a miss. ``tests/cases/split_pair.spice`` and ``tests/cases/semistatic_keeper.spice`` drew such pairs before this reroute.

The search settles each node on its first visit, which a negative step would make wrong, and a step that costs nothing would let a net take metal that it does not need. The graph therefore refuses an element whose base cost is zero, negative or not a finite number, and the search refuses any such step once congestion and bends are added, and either makes the cell a miss. A planted fault (``tests/faults/negative_strap_cost.patch``) subtracts a GatPoly join's length from its cost instead of adding it. ``tests/test_route.py`` applies it to a copy and requires ``hc_probe_inv_folded``, whose gates are joined, to be a miss.

``routing_figures`` gives these figures of a routed cell, so that a change of routing shows in the cell records:

.. list-table::
   :header-rows: 1

   * - figure
     - measure
   * - ``strap_nm``
     - summed length of the GatPoly joins, each from the outer edge of one gate to the outer edge of the other (1280 nm for gates 0.83 um apart)
   * - ``metal2_nm``
     - summed length of the merged Metal2 pieces, each half its perimeter less the width of its wire: the longer side of a box (1560 nm for a wire from track 1 to track 4) and the centre line of an L (1600 nm for 1.0 by 0.2 um along a track meeting 0.8 by 0.2 um up a site centre). A landing wider than the wire beside it adds its overhang.
   * - ``metal2_across_nm``
     - summed length of the Metal2 runs along the tracks, from site centre to site centre
   * - ``vias``
     - number of Via1 cuts
   * - ``least_sites``, ``extra_sites``
     - the proven least width in sites, and the sites added to route the cell (0 to 2). The cell's ``sites`` is their sum.

``route_cell`` returns the wires: strips and their contacts, Metal1, Via1 and Metal2, gate contacts with their pads, GatPoly joins, the Activ boxes and the pin labels. ``draw_cell`` turns the placement and the wires into shapes and never routes. ``logic_cell`` runs the two in turn.

Before a layout is written the metal is checked against the rule table. The check finds shorts and opens through Metal1, Via1, Metal2, gate contacts and GatPoly, the space between nets and within a net on Metal1, Metal2, Via1 and GatPoly, the wide-metal space of ``M1.e`` and ``M2.e`` measured as the kit's deck measures it, the Via1 enclosure of ``V1.c``, ``V1.c1``, ``M2.c`` and ``M2.c1``, and the least areas ``M1.d`` and ``M2.d``. Every two contacts, of one net or of two, must keep ``Cnt.b``, because two contacts drawn into each other form a bar that the kit's deck judges by its ``ContBar`` rules. ``tests/test_draw.py`` holds this one grid step inside and outside the rule and for a 15 nm overlap. Where a net's Metal1 is in pieces joined through Metal2, the piece under its label is the pin and the others are obstructions. The LEF lists every Metal2 and Via1 shape of a cell as an obstruction.

Cells that overflow
~~~~~~~~~~~~~~~~~~~

Cells of 20 or more devices can need more horizontal room than the gap tracks and the free parts of the strips give. A cell whose nets still clash after the last round at its least width is routed again with Metal2 also running along the Metal1 tracks between the rails, from a site centre to the next, at four times its length (Metal2 on a site centre costs three times). A Via1 that ends such a run takes its Metal2 landing long in x (0.30 by 0.20 um). A landing long in y would come 0.17 um from Metal2 on the next track, less than ``M2.b`` (0.21 um), and the landing long in x leaves 0.22 um, which the row template's pitch check requires. A run turns onto a site centre without a via. No Metal2 comes within half of ``M2.b`` of a side edge, so the outer site centres take no landing long in x. The LEF lists these runs as obstructions with the rest of the cell's Metal2.

A cell that still overflows is widened by one site and routed again, up to two sites past its least width. The router reports the x of every element that still clashes after its last round, each is counted to the gap between the two columns around it, and the site is inserted in the gap with the most of them, the leftmost of equal ones. The columns to its right move by the site width, and the order, flips and shared diffusions of the least-width placement are kept, so no new solve is needed and the result does not depend on a second solve that ended FEASIBLE. A cell that overflows two sites past its least width is a miss with the router's last reason, and no layout is written. Any other miss of the router ends the cell at once. Both levers are tried only after an overflow, so a cell that routes at its least width is routed exactly as before.

The 24-device static 3W22-of-4 probe (``hc_th34w22_static``) overflows at its least width of 23 sites with Metal2 on the site centres alone, and a run with Metal2 along the tracks switched off still overflowed two sites wider. With Metal2 along the tracks it routes at 23 sites with 17.76 um of such runs and 14 vias (``python3 -m holdcell probes`` on commit 1dc40c4). Its layout, and those of ``hc_probe_ao24_static`` and ``hc_probe_aoi222_x2``, which take the same lever, passed ``signoff run --only drc,lvs,abutment`` on a copy of the project at commit 236d8fc. Widened copies of ``hc_probe_th22_static`` and ``hc_probe_aoi22``, with one site inserted at each of their gaps in turn and routed with Metal2 along the tracks, passed the same checks.

Misses
------

Every cell that cannot be closed is written to ``build/misses.txt`` with its reason, ``make`` prints the list at its end, and the other cells are still built. The ``gds`` stage deletes a cell's GDS before it draws the cell, so a cell that fails leaves no layout of an earlier build behind. A ``gds`` or ``probes`` run that names its cells, as the build of a planted fault does, exits with 1 when a named cell misses, so that signoff counts the build as failed and a missing layout never passes for a caught fault. A whole build lists its misses and exits with 0. The ``lef`` stage writes a MACRO only for a cell that has a GDS and is listed in ``build/cells.json`` of the same full build, and adds every other library cell to ``build/misses.txt`` with the reason ``no GDS of this build``. The LEF then lacks that cell, and the sign-off fails on the missing layout and MACRO.

A cell is a miss, and no layout is written, for any of these reasons:

.. list-table::
   :header-rows: 1

   * - reason
     - kind
   * - the width solve ends with a verdict other than OPTIMAL
     - that verdict (for example ``UNKNOWN``)
   * - the second solve ends INFEASIBLE, MODEL_INVALID or UNKNOWN
     - ``second solve`` and that verdict
   * - a placement rebuilt from a solve's answer disagrees with it
     - ``MISMATCH``
   * - a net still clashes with another after the last round, two sites past the least width with Metal2 along the tracks (the message names both nets and the element)
     - ``RouteMiss``
   * - a net has no path on the graph at all
     - ``RouteMiss``
   * - no gap track for a gate contact, a diffusion too narrow for a contact, or unequal fingers sharing too little diffusion
     - ``RouteMiss``
   * - Metal2 over a pin's Via1 landing
     - ``RouteMiss``
   * - two gate contacts of one net overlap in part and no route keeps them apart
     - ``RouteMiss``
   * - an element or search step that costs zero or less
     - ``RouteMiss``
   * - a gate that reaches no contact
     - ``DrawMiss``
   * - any finding of the check before the layout is written, contacts closer than ``Cnt.b`` included
     - ``DrawMiss``

Every relation that the generator reads must find at least one rule of the deck, or the build stops with the relation's name and the rules it looked for. A relation of maximum distances (the latch-up distance from ``LU.a`` and ``LU.b``) takes the smallest of its rules, and every other relation the largest.

Probe cells
-----------

The generator's reach is measured on probe cells, test netlists in ``tests/cases/`` that are built like library cells but are not part of the library. ``tests/cases/probes.toml`` lists them with the keys of ``cells/library.toml`` (name, class, inputs, outputs), and a probe's schematic is ``tests/cases/NAME.spice`` unless its entry names another in ``schematic``. ``make probes`` (``python3 -m holdcell probes``) draws every probe and ``hc_tap`` into ``build/probes/gds/`` and writes ``build/probes/views/lef/probes.lef`` from those layouts. A probe that cannot be closed is written to ``build/probes/misses.txt`` with its reason, and the others are still built. ``build/probes/cells.json`` holds the figures of the table below for every probe. The place-and-route time runs from reading the netlist to the checked metal and leaves out writing the GDS.

The probes that close are listed in ``signoff/probes.toml`` and judged by ``signoff run signoff/probes.toml --only drc,lvs,abutment,faults`` with the limits of the library and ``hc_tap`` as the tap. The set measures the generator, so no share of it has to close. Each probe that does not close has a row in ``signoff/pending``.

The probe configuration also holds the planted fault of the diffusion-sharing constraint, ``tests/faults/sharing_gap_sign.patch``. It flips one sign in the gap that the CP-SAT model adds up level by level, so that each step above the uncontacted pitch adds the level below instead of taking it away. The model then counts every shared gap too wide, while the placement rebuilt from its answer keeps the true pitches. The ``[[fault]]`` entry redraws ``hc_probe_nand2`` with ``python3 -m holdcell probes hc_probe_nand2``, which also redraws ``hc_tap`` and rewrites the probe LEF from the layouts in the copy, and names ``drc:hc_probe_nand2``. Under the patch the NAND stands 6 sites wide, with the P and N fingers of B in two columns one uncontacted pitch apart. Before the router kept gate contacts of one net apart, it merged the two gate contacts of B into one oblong contact, which the kit's DRC failed on ``CntB.a1`` and ``CntB.h1``. The router now draws the patched NAND clean, so the fault is no longer caught and has a row in ``signoff/pending``. In a ``make probes`` of a patched copy, made before the routing levers, the generator refused ``hc_probe_inv_folded`` (the model's 8 sites against the placement's 5) and five probes with router overflow (``hc_th34w22_static`` overflows on the clean generator too), and drew the other eleven, ten of them one to four sites wider than the clean ones. All eleven passed ``signoff run signoff/probes.toml --only drc,lvs`` on that copy. ``tests/test_probes.py`` applies the patch to a copy and requires the NAND to be drawn 6 sites wide, so a later change that refuses it shows up there.

The table is from ``python3 -m holdcell probes`` on commit 3623f10, on 2026-12-20 on this machine (8 cores, Intel Xeon at 2.0 GHz) while other jobs shared it, and ``signoff run signoff/probes.toml --only drc,lvs,abutment,faults`` of that build passed drc, lvs and abutment for every probe that closed, with faults open on the row of ``signoff/pending``. The whole probe run took 628 s on one core. The Metal2 length and the Via1 count are the routing figures of ``build/probes/cells.json``. The time includes both placement solves.

.. list-table::
   :header-rows: 1
   :widths: 24 7 7 6 12 24 8 5 7

   * - probe
     - devices
     - columns
     - sites
     - placement (width, second solve)
     - result
     - Metal2 (nm, of it along tracks)
     - Via1
     - time (s)
   * - ``hc_probe_inv``
     - 2
     - 1
     - 3
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.15
   * - ``hc_probe_inv_folded`` (each device in two fingers)
     - 2
     - 2
     - 5
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.39
   * - ``hc_probe_nand2``
     - 4
     - 2
     - 5
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.38
   * - ``hc_probe_nand3``
     - 6
     - 3
     - 7
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.67
   * - ``hc_probe_nor2``
     - 4
     - 2
     - 5
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.40
   * - ``hc_probe_nor3``
     - 6
     - 3
     - 7
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.69
   * - ``hc_probe_aoi21``
     - 6
     - 3
     - 7
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.64
   * - ``hc_probe_aoi22``
     - 8
     - 4
     - 8
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.99
   * - ``hc_probe_and2``
     - 6
     - 3
     - 7
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.78
   * - ``hc_probe_xor2``
     - 12
     - 7
     - 13
     - OPTIMAL, FEASIBLE
     - routed
     - 0 / 0
     - 0
     - 7.01
   * - ``hc_probe_mux2``
     - 12
     - 7
     - 13
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 4.60
   * - ``hc_probe_stepped``
     - 4
     - 2
     - 5
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.30
   * - ``hc_probe_th22_static``
     - 12
     - 6
     - 13
     - OPTIMAL, FEASIBLE
     - routed
     - 2700 / 0
     - 4
     - 6.64
   * - ``hc_probe_th22_semistatic``
     - 8
     - 4
     - 9
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.98
   * - ``hc_probe_th22_loop``
     - 16
     - 9
     - 16
     - OPTIMAL, FEASIBLE
     - routed
     - 10320 / 0
     - 10
     - 14.74
   * - ``hc_probe_far_tracks``
     - 4
     - 2
     - 5
     - OPTIMAL, OPTIMAL
     - routed
     - 0 / 0
     - 0
     - 0.40
   * - ``hc_th34w22_static`` (``tests/cases/th34w22_static.spice``)
     - 24
     - 12
     - 23
     - OPTIMAL, FEASIBLE
     - routed
     - 19860 / 17760
     - 14
     - 58.61
   * - ``hc_probe_nor3_x2`` (each device in two fingers)
     - 6
     - 6
     - 12
     - OPTIMAL, OPTIMAL
     - routed
     - 3480 / 2880
     - 4
     - 6.37
   * - ``hc_probe_nor4_x2`` (each device in two fingers)
     - 8
     - 8
     - 15
     - OPTIMAL, OPTIMAL
     - routed
     - 3480 / 2880
     - 4
     - 10.40
   * - ``hc_probe_buf16`` (alike fingers of the X1 widths)
     - 4
     - 20
     - 36
     - OPTIMAL, FEASIBLE
     - routed
     - 2400 / 0
     - 2
     - 106.03
   * - ``hc_probe_latch``
     - 12
     - 7
     - 14
     - OPTIMAL, FEASIBLE
     - routed
     - 5100 / 0
     - 6
     - 9.11
   * - ``hc_probe_dffr``
     - 26
     - none
     - none
     - FEASIBLE
     - miss: the width ended FEASIBLE with a placement in 29 sites against a bound of 26 after 5140 conflicts (limit 5000)
     - none
     - none
     - 43.08
   * - ``hc_probe_th34_static``
     - 28
     - 14
     - 27
     - OPTIMAL, FEASIBLE
     - routed
     - 32750 / 26880
     - 23
     - 145.57
   * - ``hc_probe_ao24_static``
     - 20
     - 11
     - 20
     - OPTIMAL, FEASIBLE
     - routed
     - 14990 / 11040
     - 12
     - 31.41
   * - ``hc_probe_aoi222_x2``
     - 24
     - none
     - none
     - FEASIBLE
     - miss: the width ended FEASIBLE with a placement in 23 sites against a bound of 22 after 5510 conflicts (limit 5000)
     - none
     - none
     - 22.94
   * - ``hc_probe_full_adder``
     - 28
     - 15
     - 26
     - OPTIMAL, FEASIBLE
     - routed
     - 25610 / 20160
     - 22
     - 152.67

The hold-loop probe follows "A New CMOS Topology for Low Voltage Null Convention Logic Gates Design", section III and Fig. 2 (c): SET with HOLD0 drives the gate of P0, RESET with HOLD1 drives the gate of N0, and P2 (on RESET's node) and N2 (on SET's node) cut the driving inverter of the hold loop. ``hc_probe_far_tracks`` was written for the case of design review row T2, a long wire and a pin on the first track beside each rail. The placer now puts its nets elsewhere, so ``tests/test_route.py`` routes it with the diffusion nets fixed in the test, where X runs on track 1 above the VSS rail and Z on track 12 below the VDD rail, each longer than 1 um and with its pin on that track. ``hc_probe_stepped`` shares the uncontacted diffusion of its series NMOS of unequal widths at the stepped pitch (0.75 um). The 24-device static 3W22-of-4 gate routes only with Metal2 along the Metal1 tracks.

The latch and the flip-flop with reset were checked in an ngspice transient with the kit's typical models before they were placed, the flip-flop also for a release of RN while CLK is high, after which Q must stay low. The flip-flop and the AND-OR-invert of three pairs at twice the drive are the probes whose width is not proven, because their width solves end FEASIBLE at the limit of their class, three sites and one site above the bound. Each has a row in ``signoff/pending``. The static 3-of-4 and AO2-of-4 gates, the full adder, the folded NOR gates and the 24-device 3W22-of-4 netlist route only with Metal2 along the Metal1 tracks, and no probe needed an extra site.
