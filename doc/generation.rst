Cell generation
===============

Every leaf cell is generated from its schematic (cells/NAME.spice) by ``shwind cells``. The
schematic reader takes sg13_lv_nmos and sg13_lv_pmos devices at the kit's gate length only, and
refuses m, ng, any other parameter, a wrong body net and a malformed subcircuit with a one-line
error. Each device is folded into fingers that fit the N or P band of the row, the fingers are
placed in columns, the nets are routed on the Metal1 track grid with poly heads, poly links and
rail stubs, and the result is drawn with klayout.db. Every dimension comes from the rule table in
shwind/rules.py, which reads the kit's rule values, layer map, LEF and fill cell at run time.

Constraint list and back ends
-----------------------------

The placement and routing models are written once, in shwind/place.py and shwind/route.py, as a
neutral constraint list (shwind/model.py). It holds integer and Boolean variables, linear
constraints with optional enabling literals, clauses and one objective to minimise. A back end in
shwind/solve.py only translates that list, and every answer is checked against the list before it
is used.

.. list-table::
   :header-rows: 1

   * - back end
     - translation
     - least cost
     - limit for one model
   * - z3
     - QF_FD solver. Boolean sums become pseudo-Boolean constraints, integers become bit-vectors.
     - descent. Each sat answer bounds the cost below itself until z3 answers unsat.
     - 200,000,000 rlimit steps over all calls of the model
   * - cpsat
     - CP-SAT model with enforcement literals
     - one call, which proves the optimum where it can
     - 10 deterministic seconds

Both run with seed 1 and a single worker. unsat, unknown or a limit reached before any answer is a
one-line error that names the cell, the model and the back end. When the limit is reached after an
answer, the best answer is kept and its summary (build/cells/NAME.json, or build/cpsat/cells/)
says that it is not proven least. Each cell is solved in a fresh process, because z3 shares one
term table per process and its answers would otherwise depend on the cells solved before it.

The z3 and CP-SAT cells go to build/ and build/cpsat/. They are judged by signoff/shwind.toml and
signoff/shwind_cpsat.toml, which include the same locked limits.

Placement
---------

Each finger takes exactly one column in its row, and a row holds one finger a column. Neighbouring
fingers in a row must meet on one diffusion net, whatever their orientation, and a column holds
one gate net. Equal fingers keep their order and the first N finger lies in the left half. The
single objective is weighted so that it ranks, in this order, columns that hold an N and a P
finger, neighbouring columns of one gate net, few diffusion regions of signal nets, and few
flipped fingers. The third term was added with the two back ends. Both back ends found placements
of equal objective for cmos_nor2_x1 that routed at cost 4 and 10, and counting signal regions
separates them.

Routing
-------

The routing model is the one of the first cells, now written in the neutral list. Connectivity is
held by depth labels, one integer a vertex, where every used vertex has a used edge toward a
vertex nearer its root. Two rules were added from the rule table.

- Two gate contacts whose squares come closer than Cnt.b are never both used, whatever their nets.
  On one track that forbids neighbouring head positions, which are 255 nm apart against the
  340 nm that Cnt.a and Cnt.b need. Two heads of different nets also keep Gat.b between their poly
  squares. The earlier model forbade only heads of different nets, so a placement could route
  with three heads of one net side by side.
- Every used Metal1 node carries a wire, so that no piece is a bare contact cap under M1.d.

Tests
-----

tests/test_generate.py forces single placements and routings into the models and checks that the
rule in question refuses them while a near case passes. tests/test_mutations.py applies each
patch under tests/mutations/ to a copy of the project and requires its named test to fail. The
nine patches drop the one-gate-net-a-column rule, diffusion sharing, the next-node exclusion of
the router, the Cnt.b head rule, M1.c1 from the contact cap, and the reader's m, ng, w and l
checks, and set the LEF pins on Metal2 or swap the USE of VDD and VSS. tests/test_solve.py gives
both back ends the same small models, including a knapsack with a unique optimum and twelve
random models that mix integers, Booleans and negative coefficients, and requires the same least
cost.

Figures
-------

.. include:: generation_figures.rst

The table is written by ``make benchmark`` and names its run in its first line. The step counts
and routing costs are the same on every run. The CPU seconds are those of that machine, one cell
at a time. In CI the two back ends run in parallel on two cores, and generation takes about as
long as the z3 run of cmos_nor2_x4.

cmos_nor2_x4 is not proven least by either back end. The z3 descent had reached cost 16 in 67
calls when its 200 million steps ran out. CP-SAT found cost 9 within its 10 deterministic seconds,
but its lower bound was still -27 when it stopped (seen in its search log in a separate run of the
same model). Depth labels give the linear relaxation almost nothing to work with, and a flow
formulation of connectivity, which the plan asks for, is the lead. This stands as the pending row
shwind_plan:generator:x4_routing.

Area
----

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - kit cell
     - kit area (um2)
   * - cmos_nor2_x1
     - 7.26
     - sg13g2_nor2_1
     - 7.26
   * - cmos_nor2_x4
     - 18.14
     - sg13g2_nor2_2
     - 10.89

Both back ends give these widths. The areas are signoff's figures from the run named in the
Sign-off section. The kit's netlist of sg13g2_nor2_2 has 1.48 um of N and 2.24 um of P per input,
and cmos_nor2_x4 has 1.40 and 4.76, about 1.66 times the transistor width in all, drawn in eight
gate columns. Its delay and energy beside the kit's cells come with the Liberty files.

Sign-off
--------

The sign-off figures come from one run of ``.ci/run`` on a clean clone with an empty HOME, on
2026-12-22, on the same host as the benchmark. The whole job took 3 minutes 4 seconds, and 132
pytest cases passed. ``signoff run`` ended in SIGNOFF OPEN for both signoff/shwind.toml and
signoff/shwind_cpsat.toml. In each, drc, abutment, lvs, pex, lef, original and logic passed for
cmos_nor2_x1 and cmos_nor2_x4, and routed, liberty, arcs and spec stand on the pending list. The
lock check is not applicable in a clone that has no locked files beside it, and it passed in the
working tree. Nothing here is signed off, because only SIGNOFF PASS is.
