Routed test block
=================

The block in flow/block/ places and routes every row cell of the library, as ``make cells`` draws
it, with OpenROAD-flow-scripts and the kit's platform ihp-sg13g2. It is what the ``routed`` check
of signoff/shwind.toml judges: the block must use each row cell as now drawn, and its GDS must pass
the kit's DRC and LVS.

Netlist
-------

flow/block/shwind_block.v holds each of the eight row cells twice, in two slices, between 27 kit
flip-flops (sg13g2_dfrbp_1): 19 launch flops on the inputs and 8 capture flops on the outputs.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - clk
     - input
     - the clock of every flop
   * - rst_n
     - input
     - the flops' RESET_B
   * - din[18:0]
     - input
     - one launch flop each, nine to a slice and one for the windmill units' RST
   * - dout[7:0]
     - output
     - the capture flops: the two buses, the latches' QN, the lead units' Q and the units' Q

In each slice a NOR2 x1 feeds a NOR2 x4, whose other input is the latch's Q; the mux selects
between that and the windmill unit's Q, and drives one tri-state inverter of the slice's bus. The
bus's other driver inverts the latch's QN. The two drivers of a bus are enabled from Q and Q_N of
one flop, so one drives at a time; each bus has one x1 and one x2. The lead unit's Q is the unit's
LO. The timed path through our cells is flop, NOR2 x1, NOR2 x4, mux, tri-state inverter, flop.

How the flow takes it
---------------------

- The netlist is mapped already, so it goes in through ``SYNTH_NETLIST_FILES`` and Yosys does not
  run. We tried synthesis first, with the sequential cells' models as ``SYNTH_BLACKBOXES``: the
  black boxes passed, but the flow's ``check -assert`` stopped the run, as Yosys reads the Liberty
  with ``-lib`` and sees each bus as a net with two conflicting drivers.
- The latch and the windmill units have LEF and GDS but no Liberty. OpenROAD places and routes them
  from their LEF, warns once for each (ORD-2011, "LEF master ... has no liberty cell") and times
  nothing through them. The six capture flops behind them are the report's six unconstrained
  endpoints.
- The floorplan step's ``eliminate_dead_logic`` follows one driver of each net. On the first run it
  removed 14 instances: the cone behind the other driver of each bus, with two NOR2 of each size,
  both muxes and six launch flops. flow/block/keep_cells.tcl (``PRE_FLOORPLAN_TCL``) therefore
  marks every instance of our cells as not to be touched, which also keeps the resizer from
  swapping or resizing them. ``global_connect`` skips such instances, so the script joins their
  VDD and VSS before it marks them; without that their rails were left off the supply nets in the
  database.
- Our Liberty goes in through the platform's per-corner lists, ``ADDITIONAL_TYP_LIBS`` and
  ``ADDITIONAL_SLOW_LIBS``; this platform does not read ``ADDITIONAL_LIBS``. The flow times the
  typical corner only, as the platform's ``LIB_FILES`` is the typical list.
- Everything else is the platform's default (placement density 0.65, routing on Metal2 to
  Metal5, the platform's PDN and fill cells). The block sets the core utilisation to 30% and the
  detailed router's seed to 1.

The clock is 1.5 ns, with input and output delays of 20% of it (flow/block/constraint.sdc).

Figures
-------

``make block JOBS=3`` regenerates the cells, runs the flow afresh in build/block/ on three threads,
copies 6_final.odb and 6_final.gds to build/block/ and prints the figures below with ``shwind
block``, which reads them from the flow's logs and reports and fails on a missing or garbled line,
on any detailed-routing DRC violation and on negative setup slack. Figures of the run of 2026-12-23:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances, fill and decap left out
     - 80: 27 flops, our 16 cells, 31 port and repair buffers, 5 clock buffers, 1 clock inverter
   * - fill and decap cells
     - 332
   * - cell area, utilisation of the core
     - 1992 um2, 37% of 5343 um2
   * - worst setup slack, typical
     - 0.75 ns, from a capture flop to its output port
   * - slack of the path through our cells, typical, from a separate OpenSTA run on the final database
     - 0.81 ns
   * - detailed-routing DRC
     - 0 after the last iteration (20 after the first, 14 of them Metal2 spacing)
   * - ``signoff run signoff/shwind.toml --only routed``
     - pass: every row cell used as now drawn, 1740 devices match in LVS, no KLayout violation

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
   * - synth
     - 0.5
   * - floorplan
     - 1.4
   * - place
     - 1.8
   * - cts
     - 2.5
   * - route
     - 22.7
   * - finish
     - 4.4
   * - sum of the stage logs
     - 33.4
   * - the flow's wall time
     - 63
   * - ``make block`` with the cells
     - 331

The stage times are the sums of the "Elapsed time" lines of each stage's logs. The flow's wall
time also holds what the logs do not time, such as the extra OpenROAD start before each step that
only prints the version, and make itself. Regenerating the cells takes most of ``make block``.
The machine was shared: an earlier run with the same flow inputs took 42.6 s by the logs and 78 s of wall
time for the flow, and wrote the same database at every step (the flow's SHA-1 of each .odb).

The same routed database read with the slow Liberty of both libraries in OpenSTA, with the typical
parasitics, leaves 0.37 ns of slack on the path through our cells and needs a 1.13 ns clock.
This was a single OpenSTA run outside the flow, which does not time the slow corner.

Open points
-----------

- The latch and the windmill units are placed, routed and checked, but not timed, until they have
  Liberty.
- The flow times the typical corner only.
- ``make check`` runs the block after characterisation, and ``make signoff`` builds it first, so
  CI needs the flow at $FLOW_HOME. In the two-core CI run of doc/ci.rst the step took 69 s against
  the plan's 5 minutes.
