CI step times
=============

CI runs ``.ci/run``, which calls ``make check`` with a fresh empty HOME. ``make check`` prints the
wall time of each step. The figures below come from one run of ``.ci/run`` on a clean clone of
commit ee7ef63, on 2026-12-23, held to two cores of the 8-core host with ``taskset -c 0,1``. Other
work was running on the host's other cores, so the two cores were ours but the memory and caches
were shared.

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
     - 341 s
   * - extract and characterise at two corners
     - 7 min
     - 549 s
   * - route the block (``make block``)
     - 5 min
     - 92 s
   * - pytest (630 cases)
     - 3 min
     - 290 s
   * - ``signoff run signoff/shwind.toml``, faults included
     - 25 min
     - 126 s
   * - ``signoff run signoff/shwind_cpsat.toml`` in its named checks
     - 4 min
     - 75 s
   * - total
     - 55 min
     - 1498 s (25 min)

On a two-core machine the job takes about 25 minutes against the 60-minute limit. Two steps are
over their budgets, and both stand on signoff/pending:

- Characterisation took 549 s against 7 minutes (``shwind_plan:ci:characterise_time``). The
  sequential cells brought it from 144 s in the run of 062dc5d: by the run times that the
  characteriser prints, their arc tables took 377 s of CPU, their pulse-width searches 201 s,
  their hidden power 90 s and their release sweeps 45 s, against 305 s for all the combinational
  cells' runs.
- pytest took 290 s against 3 minutes (``shwind_plan:ci:pytest_time``). Most of its time goes to
  the 45 planted patches, each run on a copy of the project, and to the order and refusal tests of
  the generator with both back ends.

The slices, the divider benches and the SCL cells are not built yet, and the generation,
characterisation and sign-off rows will grow with them.

The routed block in the same run had 83 instances besides 331 fill and decap cells, 38%
utilisation, a worst setup slack of 0.25 ns at the 1.5 ns clock and no detailed-routing DRC
violation. The flow's stages took 60.3 s by their own logs, of which detailed routing took 47.3 s
(doc/block.rst).

Both sign-off runs ended as CI expects. ``signoff run signoff/shwind.toml`` ended in SIGNOFF OPEN:
drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, rebuilt and faults passed,
and spec is open on the pending list (the divider benches). lock was not applicable in the clone,
which has no locked files beside it. ``signoff run signoff/shwind_cpsat.toml`` ended in SIGNOFF
PARTIAL with its eight named checks passed. Nothing is signed off, because only SIGNOFF PASS is.
