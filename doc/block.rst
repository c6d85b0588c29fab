Routed test block
=================

The block in flow/block/ places and routes every row cell of the library, as ``make cells`` draws
it, with OpenROAD-flow-scripts and the kit's platform ihp-sg13g2. It is what the ``routed`` check
of signoff/shwind.toml judges: the block must use each row cell as now drawn, and its GDS must pass
the kit's DRC and LVS.

Netlist
-------

flow/block/shwind_block.v holds each of the nine row cells twice, in two slices and three buses,
between 29 kit flip-flops (sg13g2_dfrbp_1): 20 launch flops on the inputs and 9 capture flops on
the outputs.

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
   * - din[19:0]
     - input
     - one launch flop each, nine to a slice, one for the windmill units' RST and one for the
       enables of the third bus
   * - dout[8:0]
     - output
     - the capture flops: the three buses, the latches' QN, the lead units' Q and the units' Q

In each slice a NOR2 x1 feeds a NOR2 x4, whose other input is the latch's Q; the mux selects
between that and the windmill unit's Q, and drives one tri-state inverter of the slice's bus. The
bus's other driver inverts the latch's QN. The two drivers of a bus are enabled from Q and Q_N of
one flop, so one drives at a time, and each of these two buses has one x1 and one x2. The third bus
has the two cmos_tbuf_x4, each driven by the NOR2 x4 of one slice and enabled from Q and Q_N of a
flop of its own. The lead unit's Q is the unit's LO. Every path through our cells is timed, the
latch's and the units' S, R and RST pins included.

How the flow takes it
---------------------

- The netlist is mapped already, so it goes in through ``SYNTH_NETLIST_FILES`` and Yosys does not
  run. We tried synthesis first, with the sequential cells' models as ``SYNTH_BLACKBOXES``: the
  black boxes passed, but the flow's ``check -assert`` stopped the run, as Yosys reads the Liberty
  with ``-lib`` and sees each bus as a net with two conflicting drivers.
- The latch and the windmill units are set and cleared through their S, R and RST pins, which
  their Liberty states as preset and clear arcs. OpenSTA follows such arcs only with
  ``sta_preset_clear_arcs_enabled`` set, so flow/block/timing.tcl (``PLATFORM_TCL``) sets it
  before every stage loads the design. The flow sources that script inside a procedure, so the
  variable is named in the global namespace; set locally it left two capture flops unconstrained
  (design review C9). With it, the flow's floorplan check finds no unconstrained endpoint, and the
  kit flops' RESET_B to Q arcs are timed too.
- The flow's floorplan step reports power, and OpenSTA's power analysis crashed on the first
  Liberty of the latch and the units, whose latch groups had no enable (design review C8). Each
  latch now states an enable of constant 0, which never opens.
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
on any detailed-routing DRC violation and on negative setup slack. Figures of the run of
2026-12-24 on the working tree that became the commit after d286cd0, which adds cmos_tbuf_x4, with
the Liberty of all nine cells. The cells were taken as built just before d286cd0, so we ran the
commands of the Makefile's ``BLOCK_RUN`` without ``make block``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances, fill and decap left out
     - 95: 29 flops, our 18 cells, and 48 of the flow's port, repair and clock buffers and clock
       inverters
   * - fill and decap cells
     - 351
   * - cell area, utilisation of the core
     - 2263 um2, 38% of 5879 um2
   * - worst setup slack, typical
     - 0.23 ns, from rst_n through a capture flop's RESET_B to Q to its output port
   * - slack of the longest path through our cells, typical, from a separate OpenSTA run on the
       final database with global-route parasitics
     - 0.38 ns: rst_n, a launch flop's RESET_B to Q, cmos_nor2_x1, cmos_nor2_x4, cmos_mux2_x2,
       cmos_tinv_x2, a capture flop
   * - slack of the longest path through a cmos_tbuf_x4, same run
     - 0.51 ns: rst_n, a launch flop's RESET_B to Q, cmos_nor2_x1, cmos_nor2_x4, cmos_tbuf_x4
       from A, a capture flop
   * - instances removed by ``eliminate_dead_logic``
     - none
   * - unconstrained endpoints
     - none (the flow's floorplan check)
   * - detailed-routing DRC
     - 0 after the last iteration
   * - ``signoff run signoff/shwind.toml --only routed``
     - pass, 11 of 11 items (same run)

.. list-table::
   :header-rows: 1

   * - stage
     - seconds
   * - synth
     - 0.6
   * - floorplan
     - 1.3
   * - place
     - 1.8
   * - cts
     - 2.5
   * - route
     - 41.1
   * - finish
     - 4.0
   * - sum of the stage logs
     - 51.2
   * - the flow's wall time
     - 78

The stage times are the sums of the "Elapsed time" lines of each stage's logs. The flow's wall
time also holds what the logs do not time, such as the extra OpenROAD start before each step that
only prints the version, and make itself. The machine was not reserved for the run.

The same routed database read with the slow Liberty of both libraries in OpenSTA, with the same
parasitics, leaves -0.13 ns on the longest path through our cells and 0.09 ns on that through a
cmos_tbuf_x4 at the 1.5 ns clock. This was a single OpenSTA run outside the flow, which does not
time the slow corner, and the block has no slow-corner clock to meet. With the flow's own
6_final.spef in place of the global-route parasitics, the longest path through our cells at each
corner leaves 0.43 ns at typical and -0.05 ns at slow.

The run of 2026-12-23, on the working tree that became the commit after 4c29111 with eight cells
and 83 instances, left 0.25 ns of worst setup slack and 0.31 ns on the longest path through our
cells.

Open points
-----------

- The flow times the typical corner only.
- ``make check`` runs the block after characterisation, and ``make signoff`` builds it first, so
  CI needs the flow at $FLOW_HOME. In the two-core CI run of doc/ci.rst the step took 69 s against
  the plan's 5 minutes.
