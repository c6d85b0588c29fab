# shwind

Windmill-divider and switch-driver test structures for an IHP SG13G2 shuttle tile. The cells are
generated from schematic netlists (cells/NAME.spice) by a z3 placer and router and drawn with
klayout.db in the kit's layers. GDS and LEF go to build/ and are never committed.

## Commands

On a fresh machine these two commands do all the set-up:

    make cells     # installs the package, then runs `shwind cells --solver z3`
    make check     # installs, rebuilds, runs pytest, then `signoff run signoff/shwind.toml`

CI runs `.ci/run`, which calls `make check` and prints signoff/pending.

## Tools

The project needs the machine's `signoff` command, which judges DRC, LVS, extraction, LEF,
abutment and originality with the kit's decks. Only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every
unmet figure and every cell, bench, fault and study of the plan that is not built yet.

It also needs Python 3.11 with klayout and z3-solver (installed by `make`), and the ihp-sg13g2
kit under $PDK_ROOT. OR-Tools CP-SAT is not used yet: `--solver cpsat` stops with an error, and
its back end stands as a pending row.

## Cells

| cell | function | width (um) | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| cmos_nor2_x1 | Y = !(A + B) | 1.92 | 7.26 | sg13g2_nor2_1 | 7.26 |
| cmos_nor2_x4 | Y = !(A + B) | 4.80 | 18.14 | sg13g2_nor2_2 | 10.89 |

Widths are from `make cells` on 2026-12-22 (build/cells/NAME.json). The x4 routing is the best of
12 z3 cost steps and is not proven least. See doc/generation.rst.
