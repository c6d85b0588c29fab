First cells: generation and sign-off figures
============================================

The two NOR2 cells are generated from cells/NAME.spice by ``make cells`` and judged by
``signoff run signoff/shwind.toml``. The figures below come from one CI run of ``.ci/run`` on a
clean clone with an empty HOME, on 2026-12-22, on this project's two-core machine. The whole
job took 39 s. A second ``signoff run`` in the same clone took 9.5 s of wall time and ended in
SIGNOFF OPEN, with drc, abutment, lvs, pex, lef, original and logic passing for both cells.

Solver effort
-------------

z3 runs with seed 1 and an rlimit of 200,000,000 steps for every call. Routing descends on cost
from the first connected answer for at most 12 calls. Each cell is solved in a fresh process,
because z3 shares one term table per process and its answers for a cell would otherwise depend
on the cells solved before it.

.. list-table::
   :header-rows: 1

   * - cell
     - z3 calls
     - steps spent
     - most in one call
     - CPU time (s)
     - routing cost
   * - cmos_nor2_x1
     - 9
     - 1,541,010
     - 915,942
     - 0.9
     - 4, proven least
   * - cmos_nor2_x4
     - 13
     - 51,194,554
     - 28,811,168
     - 19.1
     - 22, not proven least

The x4 routing is not proven least. The routing model requires every used Metal1 node to carry a
wire, so that no piece falls under the M1.d area rule. With that rule the 14th routing call of x4
took 114 million steps and the 16th exceeded the limit, so the descent is capped at 12 calls and
the gap stands as the pending row shwind_plan:generator:x4_routing.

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

Areas are signoff's figures from the same run. cmos_nor2_x4 has twice the transistor width of
sg13g2_nor2_2 and uses eight gate columns, so it is wider. Its delay and energy beside the kit's
cells come with the Liberty files.
