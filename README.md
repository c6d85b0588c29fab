# shwind

Windmill-divider and switch-driver test structures for an IHP SG13G2 shuttle tile. The cells are
generated from schematic netlists (cells/NAME.spice). A placement and a routing model are built
once as a constraint list and solved by either of two back ends, z3 or OR-Tools CP-SAT, and the
result is drawn with klayout.db in the kit's layers. Cells route on Metal1 and poly, and a cell that
those cannot route crosses on Metal2 jumpers inside its outline, which its LEF lists as obstructions
(doc/generation.rst). GDS and LEF go to build/ (z3) and
build/cpsat/ (CP-SAT). The GDS is never committed; the z3 LEF is committed under lef/ for users of
the library. The combinational cells are characterised with
ngspice on the netlists that `signoff extract` writes, into Liberty at the typical and slow corners
(lib/, committed) and Verilog models whose specify delays are read back from it (cells/NAME.v).

## Commands

On a fresh machine these two commands do all the set-up:

    make cells     # makes .venv, installs the package into it, then generates every cell with both back ends
    make check     # the same set-up, then rebuilds, runs pytest and `signoff run` on both configurations

Every step runs from the checkout's own virtual environment, .venv, which `make` creates with
`python3 -m venv` and fills from PyPI, and whose bin/ the Makefile puts first on PATH. Two clones on
one machine therefore never run each other's code.

`make check` runs, with the wall time of each step: install, `make cells`, `signoff extract` and
`shwind characterise` into build/lib/, the routed block, pytest, then both sign-off runs.

`make cells` runs `shwind cells --solver both --jobs 2`: each cell with each back end in a process
of its own, two at a time, the cells with the most devices first. Each cell has an allowance of
solver steps over all of its models (600,000,000 z3 rlimit steps, or 150 CP-SAT deterministic
seconds); a cell that spends it without a routed answer is an error that names it. A cell tries
Metal1 and poly first and Metal2 only when they do not serve, and its summary in build/cells names its
layers. The plan's budget for this step is 8 minutes on two cores. doc/generation.rst names the run
that measured it, which took 525.6 s with cmos_tbuf_x4, and the overrun stands on signoff/pending.

CI runs `.ci/run`, which calls `make check` with a fresh empty HOME and prints signoff/pending.
doc/ci.rst gives the wall time of each step in a two-core run.
`make benchmark` runs the library exactly as `make cells` does, held to two cores (CPU 0 and 1),
and records its wall time; then it generates every draft under tests/cases (schematics of the
library's functions with other sizes and device orders) with both back ends, one process a cell and
JOBS at once (2 unless given, as in `make benchmark JOBS=6`). It writes the tables in
doc/generation_figures.rst and the plot doc/generation_growth.png of CPU seconds against fingers.
A draft that does not generate is listed there with its error. `make probe-gap` runs the
schematic-level probe of the windmill units' output NOR (doc/cells.rst).

`python -m shwind.bench.fmax CELL --corner NAME --rate HZ` runs the tri-state fmax fixture at
schematic level (two copies of the cell on one 10 fF node, enables on LOP and LOM) and judges it
against the plan's fmax criterion; doc/cells.rst gives its results for cmos_tinv_x2 and the
cmos_tbuf_x4 draft beside the kit's cells.

`python -m shwind.bench.divider` is the post script of the divider benches. It reads the wrdata
file divider.txt (v(lop) and Q0 to Q3) from $SIGNOFF_DIR, with the LO rate and VDD from
$SIGNOFF_LO and $SIGNOFF_VDD, and prints ratio_error_pct over the last 16 of 24 LO periods. It
prints duty_min_pct and duty_max_pct at VDD/2 and gap_ps at 0.45 V only when every phase runs at
half the LO rate and the phases fire singly in the order Q0, Q1, Q2, Q3, so that a divider in its
wrong mode fails every duty and gap row. A divider whose Q0 has not risen within 8 LO periods
fails. The divider decks that will call it are not written yet. `make windmill` runs the windmill
of kit cells and the start-up preview of our extracted units through it, from 1.0 to 3.5 GHz LO at
both corners, and the 24 start-up runs of each at 2 and 1.5 GHz (doc/divider.rst).

`make lib` regenerates the committed views: it copies the LEF into lef/, characterises the cells of cells/functions.toml at
the corners of signoff/shwind.limits.toml (one ngspice process a table, JOBS at once), copies the
Liberty into lib/ and writes the Verilog models with `shwind models`. `make compare` runs the same
characteriser on the kit's partner cells beside the kit's Liberty, and our cells beside them, with
the second simulations of the figures that signoff does not simulate again, and writes
doc/characterisation_figures.rst. doc/characterisation.rst describes the method and the results.

`make sizing` runs the sizing studies of doc/sizing.rst after `make extract`: it writes study cells
from the library's schematics into build/sizing, generates them with CP-SAT, has `signoff extract
signoff/sizing.toml` extract them, and runs the PMOS ratio, edge-against-drive and phase gap benches
on the extracted netlists, one ngspice process a bench. It writes doc/sizing_figures.rst and the
plots doc/sizing_ratio.png and doc/sizing_scaling.png. signoff/sizing.toml only lists the study
cells for extraction and is not a sign-off configuration.

`make block` places and routes the test block of doc/block.rst with OpenROAD-flow-scripts from
$FLOW_HOME, after `make cells`: every row cell twice between kit flip-flops, on three threads
(BLOCK_CORES), afresh in build/block/. It copies 6_final.odb and 6_final.gds to build/block/, where
the `routed` check of signoff/shwind.toml reads them, and `shwind block` prints the figures from the
flow's logs and reports and fails on any detailed-routing DRC violation.

The Python package has a folder per stage. shwind/layout/ holds the generator (rule table,
schematic reader, placement and routing models, the two solver back ends, drawing, LEF) and its
benchmark. shwind/characterise/ holds the characteriser (arcs from the functions, ngspice decks,
waveform measurements, the Liberty template and reader, the Verilog writer, the second simulations
and the kit comparison). shwind/bench/ holds the fmax fixture of the tri-state cells and its measurement, the sizing studies
and the divider measurements.
shwind/block.py reads the routed block's figures. shwind/cli.py is the command line above them.
The other benches, the slices and the tile of the plan get folders of their own when they are
built.

## Tools

The project needs the machine's `signoff` command, which judges DRC, LVS, extraction, LEF,
abutment, originality and logic with the kit's decks. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists every
unmet figure and every cell, bench, fault and study of the plan that is not built yet.

signoff/shwind.toml is the library: the z3 cells, run whole. signoff/shwind_cpsat.toml is a check
of the second back end, not a second library. `make check` runs it with its checks named one by
one (drc, abutment, lvs, pex, lef, original, logic and faults), so its last line is SIGNOFF
PARTIAL, and any failure among them fails the run. It does not run liberty, arcs, routed or spec,
because the shipped Liberty, the routed block and the benches are those of the z3 cells. The checks
are named one by one because the drawn group also holds the routed check. The pending list holds no row for
that configuration.

It also needs Python 3.11 with the venv module, and klayout, z3-solver, ortools, jinja2 and numpy,
and pytest and matplotlib for the tests and the benchmark's plot (all installed by `make` into
.venv from PyPI), ngspice for
the characteriser and the probe, OpenSTA (`sta`) for tests that read our Liberty template back
and report the power of the committed cells,
the ihp-sg13g2 kit under $PDK_ROOT, and OpenROAD-flow-scripts in $FLOW_HOME with the OpenROAD,
Yosys and KLayout on PATH for the routed block.

signoff/shwind.toml points its two corners at the committed Liberty and holds it and the committed
LEF equal, in the rebuilt check, to what CI has just characterised into build/lib/ and generated
into build/lef/. liberty passes for all nine drawn cells at both corners, the latch and the
windmill units with their latch groups, set and clear arcs and pulse widths, and so does arcs,
except the delay and slew tables of the three-state cells, whose load index signoff reads
otherwise than OpenSTA does. Those stand on signoff/pending as tool rows (doc/characterisation.rst,
section Sign-off). signoff does not
simulate the recovery and removal of RST against LO, and says so in a note; doc/characterisation.rst
gives our own definition and the sweep that sets them. The routed block times every path through
the nine cells (doc/block.rst).

## Cells

| cell | function | ports | width (um) | area (um2) | nearest kit cells | kit area (um2) |
|---|---|---|---|---|---|---|
| cmos_nor2_x1 | Y = !(A + B) | A B Y VDD VSS | 1.92 | 7.26 | sg13g2_nor2_1 | 7.26 |
| cmos_nor2_x4 | Y = !(A + B) | A B Y VDD VSS | 4.80 | 18.14 | sg13g2_nor2_2 | 10.89 |
| cmos_srlatch_x1 | NOR latch, Q set by S, reset by R | S R Q QN VDD VSS | 3.36 | 12.70 | two sg13g2_nor2_1 | 14.52 |
| cmos_wmlead_x1 | windmill lead unit: NOR latch forced armed by RST, Q = !(LO + E) | LO S R RST Q VDD VSS | 6.24 | 23.59 | sg13g2_nor3_1 + sg13g2_nor2_1 + sg13g2_nor2_2 | 27.22 |
| cmos_wmunit_x1 | windmill unit: NOR latch forced disarmed by RST, Q = !(LO + E) | LO S R RST Q VDD VSS | 6.24 | 23.59 | sg13g2_nor3_1 + sg13g2_nor2_1 + sg13g2_nor2_2 | 27.22 |
| cmos_mux2_x2 | X = S ? A1 : A0 | A0 A1 S X VDD VSS | 5.28 | 19.96 | sg13g2_mux2_1 | 18.14 |
| cmos_tinv_x1 | Z = !A while EN, else high impedance | A EN Z VDD VSS | 2.88 | 10.89 | sg13g2_einvn_2 | 16.33 |
| cmos_tinv_x2 | Z = !A while EN, else high impedance, two x1 stacks | A EN Z VDD VSS | 4.80 | 18.14 | sg13g2_einvn_2 | 16.33 |
| cmos_tbuf_x4 | Z = A while EN, else high impedance, NAND and NOR predriver, Metal2 jumpers | A EN Z VDD VSS | 4.80 | 18.14 | sg13g2_ebufn_2, sg13g2_ebufn_4 | 18.14, 27.22 |

Ports are listed in the order of the schematic and the Verilog model. Both back ends give the same
widths. The areas are signoff's figures from the run named in doc/generation.rst, which also gives
the solver effort of each cell and the Via1 landing points of every pin. doc/cells.rst gives each
cell's devices and sizing. Every signal pin offers at least two places where a block router's Via1
lands on a crossing of the Metal1 and Metal2 tracks of the kit's tech LEF.

cmos_tbuf_x4 has the drive of four x1 stacks in the predriver form, with one output device of each
kind as wide as four x1 stacks in series. Written as four x1 stacks (tests/cases/draft_tbuf_x4.spice)
it does not generate within the allowance of one cell, and doc/cells.rst gives why the predriver form
was chosen (doc/design_review.rst, G22).
