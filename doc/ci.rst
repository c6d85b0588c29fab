CI step times
=============

CI runs ``.ci/run``, which calls ``make check`` with a fresh empty HOME. ``make check`` prints the
wall time of each step. The figures below come from one run of ``.ci/run`` on a clean clone of
commit 7a4dda6, on 2026-12-24, held to two cores of the 8-core host with ``taskset -c 0,1``, with
nothing else running on the host.

.. list-table::
   :header-rows: 1

   * - step
     - plan's budget on two cores
     - this run
   * - install
     - 3 min
     - 25 s
   * - generate every cell, both back ends
     - 8 min
     - 568 s
   * - extract and characterise at two corners
     - 7 min
     - 593 s
   * - route the block (``make block``)
     - 5 min
     - 120 s
   * - pytest (680 cases)
     - 3 min
     - 374 s
   * - ``signoff run signoff/shwind.toml``, faults included
     - 25 min
     - 152 s
   * - ``signoff run signoff/shwind_cpsat.toml`` in its named checks
     - 4 min
     - 93 s
   * - total
     - 55 min
     - 1926 s (32 min)

On a two-core machine the job takes about 32 minutes against the 60-minute limit. Three steps are
over their budgets, and all three stand on signoff/pending:

- Generation took 568 s against 8 minutes (``shwind_plan:ci:generation_time``). It was 341 s in the
  run of ee7ef63 with eight cells. cmos_tbuf_x4 adds about 268 s of CPU, most of it in its Metal1
  attempt (doc/generation.rst, section Cost), and the two-core ``make benchmark`` of the same cells
  took 525.6 s.
- Characterisation took 593 s against 7 minutes (``shwind_plan:ci:characterise_time``). The
  sequential cells brought it from 144 s in the run of 062dc5d to 549 s in that of ee7ef63: by the
  run times that the characteriser printed then, their arc tables took 377 s of CPU, their
  pulse-width searches 201 s, their hidden power 90 s and their release sweeps 45 s, against 305 s
  for all the combinational cells' runs. cmos_tbuf_x4 added 75 s of CPU.
- pytest took 374 s against 3 minutes (``shwind_plan:ci:pytest_time``). Most of its time goes to
  the 51 planted patches, each run on a copy of the project, and to the tests of the generator with
  both back ends, among them the Metal2 routing of tests/test_metal2.py.

The slices, the divider benches and the SCL cells are not built yet, and the generation,
characterisation and sign-off rows will grow with them.

The routed block in the same run had 95 instances besides 351 fill and decap cells, 38%
utilisation, a worst setup slack of 0.23 ns at the 1.5 ns clock and no detailed-routing DRC
violation. The flow's stages took 87.4 s by their own logs, of which routing took 75.2 s
(doc/block.rst).

Both sign-off runs ended as CI expects. ``signoff run signoff/shwind.toml`` ended in SIGNOFF OPEN:
drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, rebuilt and faults passed,
and spec is open on the pending list (the divider benches). lock was not applicable in the clone,
which has no locked files beside it. ``signoff run signoff/shwind_cpsat.toml`` ended in SIGNOFF
PARTIAL with its eight named checks passed. Nothing is signed off, because only SIGNOFF PASS is.
