Cell generation
===============

Every leaf cell is generated from its schematic (cells/NAME.spice) by ``shwind cells``. The
schematic reader takes sg13_lv_nmos and sg13_lv_pmos devices at the kit's gate length only, and
refuses m, ng, any other parameter, a wrong body net and a malformed subcircuit with a one-line
error. Each device is folded into fingers that fit the N or P band of the row, the fingers are
placed in columns by a model that also routes the cell coarsely, the nets are then routed in full
on the Metal1 tracks with gate contacts, poly links and rail stubs, and the result is drawn with
klayout.db. The generator is the package shwind/layout/. Every dimension comes from the rule table in shwind/layout/rules.py, which reads the kit's
rule values, layer map, tech LEF, cell LEF and fill cell at run time.

Row template
------------

The Metal1 tracks of a cell are the Metal1 rows of the block router, read from the kit's tech LEF
(Metal1 horizontal, pitch 0.42 um, offset 0). The Metal2 columns that a router's Via1 can come
down on are read from the same file (Metal2 vertical, pitch 0.48 um, offset 0), which is the site
width. Of the ten rows in a 3.78 um cell, the six that keep M1.b from the rails carry signals.

.. list-table::
   :header-rows: 1

   * - track (um)
     - use
   * - 0.84
     - N contacts. The N band runs from 0.48 to 1.04 um and holds one contact row.
   * - 1.26, 1.68
     - gate contacts and wires. The pair is chosen by the rule table.
   * - 2.10
     - wires, and gate contacts over P fingers no wider than 0.98 um
   * - 2.52, 2.94
     - P contacts. The P band runs from 2.06 to 3.30 um and holds two contact rows.

The rule table chooses the two gate-contact tracks for the widest N band against half the P band
(PN_RATIO = 2), because most pull-ups in this library are series PMOS. That keeps cmos_nor2_x1 in
two columns with its 1.24 um PMOS in one finger.

Contacts sit on tracks only. A finger lies against the rail side of its band and moves inward only
as far as its first contact needs, so a narrow finger leaves the inner tracks free. Fingers of
different widths that share a diffusion each keep their own width and extension, and each stops
Gat.d short of its neighbour's gate. The shared region takes its contacts only where every finger
that meets there has diffusion.

The ORFS platform's make_tracks.tcl for ihp-sg13g2 sets Metal1 at 0.48 um and Metal2 at 0.42 um,
the reverse of the tech LEF. We follow the tech LEF, whose Metal2 pitch is the site width. Which
grid the block router really uses will be seen when the routed block is built.

Constraint list and back ends
-----------------------------

The placement and routing models are written once, in shwind/layout/place.py and
shwind/layout/route.py, as a neutral constraint list (shwind/layout/model.py). It holds integer and
Boolean variables, linear constraints with optional enabling literals, clauses, and an objective
to minimise given as a list of tiers, most significant first. The list also holds the objective as
one weighted sum, in which each tier weighs one more than the whole range of the tiers below it,
so that the least sum is the lexicographic least. A model may carry a floor for each tier, a
proven lower bound from a relaxation of the same model. A back end in shwind/layout/solve.py only
translates that list, and every answer is checked against the list before it is used.

.. list-table::
   :header-rows: 1

   * - back end
     - translation
     - least cost
   * - z3
     - QF_FD solver. Boolean sums become pseudo-Boolean constraints, integers become bit-vectors.
     - descent, a tier at a time. Each sat answer bounds its tier below itself, as an assumption,
       until z3 answers unsat or the tier reaches its floor; the tier is then fixed at its least.
   * - cpsat
     - CP-SAT model with enforcement literals
     - one call on the weighted sum, bounded below by the floors, which proves the optimum where
       it can

Both run with seed 1 and a single worker. Each cell has an allowance of solver steps for each back
end, which covers every model of the cell: every column count tried, the relaxations that give the
floors, and the routing. It is 600,000,000 rlimit steps for z3 and 150 deterministic seconds for
CP-SAT (section Cost gives how it was sized). A model may spend what is left of the allowance, and
the placement models leave a quarter of it to the routing. z3 counts its steps over the whole
process, so each model is charged from the count when its solver starts (design review G11).
unsat, or an allowance spent before any answer, is a one-line error that names the cell, the
model and the back end. An answer found when the allowance runs out is used only if it routes and
passes the checks, and the cell's summary lists its model as not proven least. The constraint
list is built in the same order in every process, whatever Python's string hashing (design review
G8), so such an answer is the same on every run. Each cell is solved in a fresh process, because
z3 shares one term table per process. ``shwind cells --solver both --jobs 2``, which ``make
cells`` runs, solves two cells at a time, one process each, the cells with the most devices first,
and a cell solved beside others is drawn as when it is solved alone. The z3 cells go to build/ and
are judged by signoff/shwind.toml, the CP-SAT cells go to build/cpsat/ and are judged by
signoff/shwind_cpsat.toml. Both configurations include the same locked limits.

Placement
---------

A device folds into as few equal fingers as its band allows. A gate net then gets as many fingers in
its lighter row as in the other, where the widths allow, so that its N and P fingers can pair up in
columns, but never so many that a row has more fingers than the other row. Before that cap the enable
inverter's 2.24 um PMOS of a four-stack tri-state buffer with one enable inverter was split into seven
fingers to pair with the EN gates of the N stacks, whose P partners take ENB (design review G15,
tests/cases/draft_tbuf_x4_one_inverter.spice). The cap changes no library cell and folds three drafts
into fewer fingers.

Each finger takes exactly one column in its row, and a row holds one finger a column.
Neighbouring fingers in a row must meet on one diffusion net, whatever their orientation. A
column holds one gate net, or one in each row with the poly cut between the rows.

Fingers, stacks and branches that become identical once their own nets are renamed are
interchangeable, and the model keeps them in one order (shwind/layout/symmetry.py, design review
V2). Colour refinement of the graph of fingers and nets, with the supplies fixed and ports kept
apart from inner nets, gives every finger and net a colour; a net whose colour no other net shares
is shared by the whole cell, and the rest may be renamed. Fingers joined through renamable nets
form components, and components with the same colours are checked finger for finger, with the
sides of a finger in either order, before they form a set. Equal fingers of one device, the x1
stacks of cmos_tinv_x2 and the branches of the mux4 draft with their own data, select and inner
nets are such sets, and the AND-OR-invert branches of cmos_mux2_x2, which take S and SN the other
way round, are not. The first finger of each component lies left of the first finger of the next
one in its set. One N finger lies in the left half, so that a placement and its mirror are not
both searched: a finger that no exchange moves where there is one, or else the first finger of an
ordered set, which the mirror of a placement can always be put back in front of.

The placement model also routes the cell coarsely, so that the placement it returns can be
routed. On the same positions and tracks as the router it holds:

- every contacted diffusion on one of its finger's contact tracks, a supply on the track beside
  its rail, and a net that only joins two fingers none where those fingers share their diffusion,
- every gate contact at its column or one position aside, on a track where the gate may take one,
  never beside another net's poly, and never next to another gate contact,
- one net a node or none, and no other net on the next node of a track (M1.b). Each node has an
  empty marker beside its nets, so that this is one clause a net and neighbour (a node of the net
  has its own net or nothing next to it) rather than one a pair of nets,
- two landing sites for every signal port,
- every node of a signal net joined to the net's one root. The net grows outward from its root's
  position: a node left of it may hang on its right neighbour, a node right of it on its left
  neighbour, and any node on a neighbour at its own position, where two nodes never hang on each
  other. Every node but the root hangs on at least one neighbour, so every chain of parents ends
  at the root without depth labels. A node may hang on more than one: asking for exactly one, as
  before this issue, only made the solvers choose among equal trees. A net whose only tree turns
  back toward the root's position twice, an S across its span, is refused although the router
  would take it (design review G7),
- at each column boundary, the nets that span it and the supply contacts there within the six
  tracks.

It leaves out the exact poly shapes, contact counts and the wire ends that the full router adds.
The boundary count is implied by the rest, and it is also checked on the answer in Python
(place.boundary_demand). The cell takes the fewest columns for which this model has an answer,
and among those the objective ranks, in this order, few columns with two gate nets, many columns
with an N and a P finger, neighbouring columns of one gate net, and few diffusion regions of signal
nets. A tier that counted flipped fingers came last until this issue; it is gone, because a flip
changes no count that the router ranks, and proving its least cost a large share of the steps.

Before the whole model of a column count, the same model without the channel is solved for its
lexicographic least. It holds a subset of the whole model's constraints, so its least value of each
tier is a floor for the whole model, and a tier that reaches its floor needs no proof of its own.
The relaxation takes at most a few seconds (4.5 s of CPU for cmos_wmlead_x1 with z3, in the run of section Cost). In cmos_wmunit_x1 every
tier reaches its floor; in cmos_wmlead_x1 the channel costs one neighbouring pair of one gate net,
so that tier and the one below it are proven by the solver.

The first placement of every cell in the library routes with both back ends. A coarse model
without connection (presence between terminals and track changes only) accepted a four-column
latch that the router could not route, and a model that left out nets between two fingers
accepted a placement of the tri-state inverter (now cmos_tinv_x1) with its internal PMOS node in two regions. Both are now
refused. A placement returned before the objective settled need not route either: CP-SAT stopped
at 30 deterministic seconds returned a cmos_wmunit_x1 placement with two empty columns that the
router could not route, and so did a stop at 60 once the constraint order was fixed (design review
G6, G8). Within the allowance of section Cost, every library cell's placement proves its least
cost with both back ends, and that placement routes.

With depth labels rooted at each net's leftmost node the model was too slow for the later cells:
with a limit of 2,000,000,000 steps a model, z3 took 1,137 s and 4.2 billion steps for
cmos_wmlead_x1 and did not prove its routing least. The empty markers and the outward tree bring
it to the figures of that time, with every cell at its former width (G4). Those step counts, like
every z3 count before design review G11, summed running totals of the process. A flow formulation of the
connection was slower on every cell tried (86 s against 5 s for the latch placement with
CP-SAT).

Routing
-------

The router works on the positions of the cell (gate columns and the diffusion between them, 255 nm
apart) and the six tracks. A signal may use every position, as it may in the placement model. The
drafted mux2 did not route on its first placement while each net was kept within one position of
its terminals, and did with three. Every diffusion region of a routed net takes at least one contact, and
the objective takes as many contacts as fit before it counts wire. A supply contacts first on the
track beside its rail and then inward, with its strap to the rail, so that it leaves inner tracks
free where a signal must pass. A region with two contacts gets a Metal1 strap between them, and
outputs are strapped in Metal1 and never joined through diffusion.

Gate contacts and poly links are candidates that the grid has already checked against the rule
table. A contact on a gate's own column or one position aside keeps Cnt.e from every diffusion, its
poly keeps Gat.d from every diffusion and Gat.b from the poly of other nets, and so does every
link. Two candidates that would break Cnt.b, or Gat.b between different nets, are never both
used. A port's gate carries at most one contact, so that its Metal1 stays one piece. Connection
is held by depth labels over every wire, contact, gate and link of the net.

Pins
----

A landing site is a crossing of a Metal2 column and a Metal1 track where the Via1 pad (the Metal1
enclosure of V1.c and V1.c1) lies on a node of the port and no other net comes within M1.b along
the track. The router must give every signal port two landing sites, and draws the pads. The
drawing then counts the landing points again on the finished pin shape, as a block router would,
and refuses the cell if any signal pin offers fewer than two or has its sites on more than one
Metal1 piece. The table below gives the count for every pin.

Metal2 inside cells
-------------------

Every net with N and P diffusion is a Metal1 strap across the middle tracks, and the nets that must
cross such a strap have only poly under it (design review G9, X1). A cell that Metal1 and poly cannot
route may therefore use Metal2 inside its outline, as the kit's sg13g2_sdfbbp_1 does. The generator
tries Metal1 and poly alone first, exactly as before, and adds Metal2 only when that placement has no
answer, unsat at every column count or undecided, or when the Metal1 routing of its placement is
unsat. Every library cell that generated before keeps its layout, which tests/test_layers.py holds
layer for layer against tests/cases/library_layers.json. That module wrote the file from the GDS of
the run before Metal2 and wrote it again, with cmos_tbuf_x4 added, from the cells of d286cd0, with
the same digests for the other eight.

A jumper is an upright Metal2 strip at one grid position, with a Via1 at each end on a Metal1 node of
its net. It rises at a diffusion position and leaves a diffusion contact row (0.84 um, or 2.52 or
2.94 um) for another track, so that a strap can pass over the middle tracks in Metal2 and leave them to
the nets that cross it. Jumpers at the gate columns beside two diffusion positions would have a
contact of another net within reach of both pads, and they doubled the models.

.. list-table:: Rules of a jumper, read by name from the kit's rule values
   :header-rows: 1

   * - rule
     - value (nm)
     - use
   * - V1.a, V1.b
     - 190, 220
     - Via1 size, and the space between any two Via1 of jumpers
   * - Mn.c, and the end enclosure of the tech LEF's Via1 layer
     - 5, 50
     - Metal2 around a Via1 at its sides and at its ends. The rule values name only the side, so both
       are read from the tech LEF and the side must agree with Mn.c.
   * - Mn.a
     - 200
     - Metal2 width, never less than the Via1 with its side enclosure
   * - Mn.b
     - 210
     - space between Metal2 of two nets on one position, and between any Metal2 on neighbouring positions
   * - Mn.d
     - 144,000 nm2
     - a jumper's Metal2 area, so a jumper spans at least two tracks
   * - V1.c, V1.c1
     - 10, 50
     - the Metal1 pad under a Via1, 290 by 210 nm, as the kit's Via1_XY
   * - M1.d
     - 90,000 nm2
     - the pad grown to 290 by 320 nm where the node has no Metal1 wire of its own
   * - M1.b
     - 180
     - each pad against other nets' wires, diffusion contacts and gate contacts; the grown pad reaches
       another net's diffusion contact on the next track

The kit has no end-of-line rule for Metal2, so none is modelled. Which pairs of shapes come too close
is computed once from these rules on the grid (shwind/layout/metal2.py), and a pair that does becomes
a constraint. With the kit's values, two jumpers at one position keep one free track between their
Metal2, and jumpers two positions apart never meet.

The placement model's coarse routing holds jumpers with the same rules, as a vertical link between two
nodes of a net at one position with no node of the net between them, so that a net's nodes at a
position still form one line for its tree. The router needs a Metal1 wire at every node for M1.d, so
the placement model asks each jumper's end for a neighbour of its net on Metal1 or the grown pad. It
keeps the grown pad from every other net on a contact track of the diffusion position, which is
stricter than the router, where a wire of another net that is no contact may pass (design review
G18). The Metal2 placement stops at its first answer in the fewest columns, without the objective
tiers, so that a cell whose Metal1 attempt has spent most of the allowance can still be placed. Its
placement bound is not solved. Where the placement's channel took Metal2, the router keeps each signal
within one position and one track of the channel's nodes of its net and offers jumpers only where the
channel took them, one position either side (G19). The router's objective takes as many contacts as
fit, then the least Metal2, because the block router must go round it, then the least wire.

A signal pin still offers two Via1 landing points, and a landing point counts only where the block
router's Via1 with its Metal2 along the column (Via1_XY) keeps Mn.b from the cell's Metal2 and V1.b from
its Via1. A pin may be more than one Metal1 piece when its net's own Metal2 or poly joins them inside
the cell, and each piece then carries the pin's label. The LEF lists the cell's Via1 and Metal2 as
obstructions, never as pins.

A cell's summary names its layers, the number of its jumpers, and, where Metal2 was added, the error
that Metal1 alone ended with. An error of a cell that Metal2 does not serve either gives both errors.

Cost
----

The plan gives generation 8 minutes on two cores for every cell and slice with both back ends
(architecture plan, section Sign-off and CI; design review V1 raised it from 5). ``make benchmark``
runs the library exactly as ``make cells`` does (``shwind cells --solver both --jobs 2``) held to
two cores, and records its wall time. In the run named in section Figures, on CPU 0 and 1 of the
8-core host, the nine cells with both back ends took 525.6 s of wall time and 1035.1 s of CPU,
against 480 s and the 960 s of CPU that two cores give in that time. The row is over its budget by
46 s, and it stands on the pending list (``shwind_plan:ci:generation_time``). The eight cells of the
run before took 312.4 s and 624.2 s, and each of them spent exactly the same steps in this run, as
tests/test_layers.py requires of their layouts.

.. list-table::
   :header-rows: 1

   * - back end
     - library steps
     - library CPU (s)
     - largest cell
     - its placement / routing steps
     - its CPU (s)
   * - z3
     - 2,154,537,453 rlimit steps
     - 695.2
     - cmos_wmlead_x1
     - 173,282,593 / 426,738,180
     - 211.4
   * - cpsat
     - 330.102 deterministic seconds
     - 328.0
     - cmos_tbuf_x4
     - 119.185 / 0.120
     - 102.9

cmos_tbuf_x4 adds 268 s of CPU, and most of it is its Metal1 attempt. Metal1 and poly alone leave no
placement in 7 to 9 columns, and the model of 10 columns spends the rest of the placement's share of
the allowance undecided: 369,997,026 z3 steps (101.6 s) and 92.754 CP-SAT deterministic seconds
(71.9 s). CP-SAT, given the same model on its own with the whole allowance and stopped at its first
answer, proved 10 columns empty in 113.6 deterministic seconds. The Metal2 attempt then places it in
8 columns at its first answer and routes it with four jumpers in 87,213,239 z3 steps (30.1 s) and
6.803 CP-SAT deterministic seconds (7.6 s). No rule that we found shortens the Metal1 attempt of
this cell and leaves every other cell as it was: every library cell's Metal1 placement must keep up
to 65% of the allowance (cmos_wmlead_x1 with CP-SAT, which also needs 81 deterministic seconds for
its first answer with the objective), and the first check of z3 needs up to 41% (cmos_wmunit_x1).
Staged generation, with the whole-cell model held to a stated share, is the plan's answer
(``shwind_plan:cell:cmos_mux4_x1``).

The allowance of one cell is 600,000,000 rlimit steps for z3 and 150 deterministic seconds for
CP-SAT, as before; no allowance was raised. A model that ends undecided is now charged the steps it
spent (design review G20), and a placement bound may spend a tenth of the allowance (G21); neither
changes a step of a library cell that generated before. cmos_wmlead_x1 spends the whole z3
allowance: its placement is proven least, and its routing descent stops at the allowance with a
routing cost of -35821, one above the least that CP-SAT proves (-35822), so its summary lists the
routing as not proven least. Because z3 counts steps, not seconds, that answer is the same on every
machine. It is the only library cell with a model not proven least. The placement of cmos_tbuf_x4
is the first answer of its Metal2 model, which has no objective, so it is not the least placement.

Before the issue of that note the cost had come down from about 13 minutes in four ways (design
review G13). The z3 back end descends
the objective one tier at a time. Each placement tier stops at its floor, the least value of the
same tier without the channel, where that is reached: in cmos_wmunit_x1 all of them, in
cmos_wmlead_x1 all but the tier of neighbouring columns of one gate net. The tier of flipped
fingers is gone. A channel node may hang on more than one neighbour nearer its root. And ``make
cells`` solves the cells of both back ends two at a time, largest first, where it ran each back
end's cells one after another and the z3 chain set the length. z3's routing is now the largest part
that is left: 87.2 s of the 143.2 s of cmos_wmlead_x1 in the same run (its summary lists the CPU of
each model). Two changes were tried on single cells and left out, because they did not lower the
cost: floors for the routing from the routing without its tree order (cmos_nor2_x4 took 64 s with
z3 against 22 s), and depth labels bounded by each net's own vertex count (within a few seconds
either way on cmos_nor2_x4, cmos_mux2_x2 and cmos_wmunit_x1). Solver times vary by tens of percent
under small changes of a model, so the changes were judged on runs of all seven cells with both back
ends, each cell in its own process on 8 cores of the same host: 614 s of CPU in the benchmark of
5ebf540, 573 s with the tiers, floors and no flip tier, 473 s with the parent change as well, and
420 s in the next run, after z3's step count was corrected (G11), with the same widths and routing
costs. That correction changes no answer, and the cause of the last difference was not looked for.
The tiers and the dropped flip tier were not measured apart on the whole library.

CI step times
~~~~~~~~~~~~~

doc/ci.rst gives the wall time of each step of ``make check`` in the latest two-core run of
``.ci/run``, beside the plan's budget for each step. In that run the generation of every cell with
both back ends took 568 s against the plan's 8 minutes.

Growth
~~~~~~

The fourth table of section Figures gives, for every cell and draft and both back ends, the steps
and CPU seconds against the device and finger count, and doc/generation_growth.png, drawn by
shwind/layout/benchmark.py from the growth rows of the same run (``make benchmark`` writes both),
plots the CPU against the fingers
(open markers for a draft that did not generate, at the CPU it spent before its error).

.. image:: generation_growth.png
   :alt: CPU seconds of each cell and draft against its finger count, both back ends

Against the fingers, the library's CPU grows from about a second at 4 fingers to 42 to 88 s for
cmos_tinv_x2 at 12 and 54 to 211 s for the windmill units at 17, z3 taking two to four times the
CPU of CP-SAT. Cells of nearly one finger count differ far more: with CP-SAT, cmos_nor2_x4 takes
6.5 s at 16 fingers of 4 devices and cmos_wmlead_x1 98 s at 17 fingers of 14 devices. The device
count, which sets the number of gate nets and diffusion nets to route, is the better guide, and
neither is a close one. A cell that needs Metal2 pays for its Metal1 attempt first: cmos_tbuf_x4
takes 103 and 166 s at 14 fingers, and the drafts that draw with Metal2 92 to 174 s. Every draft
that does not generate stops at its allowance or at a model it cannot decide, which is where the open
markers lie. The largest tri-state buffers and the mux4 are the wall: draft_tbuf_x4 (32 fingers),
draft_tbuf_x4_one_inverter (28) and the one-hot mux4 draft (26) do not generate with Metal2 either.

Figures
-------

.. include:: generation_figures.rst

The tables are written by the benchmark target and name their run in the first line. This run was
``make benchmark JOBS=6`` on 2026-12-24 on the working tree of commit 01bff90, whose cells,
generator and allowances are those of this note. The library ran first, held to CPU 0 and 1,
exactly as ``make cells`` runs it, while pytest ran on CPU 2 to 7 for its first six minutes. The
drafts ran after it, six at a time, with nothing else running. The step counts and routing costs are
the same on every run, and the CPU seconds are each cell's own process on that machine. The area table takes the z3 cell where both back ends drew one, and both
give the same widths. Every model of every library cell proved its least cost within the allowance, except the z3
routing of cmos_wmlead_x1 (section Cost).
The first table holds the drafts that generate, the third the misses, with the CPU that each spent
before its error, and the fourth the growth of section Cost.

cmos_mux2_x2 is one column wider than sg13g2_mux2_1 (5.28 against 4.80 um). A draft with a
one-finger output inverter (0.56 um N) placed in 8 columns in an earlier probe, on a draft not committed; with two
N fingers, for twice the drive of cmos_nor2_x1, the model finds no routable placement in 8. The windmill units take 0.87 of
the area of the three kit cells that would build one. Both back ends now give cmos_wmlead_x1 the same routing
cost, with 26 of the 29 contacts that fit. The z3 cell of the previous benchmark drew 27 of 30 on
another placement of the same placement cost, which the descent of this issue no longer picks.
cmos_wmunit_x1 draws 23 of the 29 contacts that fit, the lowest share of the library; which
contacts its routing leaves out, and what they cost in delay, has not been looked at.

cmos_nor2_x4 draws 25 of the 27 contacts that fit. Its internal PMOS node runs along the P
contact rows between its regions, and the router leaves out two VDD contacts at 2.52 um to let it
pass, as the kit's sg13g2_nor2_2 leaves out contacts on its output for the same reason.
cmos_nor2_x4 keeps one internal node for all its PMOS pairs. Written as four separate pairs it had
no routable placement in 8 columns, and 9 columns took CP-SAT five minutes.

cmos_tinv_x1 has one finger a stack device, the x1 drive, and takes 10.89 um2, 0.67 of the
16.33 um2 of sg13g2_einvn_2, which has twice its drive. cmos_tinv_x2, two x1 stacks with two x1
enable inverters, takes 8 columns with both back ends, 18.14 um2 or 1.11 times sg13g2_einvn_2. Its
8 columns hold 6 fingers a row. In the cell that CP-SAT draws, the two spare columns carry the
output's Metal1 round the enable nets: the output rises from the N row to the P row near the right
end of the cell, over an empty column, and one N stack's inner node crosses the other empty column
in Metal1. The kit's sg13g2_ebufn_2 and sg13g2_ebufn_4 take 18.14 and 27.22 um2 from the kit's
cell LEF. cmos_tbuf_x4 takes 8 columns with both back ends, 18.14 um2, the area of sg13g2_ebufn_2
and 0.67 of sg13g2_ebufn_4, with four jumpers. Both back ends place it the same way, and in both one
jumper lifts the strap of Z from its N contact on a grown pad, while the other three carry ENB, NG and
PG, each the output of a predriver gate, from their diffusion over the middle tracks. It draws 18 of
the 19 contacts that fit.

Drafts
------

A library designer writes the library's functions with other sizes and device orders than ours,
so ``make benchmark`` also generates every draft under tests/cases (draft_*.spice) with both back
ends, beside the library. A draft that does not generate stays in, with its error in the third
table, and has a row on the pending list.

.. list-table::
   :header-rows: 1

   * - draft
     - what it tries
   * - draft_nor2_b_outer
     - NOR2 at 0.42 um N and 1.12 um P, B next to VDD and the ports in another order
   * - draft_srlatch_inner
     - NOR latch at 0.42 um N and 0.98 um P, with the outer inputs next to the outputs
   * - draft_mux2_aoi
     - mux2 as an AND-OR-invert with the data next to the output node (0.42 um N, 0.84 um P branch
       devices, 0.70 um N output inverter)
   * - draft_tinv_three_finger
     - tri-state inverter with three-finger stacks (1.68 um N, 3.57 um P) and the enable devices next
       to the output
   * - draft_tinv_x2
     - a tri-state inverter at twice the x1 drive with two fingers a stack device, one internal node a
       stack, as the kit writes sg13g2_einvn_2
   * - draft_tinv_x2_p_pair
     - the same drive as two N stacks side by side and the P stack as one device a position on one
       inner node, with one enable inverter at twice the x1 size
   * - draft_tinv_x2_en_outer
     - the same drive as two parallel stacks with A next to the rails and the enable devices next to
       the output, the devices and ports written in another order
   * - draft_tinv_x3_shared_p
     - three N stacks side by side and a three-finger P stack on one inner node, with the x1 enable
       inverter
   * - draft_tbuf_x2
     - a tri-state buffer at twice the x1 drive: two x1 output stacks, two x1 input and two x1 enable
       inverters
   * - draft_tbuf_x4
     - cmos_tbuf_x4 at its named drive: four x1 output stacks on their own inner nodes, four x1 input
       and four x1 enable inverters (32 devices)
   * - draft_tbuf_x4_fingers
     - cmos_tbuf_x4 at its named drive with input and enable inverters and four fingers a stack
       device on one inner node, the earlier draft
   * - draft_tbuf_x4_predriver
     - cmos_tbuf_x4 in its predriver form, the same devices as the library cell under its draft name
   * - draft_tbuf_x4_one_inverter
     - cmos_tbuf_x4 as four x1 stacks with the input and the enable inverter each one device at four
       times the x1 widths (28 fingers), the variant of design review G15
   * - draft_mux4_onehot
     - a one-hot mux4 of 26 devices: four tri-state inverter branches at the x1 sizes on one node,
       each with its own select inverter, and an output inverter

The NOR2 and latch drafts generate with both back ends at the widths of their library cells, and
so do three of the tri-state drafts written as parallel stacks on Metal1 alone:
draft_tinv_x2_en_outer in 8 columns, as cmos_tinv_x2, draft_tinv_x2_p_pair in 8 and
draft_tinv_x3_shared_p in 10 (z3 leaves the last one's routing not proven least at its allowance).
draft_tinv_x2_p_pair took 9 columns before the fold cap, which gives its enable inverter's PMOS two
fingers where it took three.

Metal2 draws five drafts that Metal1 and poly did not. Each of them left its Metal1 placement
undecided at the column count in the second column below, and each drew in fewer columns with
Metal2 than that count.

.. list-table::
   :header-rows: 1

   * - draft
     - Metal1 undecided at
     - drawn with Metal2
   * - draft_tbuf_x2
     - 11 columns (both)
     - 9 columns, 5.28 um (both), two jumpers with CP-SAT and four with z3
   * - draft_tbuf_x4_fingers
     - 15 (CP-SAT), 14 (z3)
     - 11 columns, 6.24 um (both), six jumpers, 0.87 of sg13g2_ebufn_4
   * - draft_tbuf_x4_predriver
     - 10 (both)
     - 8 columns, 4.80 um (both), four jumpers, as cmos_tbuf_x4
   * - draft_tinv_x2
     - 10 (both)
     - 6 columns, 3.84 um with z3, two jumpers, 0.89 of sg13g2_einvn_2; CP-SAT's first Metal2
       placement in 6 columns does not route
   * - draft_mux2_aoi
     - 10 (both)
     - 8 columns, 4.80 um with CP-SAT, two jumpers, the area of sg13g2_mux2_1; z3's first Metal2
       placement in 8 columns does not route
   * - draft_tinv_three_finger
     - 13 (CP-SAT), 12 (z3)
     - 9 columns, 5.28 um with z3, three jumpers; CP-SAT's first Metal2 placement in 9 columns does not
       route

draft_tinv_x2 and draft_tbuf_x4_fingers have N stacks of several fingers on one inner node, which
design review G10 showed to close a Metal1 ring round the output on this template. Metal2 lifts the
output's strap over the ring, so these schematics draw. The plan still writes the named tri-state
drives as parallel stacks.

Three misses come from the first Metal2 placement, which is taken without ranking and need not route
(draft_tinv_x2 and draft_tinv_three_finger with CP-SAT, draft_mux2_aoi with z3): the placement model's
coarse routing still accepts what the router refuses there. We have not found what. Four drafts do
not generate at all within the allowance of one cell. Their errors are in the third table, and each
gives the Metal1 error and then the Metal2 one.

.. list-table::
   :header-rows: 1

   * - draft
     - Metal1
     - Metal2
   * - draft_tbuf_x4
     - undecided at 17 columns (both), after 16 unsat
     - undecided at 16 columns with what the Metal1 attempt left (18.75 CP-SAT deterministic seconds,
       75,000,000 z3 steps)
   * - draft_tbuf_x4_one_inverter
     - undecided at 15 columns (both)
     - undecided at 14 columns with what was left
   * - draft_mux4_onehot
     - undecided at 15 columns (both), after 13 and 14 unsat
     - undecided at 14 (CP-SAT) and 15 (z3) with what was left
   * - draft_mux2_aoi, draft_tinv_x2, draft_tinv_three_finger
     - see above
     - the first placement does not route with one back end

The placement model holds what every routing on the track grid needs, except that it refuses the S
of design review G7 and, with Metal2, keeps a grown pad from other nets on contact tracks (G18), so
the Metal1 unsat results say that no layout of this generator fits in those widths on Metal1 and poly.
Probe runs outside the allowance before Metal2 (shwind.layout.place.place with the column count fixed,
the placement bound model left out and 600 deterministic seconds of CP-SAT, run on 2026-12-23 on the
tree of ccddd78) proved draft_tbuf_x4 empty at 17 and 18 columns and left 19 and 20 undecided, and
proved draft_mux4_onehot empty at 15 columns and left 16 and 17 undecided. With Metal2, a CP-SAT run
outside the flow with the column count fixed and 100 deterministic seconds, on the working tree before
d286cd0 (jumpers then from the N contact row only), proved draft_tbuf_x4 empty at 16 columns, and
z3 proved the same. Another such run, with the jumpers of this note, placed it in 18 columns and
routed it (10.08 um, clean in drc and lvs), and z3 found no routing of that kind of placement within
200,000,000 steps (design review G22).

Faults
------

signoff/shwind.toml and signoff/shwind_cpsat.toml each hold three [[fault]] entries. Each patch under
tests/faults/ changes one schematic, its build regenerates that one cell with the configuration's
back end, and the logic check of that cell must fail.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - caught by
   * - latch_cut
     - the QN NOR of cmos_srlatch_x1 takes S where it took Q, so the latch cannot hold a 1
     - logic
   * - tinv_polarity
     - the stack gates EN and ENB of both stacks of cmos_tinv_x2 are swapped, so Z drives while EN
       is low
     - logic
   * - mux2_swapped
     - the data inputs of cmos_mux2_x2 are swapped against its select, so X = S ? A0 : A1
     - logic

Tests
-----

tests/test_generate.py forces placements and routings into the models and checks that each rule
refuses them while a near case passes. tests/test_mutations.py applies each patch under
tests/mutations/ to a copy of the project and requires its named test to fail. tests/test_solve.py
gives both back ends the same small models and requires the same least cost.

The channel's nodes and trees are tested on bare grids: another net on the next node is refused
and one two positions away is not; a line and a C-shaped net are one tree, a net in two pieces is
refused, and so is the S of design review G7. For cmos_mux2_x2 and both units, a placement in one
column fewer than their widest row has fingers must end unsat, and a limit of a few steps
undecided, each as an error that names the cell, with both back ends. The placement model of
cmos_mux2_x2 and cmos_wmlead_x1 must be the same constraint list under three hash seeds. The
library pin tests run on cmos_nor2_x1, cmos_nor2_x4, cmos_srlatch_x1 and cmos_tinv_x1 only, because
generating the later ones takes minutes; for those the drawing's own refusal of a pin with fewer
than two landing points stands.

Stacks and poly joins are tested on small cases with both back ends:

- tests/cases/stack_join.spice is a NOR2 whose series PMOS share one internal node over two fingers
  of A. The node counts as a net that must be routed, it lies in two diffusion regions, and the
  routing that joins them holds. The same routing with the node's Metal1 cut back to its contacts
  breaks the constraint list and leaves the node in pieces. With every wire of the node forbidden,
  routing ends unsat as an error that names the cell, and a limit of a few steps is undecided, also
  naming it.
- The two fingers of A in tests/cases/two_finger_inverter.spice are joined by poly bars between the
  bands. The bar nearest a diffusion stays a candidate with Gat.d set to its gap and is refused one
  grid step past it.
- In cmos_tinv_x1, EN joins the inverter's column to the N piece of the split column beside it. The
  bar on the upper gate track passes 185 nm under the ENB piece, 5 nm past Gat.b, so it is a
  candidate with the kit's rule and not with Gat.b one grid step past that gap.

tests/mutations/stack_series.patch lets a stack node of several fingers count as a net between two
fingers, and link_spacing.patch takes the spacing checks off the poly links. The tests above catch
both.

The order rule and the refusals of the placement model are tested in tests/test_symmetry.py, with
both back ends where a solver runs:

- Two identical stacks (tests/cases/two_stacks.spice) form one set finger for finger, and so do the
  two branches of a one-hot mux2 with their own pins (two_branches.spice). Stacks one grid step
  apart in width do not, nor do stacks whose inner node is a port in one of them, nor the branches
  of cmos_mux2_x2, and stacks whose sides are written the other way round do.
- A placement of two_stacks and the same placement with the stacks exchanged: the model keeps the
  first and refuses the second, and the router completes the second all the same. The two branches
  of two_branches, exchanged with their data and select pins, are kept and refused in the same way.
- The placement that the landed generator returned for draft_tinv_x3_shared_p in 10 columns is
  refused by the placement model, and the router proves it unsat.
- An N gate alone in its column beside a wide P finger (tests/cases/lone_gate.spice) has no contact
  on the free track in the router's grid, and the placement model refuses one there while it keeps
  the placement otherwise (design review G16).

The planted patches order_rule.patch and narrow_gate_reach.patch take out the order rule and the
narrow fingers around a lone N gate, and these tests catch them.

The allowance and the back ends' bookkeeping are tested on small models and cells:

- tests/cases/stack_join.spice, generated once with the full allowance, gives the least allowance
  that lets it through: its placement models may spend all but the routing share, and the routing
  what is left. That allowance and 1% generates the same cell, and half of what its whole
  placement model spent ends in an error that names the cell, with both back ends. Each run is a
  process of its own, as in the library.
- Four small cells solved four at a time with both back ends are drawn, layer for layer
  (klayout.db), as when each is solved alone.
- The models of one cell share its allowance; z3 charges each model its own steps, not the running
  total of the process (design review G11); a tier of the objective outweighs the whole range of
  the tiers below it; a unit tier at zero closes without an error (G12); floors at or under the
  least give the least, and a floor that is reached saves z3 its proof.
- Twelve more one-line edits from a second random draw (design review G17) are planted patches
  under tests/mutations/, each caught by a short test in tests/test_rules.py,
  tests/test_edits_layout.py, tests/test_benchmark.py, tests/test_characterise.py or
  tests/test_second.py.
- Nine one-line edits that a random draw left uncaught (design review G14) are planted patches,
  each caught by a short test: a port's two landing sites counted over every net, the wire-end rule
  (two edits), the tier weight, the N gate contact of a cut column, the Gat.d check of one band,
  the landing-site clearance (two edits, one of them at exactly M1.b), and the upper bound of an
  integer that starts above zero in the z3 translation.

Metal2 is tested in tests/test_metal2.py and tests/test_layers.py:

- tests/cases/wall_crossing.spice holds two inverters of A between two inverters of B. In the order
  B A A B, B and W must cross the strap of Y. On that fixed placement the routing is unsat on Metal1
  and routes with Metal2, with both back ends, and the drawing keeps Mn.a, Mn.b and V1.b, encloses
  every Via1 in both metals and gives every pin two landing points.
- For Mn.b, V1.b, Mn.d and M1.b (both pads against a diffusion contact on the next track), a fresh
  rule table with the rule set to the gap of the nearest pair keeps the pair, and one grid step more
  refuses it. A model of two jumpers of two nets on one position is solved by both back ends at the
  gap and proven unsat one grid step past it. Mn.a one grid step above the Via1 and its enclosure
  widens the strip to it.
- A pin whose landing points lie under the cell's own Metal2, or next to its Via1, offers none, and a
  landing beside a Metal2 strip is kept at exactly Mn.b and refused one grid step inside it.
- The LEF of the drawn wall_crossing lists its Via1 and Metal2 under OBS and in no pin.
- Every library cell of both back ends draws the same shapes, layer for layer, as the run before
  Metal2 (cmos_tbuf_x4 as at d286cd0), every cell of signoff/shwind.toml has its digests, and moving
  one shape changes the digest of its layer only.

tests/test_layers.py shares its layer reader with the tests of one layout under two hash seeds and
of cells solved side by side. The reader keeps each layer's shapes merged while the layout is open.
Before, it kept regions that only iterated the layout, and those were empty by the time they were
compared (design review G23). The fold cap is tested on
draft_tbuf_x4_one_inverter, whose rows fold to 14 fingers each. An edit
of a random draw of thirty (seed 20261225) that pytest did not catch, ``<=`` to ``<`` where z3's
descent checks that the allowance is spent, would give z3 an rlimit of 0, which z3 reads as no limit.
tests/test_solve.py::test_z3_stops_when_the_allowance_is_spent_to_exactly_zero now catches it, and it
is a planted patch (allowance_spent_exactly), as are fold_row_cap, landing_under_metal2,
undecided_uncharged, metal2_space_edge and layer_reader_lazy with their tests.

Sign-off
--------

The sign-off figures of this section come from one run of ``.ci/run`` on a clean clone of commit
7a4dda6 with an empty HOME, on 2026-12-24, held to two cores of the 8-core host with ``taskset -c
0,1`` and nothing else running. The whole job took 32 minutes, against the 60-minute limit, and 680
pytest cases passed (doc/ci.rst gives each step).

- ``signoff run signoff/shwind.toml`` ended in SIGNOFF OPEN. drc, abutment, lvs, pex, lef,
  original, routed, logic, liberty, arcs, rebuilt and faults passed for all nine cells
  (cmos_nor2_x1, cmos_nor2_x4, cmos_srlatch_x1, cmos_wmlead_x1, cmos_wmunit_x1, cmos_mux2_x2,
  cmos_tinv_x1, cmos_tinv_x2 and cmos_tbuf_x4), and the three faults were caught. spec stands on
  the pending list (the divider benches), and lock was not applicable in the clone, which has no
  locked files beside it.
- ``signoff run signoff/shwind_cpsat.toml --only drc,abutment,lvs,pex,lef,original,logic,faults``
  ended in SIGNOFF PARTIAL, with all eight named checks passing for the same nine cells and the
  three faults caught.

Nothing here is signed off, because only SIGNOFF PASS is.
