Row template
============

Every cell of the library sits in a row of the site ``HvSite``. The row carries 3.3 V thick-oxide devices only. The NMOS diffusion lies above the VSS rail, the PMOS diffusion below the VDD rail, and the gate contacts and intra-cell wires sit on Metal1 tracks in the gap between them. Every cell carries ``DigiBnd`` (16/0) over its outline, which is the kit's marking of a digital area. The kit's deck then applies its digital-area rules to the thick-oxide devices (``NW.c1.dig``, ``NW.d1.dig``, ``NW.e1.dig``, ``NW.f1.digibnd`` and ``Cnt.c.digibnd``) in place of ``NW.c1``, ``NW.d1``, ``NW.e1``, ``NW.f1`` and ``Cnt.c``, so the wells need 0.31 um where an analog thick-oxide device needs 0.62 um. The rule table keeps both sets, and each relation names the one it takes.

NWell, pSD and ThickGateOx run past the outline, as the NWell of the kit's 1.2 V cells does (0.24 um past the sides and 0.39 um past the top of ``sg13g2_inv_1``). Abutted and flipped cells overlap these layers, so a diffusion can come within half of ``Act.b`` of a side edge. At a rail edge the gate end caps of a flipped row reach back over the shared edge, so the diffusion keeps the rail-side margin instead.

The template is derived from the rule table and from the X1 widths in ``cells/library.toml`` (Wn 1.0 um, Wp 2.2 um, three Metal1 tracks between the diffusions) each time the cells are built, and it is written to ``build/template.json``. ``template.check`` refuses a template whose margins break a rule, and names the rule.

The values below were written to ``build/template.json`` and ``build/cells.json`` by ``make`` on 2026-12-19 on this machine (8 cores), with the IHP SG13G2 open PDK under ``$PDK_ROOT``. The kit's change log names no release and heads its newest entry "Unreleased - 2024-10-14".

Derived values
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - value
     - um
     - derivation and rules
   * - Metal1 track pitch
     - 0.42
     - the technology LEF's pitch, no less than a Via1 landing beside a minimum wire (M1.a, M1.b, V1.a, V1.c: 0.365 um), nor than a Metal2 landing long in x beside Metal2 along the next track (M2.a, M2.b, M2.c, V1.a: 0.41 um)
   * - Metal2 track pitch, SITE width
     - 0.48
     - the technology LEF's pitch, checked the same way (M2.a, M2.b, M2.c, V1.a: 0.41 um)
   * - row height
     - 5.46
     - 13 Metal1 pitches, the least that holds the X1 devices as one finger each, each at the rail-side margin from its rail edge, with three usable Metal1 tracks between them (NW.c1.dig, NW.d1.dig, Cnt.a, Cnt.c.digibnd, Cnt.d, Cnt.e, Gat.d, M1.b, M1.c1). Two tracks would give 12 pitches.
   * - gate length
     - 0.45
     - the longer of Gat.a3 (NMOS, 0.45) and Gat.a4 (PMOS, 0.40), common to both so that the columns align
   * - Metal1 rail width
     - 0.27
     - the widest rail that leaves a Via1 landing (0.21 um high) on Metal1 track 1 at M1.b, and no wider than the 0.30 um above which M1.e asks for 0.22 um of space (V1.a, V1.c, M1.b, and the kit's parameter ``M1_e_w``). The block's follow-pins have the same width.
   * - rail-side margin
     - 0.27
     - the largest of half of Act.b (0.105), half of Gat.b1 (0.125) and Gat.c plus half of Gat.b (0.27), because the gate end caps of a flipped row meet ours across the rail edge
   * - side-edge margin
     - 0.105
     - half of Act.b, so that the diffusions of two abutted cells keep Act.b
   * - NMOS diffusion
     - 0.27 to 1.27
     - bottom edge at the rail-side margin, fingers aligned to it
   * - PMOS diffusion
     - 2.99 to 5.19
     - top edge at the rail-side margin below the top edge, fingers aligned to it
   * - NWell
     - 2.13 up
     - edge midway between NW.d1.dig above the NMOS and NW.c1.dig below the PMOS. The NWell runs 0.31 um (NW.c1.dig) past the top and side edges.
   * - pSD
     - 2.13 up
     - edge at the NWell edge, inside the window of pSD.j1 above the NMOS gates and pSD.i1 below the PMOS gates. The pSD runs 0.31 um past the top and side edges.
   * - ThickGateOx
     - whole cell
     - the outline grown by 0.34 um, the larger of TGO.c and TGO.a, so that abutted and flipped cells merge (TGO.e)
   * - DigiBnd
     - whole cell
     - the outline
   * - Metal1 pin tracks
     - 1.68, 2.10, 2.52
     - tracks 4, 5 and 6 from the row origin, clear of the source and drain strips (M1.b, M1.c1) and of the diffusions for a gate contact and its poly pad (Cnt.e, Gat.d)
   * - Metal2 pin tracks
     - 0.24 + 0.48 k
     - every site centre. Each signal pin holds a Via1 landing (0.29 by 0.21 um) centred on one.
   * - contacted gate pitch
     - 0.83
     - Gat.a3, Cnt.f, Cnt.a
   * - uncontacted gate pitch
     - 0.70
     - Gat.a3, Gat.b1
   * - pitch across a diffusion break
     - 1.30
     - Act.b, Act.c, Cnt.a, Cnt.c.digibnd, Cnt.f
   * - cell edge to outer gate centre
     - 0.65
     - half of Act.b beyond the diffusion end (Cnt.f, Cnt.a, Cnt.c.digibnd). Cell widths round up to whole sites.

The contacts of a signal net's source or drain strip stay at least 0.365 um from the cell's top and bottom edges (half the rail, M1.b and M1.c1), so that the strip's Metal1 keeps M1.b from the rail.

Tap policy
----------

Logic cells hold no ties. ``hc_tap`` (2 sites, 0.96 um) holds an NWell tie to VDD inside the NWell and a separate substrate tie to VSS in its own pSD below the NWell. Both ties sit in the middle of the cell. The NWell tie keeps pSD.d1 (0.03 um) from the pSD that a neighbour brings 0.31 um past its edge, so it lies at least 0.34 um inside each side edge and 0.34 um below the top edge. The pSD of the substrate tie encloses it by pSD.c and keeps pSD.d (0.18 um) from a neighbour's NMOS diffusion at the side-edge margin, so the tie lies at least 0.255 um inside each side edge. That pSD also keeps pSD.b from the neighbours' pSD above and half of pSD.b from the bottom edge, so that the taps of two flipped rows may stand back to back.

One ``hc_tap`` must stand at most every 39 um along a row: twice the smaller of the latch-up distances LU.a and LU.b (20 um each) less the tap width, rounded down to a whole micrometre. Every Activ then lies within 20 um of a tie of its own well. A row must start and end with a tap, because a cell near a row end has a tie on one side only.

The 3.3 V rows never share an NWell with 1.2 V rows. The site has its own name, so a placer never puts a kit cell in them. A 1.2 V row must keep NW.b1 (1.8 um) of PWell between its NWell and the NWell of a 3.3 V row, measured from the NWell that runs 0.31 um past the 3.3 V cells' top and side edges, so 2.11 um from their outline.

Cell sizes
----------

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - width (um)
     - area (um²)
   * - ``hc_inv_x1``
     - 3
     - 1.44
     - 7.8624
   * - ``hc_tap``
     - 2
     - 0.96
     - 5.2416

The areas are the ``area_um2`` figures of ``signoff run signoff/holdcell.toml`` on the same build, and the sites those of ``build/cells.json``. The locked goal for ``hc_inv_x1`` is 7.87 um². For context, the kit's 1.2 V ``sg13g2_inv_1`` is 1.44 by 3.78 um (5.44 um²).

Supply straps in a block
------------------------

A block connects the Metal1 follow-pins to its Metal4 supply straps through a via stack at each crossing, which lands Metal2 across the rail. That landing reaches 0.145 um above the rail's centre line, and a cell may draw its own Metal2 from 0.27 um above its bottom edge, so the two can stand closer than ``M2.b`` (0.21 um). In the test block of commit e54ec68, with straps every 20.16 um, the kit's DRC found one such pair under ``hc_th34w22_static_x1`` (0.125 um). ``block/flow.tcl`` therefore puts the two straps over the end taps of the rows, VSS on the left and VDD on the right, each half a tap wide and centred on it. The taps hold no Metal2, and the outermost Metal2 of a neighbouring cell stays 0.38 um away. ``tests/test_block.py`` checks that every strap stands inside an end tap.
