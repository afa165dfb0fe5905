Continuous integration
======================

``.ci/run`` is the CI job. It installs what the build uses (``.ci/install``), runs the unit tests (``make test``), builds every cell and the routed test block (``make``), judges them with ``signoff run signoff/holdcell.toml``, builds and judges the probe cells, and prints ``signoff/pending``. Each step prints its own time in seconds and its exit code, and the job ends with the total.

``make`` builds in this order: GDS, LEF, extraction, characterisation, Liberty and Verilog of every cell, then the block. The block (``make block``) reads every cell's LEF and GDS and the typical Liberty of the same build, so it runs after the Liberty stage. OpenROAD places and routes ``block/ncl_central.v`` with ``block/flow.tcl`` and writes its log to ``build/block/flow.log``, ``block/stream.py`` merges the cells' GDS into ``build/block/ncl_central.gds``, and ``block/picture.py`` draws ``build/block/ncl_central.png``. A missing LEF, Liberty, row template, netlist or cell GDS stops the step with a message, and an earlier block is deleted first, so that signoff never judges a stale one.

CI must finish within 60 minutes on a machine of two cores.

Measured time
-------------

The whole of ``.ci/run`` was timed on two pinned cores on 2026-12-20 (started 11:49 UTC), with the command below, in a fresh clone of commit cae3983 with ``shared/`` beside it and ``HOME`` set to an empty folder::

   CI=true HOME=$PWD/../home taskset -c 0,1 bash .ci/run

The machine has an Intel Xeon processor at 2.00 GHz with 8 cores and 23 GiB of memory, and runs Debian 13.6 with OpenROAD 26Q2, KLayout 0.30 and signoff 1.6c. No other job used the two cores, and the other six ran nothing heavy. The library held ``hc_inv_x1``, ``hc_tap``, ``hc_fill_x1``, ``hc_fill_x2`` and the three 2-of-2 gates, and the probe list 26 probes. The run ended with exit 0, ``SIGNOFF PASS`` for the library and ``SIGNOFF PARTIAL`` for the probe run, whose ``faults`` check stays open on its row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - step
     - contents
     - seconds
   * - install
     - Debian and Python packages (``.ci/install``)
     - 18
   * - tests
     - 1,277 unit tests (``make test``)
     - 632
   * - build
     - seven cells with their characterisation at two corners, and the block (``make``)
     - 245
   * - study
     - ``make study``, which read the characterisation and simulated nothing
     - 0
   * - signoff
     - ``signoff run signoff/holdcell.toml`` with its two fault builds and the write bench
     - 121
   * - probes
     - ``make probes``, one probe after another on one core, of which the six probes of 20 to 28 devices take 473 s
     - 648
   * - signoff-probes
     - ``signoff run signoff/probes.toml --only drc,lvs,abutment,faults`` with the sign-flip fault build
     - 135
   * - total
     -
     - 1799

The 30 minutes leave 30 for the cells still to come. The three 3W22-of-4 cells, whose characterisation took 1,837 s on two workers in a separate build, would use most of that, so the grid or the number of side states of the four-input cells must be sized by count before they join the library.

An earlier run of the job on two pinned cores took 1,059 s on commit 36fc8ea, with 17 probes and 825 unit tests. The same job on all eight cores took 775 s on commit 13c0ed3. Earlier timings on two cores took 635 s at commit e0429d2 (four cells) and 303 s in a working copy before the single placement model.

The stages of the build step were timed apart in the earlier working copy, on the same two cores.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - stage
     - seconds
     - note
   * - cell generation (GDS and LEF)
     - 3.8
     - four cells
   * - extraction
     - 2.5
     -
   * - characterisation at two corners
     - 8.5
     - ``hc_inv_x1`` only
   * - Liberty and Verilog
     - 1.3
     -
   * - block, stream and picture
     - 3.0
     - flow 1.6, stream 0.5 and picture 0.9, no bench yet
   * - study
     - none
     - not built yet

The whole job takes about 18 minutes on two cores, under the 60-minute limit. It is timed again on two pinned cores before a change adds cells, and this table is replaced with the new figures.
