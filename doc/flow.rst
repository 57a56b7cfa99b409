Logic flow
==========

The logic (``modalyn_logic``) is placed and routed by the stock OpenROAD-flow-scripts on the
asap7 platform, with the flow's own scripts used where they are installed. ``flow/run.py``
runs it from ``flow/config.mk`` and ``flow/constraint.sdc`` through synthesis, placement,
clock tree, routing and the final report, in a work folder that it empties first
(``build/flow``, or ``$SIGNOFF_DIR/flow`` as a bench). The SystemVerilog is read by the
flow's slang front end (``SYNTH_HDL_FRONTEND = slang``, built into Yosys), so no conversion
step is needed. OpenROAD runs on two threads.

Synthesis maps to the slow library. Placement, repair, clock tree synthesis and routing then
time two corners at once, with the kit's libraries for each:

.. list-table::
   :header-rows: 1

   * - corner
     - liberty
     - supply
     - temperature
   * - slow
     - asap7 RVT SS
     - 0.63 V
     - 100 C
   * - fast
     - asap7 RVT FF
     - 0.77 V
     - 0 C

Both corners lie beyond the specification's supply range (0.7 V plus or minus 5%), so they
bound it. The core is placed at 40% utilisation with a placement density of 0.55. Timing
repair keeps a margin of 10 ps for setup and 20 ps for hold.

Clocks
------

.. list-table::
   :header-rows: 1

   * - clock
     - port
     - period
     - active edge
     - source
   * - ``clk``
     - ``clk``
     - 2 ns (500 MHz)
     - rising
     - system clock
   * - ``clk2g``
     - ``clk2g``
     - 0.5 ns (2 GHz)
     - falling
     - recovered clock divided by four in the demux

``clk2g`` carries a setup uncertainty of 16 ps, because each aligner move shifts the
recovered clock by half a phase step (7.8 ps) and both aligners can move in the same cycle.
A derate of 5% is applied to every delay (1.05 late, 0.95 early) in the constraints, so the
flow repairs and reports with it.

Crossing
--------

Words cross from ``clk2g`` to ``clk`` through the four-word FIFO with Gray pointers and
two-flop synchronisers. The two clocks are unrelated, and the crossing is bounded rather
than cut. Each of the following path sets has a maximum delay of one ``clk2g`` period
(500 ps) on its data path alone (``-ignore_clock_latency``):

* write pointer (``clk2g``) to the first flops of its synchroniser in ``clk``
* read pointer (``clk``) to the first flops of its synchroniser in ``clk2g``
* FIFO memory (``clk2g``) to the read data register (``clk``)

The bound keeps the skew between Gray bits below one write, and a word settles long before
its pointer has passed the synchroniser. No clock groups and no false paths between the two
clocks are declared, so any other path between them is still timed at their nearest edges
(250 ps) and is not hidden.

Ports
-----

All times are in ps, the unit of the asap7 libraries.

.. list-table::
   :header-rows: 1

   * - ports
     - clock
     - constraint
   * - ``nibble[3:0]``
     - ``clk2g``
     - input delay 125 (max) and 10 (min) from the rising edge, on which the demux retimes the
       nibble. The gearbox takes it on the falling edge.
   * - register bus inputs (``apb_*``)
     - ``clk``
     - input delay 400
   * - ``term_cmp``, ``select_rising``, ``select_falling``
     - ``clk``
     - input delay 400. These inputs are asynchronous and enter two-flop synchronisers.
   * - every output (codes to the slice, register read data, ``word``, ``word_valid``)
     - ``clk``
     - output delay 400, load 4 fF
   * - ``rst_n``
     - none
     - false path, because it reaches only the clear pins of the two reset synchronisers

Every input has a 20 ps transition.

Running
-------

``make flow`` (``python3 flow/run.py``) runs the flow in ``build/flow`` and prints the
figures. ``python3 flow/run.py --work DIR --report-only`` reads them again from an earlier
run. As the bench ``flow`` (``signoff/parts/flow.toml``), a command bench with no corners,
it works in ``$SIGNOFF_DIR/flow``.

A hook of the final report (``flow/report.tcl``) writes the worst setup and hold slack of
each corner and counts the signal nets that have no wire. The DRC violations left after
detailed routing come from the metrics of the routing step (``5_2_route.json``). A missing
report, corner or line, a line that cannot be read, or a slack with no constrained path fails
the bench, and is never read as zero. The figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst slack over the slow and fast corners, with the 5% derate
   * - ``setup_slack_slow_ns`` and the like
     - the same at one corner
   * - ``drc_violations``
     - DRC violations after detailed routing
   * - ``unrouted_nets``
     - signal nets with two or more pins and no wire
   * - ``route_violations``
     - ``drc_violations`` plus ``unrouted_nets``

The stock ``make lvs`` fails as installed and is not run.

Results
-------

The figures below were printed by the bench ``flow`` (``signoff sim signoff/lane.toml flow``,
with ``signoff/parts/flow.toml`` in the configuration's include list) on the work tree before commit f4aee50, and the whole ``signoff run signoff/lane.toml`` of 97d1f09 printed the same slack and violations. All three rows of the specification that judge the flow were met.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - setup slack (ns)
     - 0.0330
     - 0.1113
     - 0.0330
   * - hold slack (ns)
     - 0.0509
     - 0.0235
     - 0.0235
   * - DRC violations after detailed routing
     -
     -
     - 0
   * - unrouted nets (of 3295 signal nets)
     -
     -
     - 0

The worst setup path runs in ``clk2g`` from the FIFO write pointer through the full flag to
the write enable of a memory word. The worst hold path is the ``term_cmp`` synchroniser in
``clk``, just above the 20 ps repair margin. The die is 34.9 um square and holds 3457
instances, of which the standard cells cover 421 um² (45% of the core). Detailed routing
cleared its last violations on its fourth pass.

The run took 19.5 minutes and 28 CPU minutes on a shared machine, against the 10 CPU minutes
that the plan (Budgets) gives the flow. Detailed routing took 11 minutes of it. Pin access, which
global and detailed routing each repeat, took 1.5 to 2 minutes each time.

.. figure:: layout.png

   Routed logic, metal 2 to metal 7, drawn from the final GDS of that run by
   ``$PYTHON_EXE flow/plot_layout.py GDS doc/layout.png`` (``make layout-plot`` after
   ``make flow``).

Layout fault
------------

``tests/faults/crossing_bound_in_ns.patch`` writes the crossing bound as 0.5, in ns, where
the asap7 constraints count in ps. The pointer and word paths then have a 0.5 ps limit, and
the flow bench must report negative setup slack (row ``flow_setup``). The bench was run on a
copy of the sources with the patch applied (``patch -p1``) by the same ``signoff sim``
command. It printed ``setup_slack_ns = -0.2813``, on the path from a FIFO memory word to the
read data register at the slow corner, so the row ``flow_setup`` was missed. Hold slack
(0.0228 ns) and routing (0 violations) were met. That run took 17 minutes and 25 CPU
minutes.
