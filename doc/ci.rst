Continuous integration
======================

``.ci/run`` is the CI job. It installs what the build uses (``.ci/install``), builds every cell and the routed test block (``make``), runs the pipeline bench (``make bench``, described in the block chapter), judges them with ``signoff run signoff/holdcell.toml``, builds and judges the probe cells, and prints ``signoff/pending``. The unit tests (``make test``) run in the background from the start, beside the build, because they run on one core and read nothing that the build writes. Their output is printed after the last step, and a failed test fails the job. Each step prints its own time in seconds and its exit code, and the job ends with the total.

``make`` builds in this order: GDS, LEF, extraction, characterisation, Liberty and Verilog of every cell, then the block. The block (``make block``) reads every cell's LEF and GDS and the typical Liberty of the same build, so it runs after the Liberty stage. OpenROAD places and routes ``block/ncl_central.v`` with ``block/flow.tcl`` and writes its log to ``build/block/flow.log``, ``block/stream.py`` merges the cells' GDS into ``build/block/ncl_central.gds``, and ``block/picture.py`` draws ``build/block/ncl_central.png``. A missing LEF, Liberty, row template, netlist or cell GDS stops the step with a message, and an earlier block is deleted first, so that signoff never judges a stale one.

CI must finish within 60 minutes on a machine of two cores.

Measured time
-------------

The whole of ``.ci/run`` was timed on two pinned cores on 2026-12-20 (started 15:21 UTC), with the command below, in a fresh clone of commit 7da941e with ``shared/`` beside it and ``HOME`` set to an empty folder::

   CI=true HOME=$PWD/../home taskset -c 0,1 bash .ci/run

The machine has an Intel Xeon processor at 2.00 GHz with 8 cores and 23 GiB of memory, and runs Debian 13.6 with OpenROAD 26Q2, KLayout 0.30 and signoff 1.6c. Other jobs ran on the other six cores. The library held ``hc_inv_x1``, ``hc_tap``, both fill cells, the three 2-of-2 gates and the three 3W22-of-4 gates, and the probe list 26 probes. The run ended with exit 0, ``SIGNOFF PASS`` for the library (15 checks) and ``SIGNOFF PARTIAL`` for the probe run, whose ``faults`` check stays open on its row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - step
     - contents
     - seconds
   * - install
     - Debian and Python packages (``.ci/install``)
     - 17
   * - build
     - ten cells with their characterisation at two corners, and the block (``make``), beside the tests; characterisation took 2,027 s of it
     - 2,197
   * - study
     - ``make study``, which read the characterisation and simulated nothing
     - 0
   * - signoff
     - ``signoff run signoff/holdcell.toml`` with its three fault builds and two write benches
     - 524
   * - probes
     - ``make probes``, the probes on two workers
     - 430
   * - signoff-probes
     - ``signoff run signoff/probes.toml --only drc,lvs,abutment,faults`` with the sign-flip fault build
     - 161
   * - tests
     - 1,323 unit tests (``make test``), in the background from the end of the install step
     - 2,491
   * - total
     -
     - 3,329

The job took 55 minutes of the 60. The characterisation of that commit still walked the capacitance runs from all-low and gave each edge that moves no output a deck of its own, with a 20 ps maximum step and ``trtol=0.15``.

The previous timing on two pinned cores took 1,799 s on commit cae3983, with the three 2-of-2 gates as the only NCL cells and the unit tests before the build. Earlier runs took 1,059 s on commit 36fc8ea (17 probes, 825 unit tests), 635 s at commit e0429d2 (four cells) and 303 s in a working copy before the single placement model.
