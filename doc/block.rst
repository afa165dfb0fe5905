Test block
==========

The test block ``ncl_pipe`` (``block/ncl_pipe.v``) is a three-stage dual-rail NCL pipeline, two bits wide, with 4-phase handshaking. Each stage holds a register of four 2-of-2 gates, one for each rail, whose second input is the acknowledge from the next stage. A 3W22-of-4 gate over the four register outputs detects completion. It takes the two rails of bit a on its weight-2 inputs and the rails of bit b on the others, so it sets once both bits are DATA, because the two rails of a bit are never high together, and it resets once all four are NULL. An inverter turns completion into the acknowledge of the stage before. Stage k is drawn in topology k, and a dual-rail function of the two bits lies between the second and the third stage.

Ports
-----

Bit a is bit 0 of the input and bit b is bit 1. Rail 0 of a bit is high for DATA 0 and rail 1 for DATA 1, and both are low for NULL.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - function
   * - ``d0_0``, ``d0_1``
     - in
     - bit a, rails 0 and 1
   * - ``d1_0``, ``d1_1``
     - in
     - bit b, rails 0 and 1
   * - ``ko``
     - out
     - acknowledge to the sender, high to request DATA and low to request NULL
   * - ``q0_0``, ``q0_1``
     - out
     - a XOR b, rails 0 and 1
   * - ``q1_0``, ``q1_1``
     - out
     - a AND b, rails 0 and 1
   * - ``ki``
     - in
     - acknowledge from the receiver, high to request DATA and low to request NULL
   * - ``hi``
     - out
     - constant high

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 10 14 34 22 20

   * - stage
     - topology
     - register
     - completion
     - acknowledge
   * - 1
     - static
     - four ``hc_th22_static_x1``
     - ``hc_th34w22_static_x1``
     - ``hc_inv_x4`` to ``ko``
   * - 2
     - semi-static
     - three ``hc_th22_semistatic_x1``, ``hc_th22_semistatic_x4`` on rail b1
     - ``hc_th34w22_semistatic_x1``
     - ``hc_inv_x1`` to stage 1
   * - 3
     - hold loop
     - three ``hc_th22_loop_x1``, ``hc_th22_loop_x4`` on rail ``q0_1``
     - ``hc_th34w22_loop_x1``
     - ``hc_inv_x1`` to stage 2

An ``hc_buf_x2`` drives the acknowledge into the four register gates of each stage, so the block holds three. The X4 gate of stage 2 drives rail b1, which has the largest load in the block (six inputs of the function and one of the completion gate). The X4 gate of stage 3 drives an output port.

Function
--------

The function cells are of the topology that wins the topology study. Until the study names one, the netlist carries the placeholder topology ``WINNER`` in their names (``hc_ao24_WINNER_x1``, ``hc_th23_WINNER_x1`` and ``hc_th34_WINNER_x1``), and the winning topology's name replaces it. Each output rail below is input-complete, because it sets only after both bits are DATA and resets only after every input of its gates is low.

.. list-table::
   :header-rows: 1
   :widths: 14 22 32 32

   * - output
     - cell
     - inputs
     - sets on
   * - x0
     - AO2-of-4
     - a0, b0, a1, b1
     - a0·b0 + a1·b1
   * - x1
     - AO2-of-4
     - a1, b0, a0, b1
     - a1·b0 + a0·b1
   * - t
     - 2-of-3
     - a0, b0, b1
     - a0·b0 + a0·b1
   * - y0
     - AO2-of-4
     - t, t, a1, b0
     - t + a1·b0
   * - y1
     - 3-of-4
     - a1, b1, b1, tied low
     - a1·b1

The 2-of-3 gate uses the exclusion of the rails of b, so its b0·b1 product never conducts and it reads as "a is 0 and b has arrived". A 3-of-4 gate over the rails of two bits can never set, because at most two of the four rails are high at once. The function therefore needs no 3-of-4 gate. ``y1`` is drawn with one so that the cell is placed and exercised, with b1 on two inputs and ``hc_tielo`` on the fourth. A tied-low input lowers a threshold gate's function legitimately, while a tied-high input would hold the gate set through the NULL wavefront, so ``hc_tiehi`` drives only the constant port ``hi``.

Cells
-----

Every cell of the library is placed at least once. ``hc_tap``, ``hc_fill_x1`` and ``hc_fill_x2`` are placed by ``block/flow.tcl``, and the netlist holds the logic cells below (28 instances).

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - cell
     - count
     - use
   * - ``hc_th22_static_x1``
     - 4
     - stage 1 register
   * - ``hc_th22_semistatic_x1``
     - 3
     - stage 2 register
   * - ``hc_th22_semistatic_x4``
     - 1
     - stage 2 register
   * - ``hc_th22_loop_x1``
     - 3
     - stage 3 register
   * - ``hc_th22_loop_x4``
     - 1
     - stage 3 register
   * - ``hc_th34w22_static_x1``, ``hc_th34w22_semistatic_x1``, ``hc_th34w22_loop_x1``
     - 1 each
     - completion of stages 1, 2 and 3
   * - ``hc_inv_x4``
     - 1
     - ``ko``
   * - ``hc_inv_x1``
     - 2
     - acknowledge of stages 2 and 3
   * - ``hc_buf_x2``
     - 3
     - acknowledge distribution
   * - ``hc_ao24_WINNER_x1``
     - 3
     - x0, x1 and y0
   * - ``hc_th23_WINNER_x1``
     - 1
     - t
   * - ``hc_th34_WINNER_x1``
     - 1
     - y1
   * - ``hc_tielo``, ``hc_tiehi``
     - 1 each
     - unused input of the 3-of-4 gate, port ``hi``

Place and route
---------------

``block/design.txt`` names the top module that ``block/flow.tcl``, ``block/stream.py`` and ``block/picture.py`` build, so one line switches the block. It names ``ncl_central`` (``block/ncl_central.v``), the block of the central cells, until the function cells exist in the library, because the flow needs their LEF. The flow reads the kit's technology LEF, the cell LEF and the typical Liberty of the same build, builds rows of ``HvSite`` with taps at the tap distance of the row template, routes signals on Metal2 to Metal5 and fills every gap. ``make block`` writes the DEF, ODB, routed Verilog, GDS and a picture (``build/block/DESIGN.png``) under ``build/block/``. The block has no clock, so no timing repair is run.

.. image:: ../build/block/ncl_central.png
   :alt: the routed ncl_central block, drawn by block/picture.py after make block

The figures below are from ``block/flow.tcl``, ``block/stream.py`` and ``block/picture.py`` on ``ncl_central`` at commit f0bc9c1, with the LEF and GDS of ``make gds lef`` on that commit. The typical Liberty of that run came from an earlier build without the X4, buffer and tie cells, and the flow only warns of a LEF master without a Liberty cell. Placement here is not timing-driven, and the flow log of a full ``make`` of commit baa72bd gives the same area and wire length.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - figure
     - value
   * - rows
     - 4 rows of 123 ``HvSite`` sites (59.04 um)
   * - core
     - 59.04 um by 21.84 um (1,289 um²)
   * - die
     - 63.84 um by 32.76 um (2,091 um²)
   * - utilization at global placement
     - 50.3 %
   * - instances
     - 34 logic cells, 17 taps, 115 fill cells (99 ``hc_fill_x2``, 16 ``hc_fill_x1``)
   * - routed wire length
     - 477 um (Metal2 233 um, Metal3 244 um)
   * - violations after detailed routing
     - 0

The routed figures of ``ncl_pipe`` are not available yet, because the function cells have no layout.

Bench
-----

``block/tb_ncl_pipe.v`` is an Icarus Verilog testbench of the block. ``make bench`` compiles it with ``iverilog -g2012 -gspecify`` against the netlist in ``BENCH_NETLIST`` and the cell models of the build (``build/views/verilog``), and passes only when ``vvp`` exits with 0 and its last line starts with ``PASS``. The netlist is ``block/ncl_pipe.v`` by default, and ``BENCH_NETLIST=build/block/ncl_pipe.v`` runs the bench on the routed netlist that OpenROAD writes. Until the function cells are built, ``tests/cases/pipe_winner_models.v`` holds stand-in models of them, written in the form of the generated models with delays of the order of the 2-of-2 models.

Every hysteresis model powers up at 0. The bench holds every input low for a NULL phase of 40 ns and then requires ``ko`` high, all outputs NULL and ``hi`` high. ``ki`` stays low through the NULL phase. A generated model drives its output X for one path delay after time 0, and a register whose acknowledge is already high at that moment latches the X, whereas all-low inputs reset it. After the NULL phase any X on a port fails the bench.

The block has no reset. Silicon has no power-up state like that of the models, so the state of the block after power-up is undefined until resettable variants of the gates exist.

The bench then acts as sender on the input channel and as receiver on the output channel, and checks the order of each channel on its own.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - channel
     - checked
   * - input (``d*``, ``ko``)
     - ``ko`` falls only while the input is complete DATA and rises only while it is all NULL. The bench changes the input 1 ns after ``ko`` has answered.
   * - output (``q*``, ``ki``)
     - the outputs become complete DATA only while ``ki`` is high and all NULL only while ``ki`` is low. A rail never falls during a DATA wavefront or rises during a NULL wavefront, and the two rails of a bit are never high together.

The bench sends 16 tokens, a sequence that holds every ordered pair of the four values of the two bits, and requires the n-th output token to equal the function of the n-th input token. The sender applies and removes the two bits of a token 0.5 ns apart, bit a first and bit b first in turn, so that the completion and function gates see their inputs arrive apart. The receiver answers 1 ns after each wavefront, and 20 ns late after every third DATA token, so that the pipeline fills and its registers hold. Every wait of a handshake is limited to 100 ns of simulated time, and a wait that runs out fails the bench. The last line is ``PASS`` with the longest wait, or ``FAIL`` with the reason, and ``vvp`` exits with 1 on a failure.

``make bench`` then runs ``block/coverage.py`` on the waveform of the bench (``build/bench/tb_ncl_pipe.vcd``). For every instance whose model stores a level, it reads the stored level ``IQ`` and the inputs at the end of each time step and requires a set (``IQ`` rising), a reset (``IQ`` falling), a hold at 0 and a hold at 1. A hold is a step whose inputs neither meet the set function nor are all low, which is evaluated from the model's own next-state expression. A step with an unknown level counts as nothing. A gate that misses an event is named, and a missing or unreadable waveform, netlist or model fails the check.

``make bench`` on the RTL netlist at commit f0bc9c1, with the models of a full ``make`` of commit baa72bd and the stand-ins, printed::

   PASS: 16 handshakes on each channel, every output token the function of its input token, longest wait 17.787 ns
   PASS: coverage: every one of 20 gates set, held at 0 and at 1, and reset

The bench has not yet been run on a routed ``ncl_pipe``.

Tests
-----

``tests/test_pipe_bench.py`` runs ``make bench`` on the RTL netlist in copies of the project, with models that ``holdcell.verilog`` writes there with one delay (0.2 ns rise, 0.3 ns fall) for every arc, because the unit tests read nothing that the build writes. The bench and the coverage must pass, and a limit 10 ps under the longest wait must fail the bench while 10 ps over must pass it. Each deliberate test bug in ``tests/faults/`` below must fail it with its own reason.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - patch
     - fault
     - reason printed
   * - ``swapped_pipe_rail.patch``
     - the rails of bit a crossed at the stage 2 register
     - token 0 gives the wrong function
   * - ``stuck_pipe_ki.patch``
     - the stage 3 acknowledge taken from the tie-low net instead of ``ki``
     - handshake 0 times out waiting for DATA at the outputs
   * - ``th22_model_starts_at_x.patch``
     - the model generator starts every 2-of-2 model at X
     - X on the outputs after the NULL phase
   * - ``pipe_bench_without_skew.patch``
     - the sender applies both bits of a token at once
     - the coverage names ``s1_done`` without a hold

A missing model, a garbled model and a missing netlist must each fail ``make bench``. The coverage check is also run on waveforms of one 2-of-2 gate that the test writes itself: its whole cycle passes, and a cycle without each of the four events in turn fails and names that event.
