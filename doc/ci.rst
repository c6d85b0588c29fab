CI step times
=============

CI runs ``.ci/run``, which calls ``make check`` with a fresh empty HOME. ``make check`` prints the
wall time of each step. The figures below come from one run of ``.ci/run`` on a clean clone of
commit 062dc5d, on 2026-12-23, held to two cores of the 8-core host with ``taskset -c 0,1``. Other
work was running on the host's other cores, so the two cores were ours but the memory and caches
were shared.

.. list-table::
   :header-rows: 1

   * - step
     - plan's budget on two cores
     - this run
   * - install
     - 3 min
     - 28 s
   * - generate every cell, both back ends
     - 8 min
     - 377 s
   * - extract and characterise at two corners
     - 7 min
     - 144 s
   * - route the block (``make block``)
     - 5 min
     - 69 s
   * - pytest (554 cases)
     - 3 min
     - 268 s
   * - ``signoff run signoff/shwind.toml``, faults included
     - 25 min
     - 118 s
   * - ``signoff run signoff/shwind_cpsat.toml`` in its named checks
     - 4 min
     - 74 s
   * - total
     - 55 min
     - 1078 s (18 min)

On a two-core machine the job takes about 18 minutes against the 60-minute limit. Every step is
inside its budget except pytest, which is 88 s over its 3 minutes (``shwind_plan:ci:pytest_time``
in signoff/pending). Most of pytest's time goes to the 42 planted patches, each run on a copy of
the project, and to the order and refusal tests of the generator with both back ends. The slices, the divider benches and the SCL cells are not built yet, and the
generation and sign-off rows will grow with them.

The routed block in the same run had 80 instances besides 332 fill and decap cells, 37%
utilisation, a worst setup slack of 0.75 ns at the 1.5 ns clock and no detailed-routing DRC
violation. The flow's stages took 42.1 s by their own logs, of which detailed routing took 31.2 s
(doc/block.rst).

Both sign-off runs ended as CI expects. ``signoff run signoff/shwind.toml`` ended in SIGNOFF OPEN:
drc, abutment, lvs, pex, lef, original, routed, logic, rebuilt and faults passed, and liberty, arcs
and spec are open on the pending list (the sequential cells' Liberty and the divider benches). lock
was not applicable in the clone, which has no locked files beside it. ``signoff run
signoff/shwind_cpsat.toml`` ended in SIGNOFF PARTIAL with its eight named checks passed. Nothing is
signed off, because only SIGNOFF PASS is.
