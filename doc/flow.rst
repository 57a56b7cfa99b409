Logic flow
==========

The logic (``modalyn_logic``) is placed and routed by the stock OpenROAD-flow-scripts on the
asap7 platform, with the flow's own scripts used where they are installed. ``flow/run.py``
runs it from ``flow/config.mk`` and ``flow/constraint.sdc`` in a work folder that it empties
first (``build/flow``, or ``$SIGNOFF_DIR/flow`` as a bench). Yosys is run by the flow's own
make target. The stock stage scripts then run in order in one OpenROAD process
(``flow/stages.tcl``), from reading the netlist through floorplan, placement, clock tree,
routing and the final report. The libraries of both corners are therefore read once, where the
staged make flow read them again in each of its 16 OpenROAD runs.
Density fill is left out, because it is off (``USE_FILL`` is 0) and then only copies a file. The
SystemVerilog is read by the flow's slang front end (``SYNTH_HDL_FRONTEND = slang``, built
into Yosys), so no conversion step is needed. OpenROAD runs on one thread, because a second
thread added about a tenth to the CPU time of the same run.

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
bound it. The core is placed at 40% utilisation with a placement density of 0.55, and every
cell keeps one free site on each side (``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`` and
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``). Without the free site, pin access solved rows of
abutting cells as large groups, which took most of its time. Detailed routing takes the access
points that global routing found (``-no_pin_access``) rather than finding them again, and still
checks every rule itself. Signals are routed on metal 2 to metal 5 and
clocks on metal 4 and 5, because no signal used metal 6 or 7. Timing repair keeps a margin of
10 ps for setup and 20 ps for hold.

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

``clk2g`` carries a setup uncertainty of 16 ps, which covers a move of each aligner in the
same cycle at an ideal half phase step (2 x 7.8 ps). On the transistors a move can be larger,
so a ``clk2g`` period can be shorter than 500 ps less 16 ps, and the setup slack must cover the
rest.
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
   * - ``signal_detect``
     - none
     - false path, because it is asynchronous and only sets the detect catch flop, whose
       output a two-flop synchroniser retimes

Every input has a 20 ps transition.

Running
-------

``make flow`` (``python3 flow/run.py --gds``) runs the flow in ``build/flow``, prints the
figures and writes the final GDS (``6_final.gds``) with the stock ``do-gds`` target.
``python3 flow/run.py --work DIR --report-only`` reads the figures again from an earlier run.
As the bench ``flow`` (``signoff/parts/flow.toml``), a command bench with no corners, it works
in ``$SIGNOFF_DIR/flow`` and stops before the GDS, which no row reads.

A hook of the final report (``flow/report.tcl``) writes the worst setup and hold slack of
each corner and counts the signal nets that have no wire. The DRC violations left after
detailed routing come from the metrics of the OpenROAD run (``2_place_route.json``). Its log
(``2_place_route.log``) gives the CPU time of each stage. A missing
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

The figures below were printed by the bench ``flow``
(``signoff sim signoff/lane.toml flow -j 1``) on the tree of commit a5fc9c7. All three rows of
the specification that judge the flow were met.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - setup slack (ns)
     - 0.0310
     - 0.1137
     - 0.0310
   * - hold slack (ns)
     - 0.0533
     - 0.0246
     - 0.0246
   * - DRC violations after detailed routing
     -
     -
     - 0
   * - unrouted nets (of 3307 signal nets)
     -
     -
     - 0

With the detect catch flop and its false path, the same bench on the tree of commit ad7923d
gave a worst setup slack of 0.0302 ns (slow; 0.1126 fast), a worst hold slack of 0.022 ns
(fast; 0.0504 slow), no DRC violation and no unrouted net, in 1075 CPU s. Yosys mapped the
catch flop to a DFFASRHQNx1 with its set pin driven from ``signal_detect``.

In the a5fc9c7 run the worst setup path ran in ``clk2g`` from bit 1 of the FIFO write pointer
to a memory word.
The worst hold path is the write pointer synchroniser in ``clk``, 4.6 ps above the 20 ps repair
margin.
The die is 34.9 um square and holds 3468 instances besides the fill cells, of which the
standard cells cover 422 um² (45% of the core). Detailed routing left 676 violations after its
first pass, then 22 and 12, and none after its fourth pass.

The run took 18.3 minutes and 1031 CPU s (user and system time of every process) on a machine
shared with other jobs. The same tree on two threads (commit 7b4b3be, same figures and the same
violation counts) took 11.9 minutes and 1145 CPU s. The CPU time of the one-thread run went to
these stages:

.. list-table::
   :header-rows: 1

   * - stage
     - CPU s, one thread
     - CPU s, two threads
   * - Yosys
     - 13.6
     - 16.2
   * - reading the netlist and both corners' libraries
     - 7.6
     - 8.9
   * - floorplan, tap cells and power grid
     - 3.8
     - 6.2
   * - placement and repair
     - 32.5
     - 49.5
   * - clock tree
     - 16.8
     - 28.9
   * - global routing, with pin access and repair
     - 55.7
     - 82.3
   * - pin access, within global routing
     - 32
     - 47
   * - detailed routing
     - 870.9
     - 917.6
   * - first, second, third and fourth pass of detailed routing
     - 357, 427, 56, 14
     - 415, 406, 61, 14
   * - fill cells and final report
     - 23.2
     - 28.4

The plan (Budgets) gives the flow 8 CPU minutes a run, which is still missed. Detailed routing
alone exceeds it, because it routes the whole block twice. Its first pass routes every window
of 7 by 7 global routing cells (4 um square) and leaves 676 violations. Of these, 329 are
recheck markers, which the router sets where it trimmed a dangling piece of wire, and two
thirds of all violations lie within 0.25 um of the vertical window edges, where wires on
metal 2 cross from one window into the next. The second pass moves the windows by two cells
and routes again from the start every window that holds a violation, which is nearly every
window. Each window spends more than half its time setting up its grid, the costs of the fixed cell pins
around it and the rule checker, before it routes a net, so the cost of a pass follows the
cells and pins, not the area. The first pass cost within a tenth of the same on a smaller
core, on metal 2 to 4 only, and with the metal 2 rails taken out.

.. figure:: layout.png

   Routed logic, metal 2 to metal 7 (signals on metal 2 to 5, power stripes on metal 5 and 6),
   drawn from that run's GDS (written afterwards by the stock ``do-gds`` target) by
   ``$PYTHON_EXE flow/plot_layout.py GDS doc/layout.png`` (``make layout-plot`` after
   ``make flow``).

Layout fault
------------

``tests/faults/crossing_bound_in_ns.patch`` writes the crossing bound as 0.5, in ns, where
the asap7 constraints count in ps. The pointer and word paths then have a 0.5 ps limit, and
the flow bench must report negative setup slack (row ``flow_setup``). The bench was run on a
copy of the tree of commit a5fc9c7 with the patch applied (``patch -p1``) by the same
``signoff sim`` command. It printed ``setup_slack_ns = -0.2829``, on the path from a FIFO
memory word to the read data register at the slow corner, so the row ``flow_setup`` was
missed. Hold slack (0.0239 ns) and routing (0 violations) were met. That run took 20.2 minutes
and 1141 CPU s. The bench and the fault's rerun thus take 2172 CPU s together, against the
16 CPU minutes (960 s) of the plan.
