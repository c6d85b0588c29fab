Characterisation
================

Every drawn cell has Liberty at the two corners of the specification,
lib/shwind_typ_1p20V_25C.lib and lib/shwind_slow_1p08V_125C.lib: the combinational cells
(cmos_nor2_x1, cmos_nor2_x4, cmos_mux2_x2, cmos_tinv_x1, cmos_tinv_x2 and cmos_tbuf_x4) and the
sequential ones (cmos_srlatch_x1, cmos_wmlead_x1 and cmos_wmunit_x1, section Sequential cells
below). Both files are written by ``shwind characterise`` from ngspice runs on the netlists that
``signoff extract`` writes (C-only extraction, the same netlist that signoff simulates), with the
kit's PSP models of each corner.

The characteriser is the package shwind/characterise/. It reads the output functions from
cells/functions.toml, and a latch where a cell has one, and finds every timing arc from them: for
each input and output, the states of the other inputs in which the input moves the output, with the
sense. A pin whose sense depends
on the side state (the mux select) gets one arc for each sense, with its ``when``. A three-state
output gets an enable and a disable arc from each pin of its ``three_state`` condition.

Runs
----

One ngspice process runs one whole table, that is one arc at one corner over every side state,
slew and load. The points are written out in the deck's control section, each with ``alterparam``
and ``reset``, so the models load once per table. Each process has its own run folder under
build/characterise/ and one thread, and ``--jobs`` sets how many run at once. Pin capacitance,
hidden power and leakage have short runs of their own.

At each point the input is a straight ramp, rail to rail, whose 20 to 80% time is the table's
slew. It rises and falls once, and each output edge has a window long enough to settle at that
load. A run whose output is not within 1% of VDD of its rail at the end of a window fails, as do a
missing crossing, a missing or short data file and a run that ends early. The largest time step is
1/400 of the window, between 1 and 10 ps. Against a fixed 1 ps step it moved no table entry by more
than 1% or 1 ps, and it cut the CPU time by a factor of three.

A point of a combinational arc has two runs. The first starts the input at the level from which its
first edge makes the output rise, and the input rises and falls once; the second starts it at the
other level and makes the first edge only. So the output rises from the operating point, and it
falls both from the operating point and one window after it rose. A rise entry is the rise from the
operating point. A fall entry is the slower of the two falls, each taken from the slowest side
state, and its slew comes with it. The fall's energy is that of the fall from the operating point,
whose supply current before the edge is the leakage. Enable, preset and clear arcs have one run a
point and take only its first edge, from the operating point. In the run of section Sign-off, read
from its data files by a short script outside the tests, the fall one window after a rise was
nowhere slower than the fall from the operating point by 0.001 ps or more. The fall from the
operating point is the slower by 2.1 to 7.8 ps from A0 of cmos_mux2_x2, 0.3 to 3.3 ps from S when
!A0 & A1 and 3.8 to 7.6 ps from S when A0 & !A1 at typical, and by 2.8 to 12.4, 0.6 to 4.7 and 4.9
to 13.4 ps at slow. There the inner node that drives X, as it rises, also charges nodes that float
while the input rests, and a rest lets them leak down. From S when A0 & !A1, at typical, 10 ps and
0.5 fF, the node between the two PMOS pairs stood at 0.19 V after a rest and at 0.46 V 333 ps after
S fell, about one window, and the node between the NMOS of S and of A1 at 0 and 0.59 V (a short
ngspice deck on the extracted netlist, outside the tests). At that point the fall from S is 113.1
ps at typical and 182.3 ps at slow, where the fall one window after a rise gives 105.5 and 168.9
ps. tests/test_settled_edge.py simulates that edge from a rest at both corners beside the committed
Liberty, and the planted edits tests/mutations/second_edge_only and energy_any_edge are each caught
by a named test in tests/test_mutations.py.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - index
     - input slews 10, 20, 40, 80, 160, 320 and 640 ps; loads 0.5, 2, 5, 10, 20, 40 and 80 fF,
       simulated as a capacitor on the output. The slews reach from the LO edges of the benches to
       a slow block net, and the loads from one gate to a phase line with its wiring. A
       three-state output's tables are indexed by that load plus the output's own capacitance
       with the driver off, ``rise_capacitance`` in the rise tables and ``fall_capacitance`` in
       the fall tables, as the kit's are, because OpenSTA adds a driving pin's capacitance to its
       net before it looks a table up. Its ``max_capacitance`` is 80 fF plus the smaller of the
       two.
   * - delay and slew
     - 50% of VDD in and out; output slew from 20 to 80%, as in the kit's libraries. Each table
       entry is the side state and run with the greatest delay at that point, and its slew.
   * - enable
     - the output starts held by its load at the rail opposite the one it is driven to
   * - disable
     - the output is held at VDD/2 by an ideal source, and the driver counts as off when its
       current has fallen to a tenth of its enabled value. The load does not enter, so each row
       repeats one value. It is negative where a slow enable edge turns the driver off before
       the edge reaches 50%. The output has no edge of its own, so the disable arc carries the
       enable arc's transitions, and OpenSTA needs them.
   * - pin capacitance
     - the charge through the pin over a whole rise or fall, over VDD, while the cell switches
       into a load of four times the pin's plain capacitance (design review R5), at a 40 ps
       slew. It is the greatest over the side states in which the pin moves an output.
   * - three-state output capacitance
     - the same charge into the output with the driver off, the greatest over the disabled states
   * - leakage
     - the power of every source at the operating point, for every input state. Inputs that sit at
       VDD feed gate leakage, which is up to a quarter of the total at the typical corner.
   * - energy
     - the supply energy of each output edge from the operating point, less leakage and less the
       charge that the supply put into the load, as an ``internal_power`` table of the output for
       each related pin
   * - hidden power
     - the supply energy of an input edge that moves no output, one value per slew, the mean over
       such side states, on the input pin. Each edge starts from the operating point.

The own capacitance of each three-state output is below, with one stage of each cell timed by
OpenSTA on the committed Liberty beside the extracted cell in ngspice (input at 50 ps, 10 fF on Z,
tests/test_tristate_timing.py). The Liberty came from ``shwind characterise --jobs 6`` of
2026-12-24 on the working tree that followed ab86e63. Every delay agrees within 0.3% and every
slew within 1.7%.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - Z rise / fall (fF)
     - A to Z, OpenSTA (ps)
     - A to Z, ngspice (ps)
     - EN to Z, OpenSTA (ps)
     - EN to Z, ngspice (ps)
   * - cmos_tinv_x1
     - typical
     - 2.85 / 2.60
     - 89.1 / 93.1
     - 89.0 / 93.0
     - 119.7 / 90.4
     - 119.9 / 90.4
   * - cmos_tinv_x2
     - typical
     - 5.48 / 4.98
     - 60.6 / 63.8
     - 60.6 / 63.7
     - 88.0 / 65.1
     - 88.3 / 65.2
   * - cmos_tbuf_x4
     - typical
     - 2.68 / 2.68
     - 86.6 / 88.0
     - 86.5 / 88.1
     - 89.1 / 129.1
     - 89.1 / 129.1
   * - cmos_tinv_x1
     - slow
     - 2.89 / 2.64
     - 131.1 / 143.4
     - 131.1 / 143.4
     - 180.7 / 139.5
     - 180.6 / 139.6
   * - cmos_tinv_x2
     - slow
     - 5.49 / 4.99
     - 86.1 / 94.2
     - 86.1 / 94.1
     - 130.0 / 96.8
     - 129.9 / 96.9
   * - cmos_tbuf_x4
     - slow
     - 2.76 / 2.76
     - 130.5 / 132.3
     - 130.4 / 132.3
     - 135.6 / 198.8
     - 135.7 / 198.7

The ngspice side is a deck of its own with PULSE and PWL sources and ``.meas``
(``stage_figures`` and ``enable_figures`` in shwind/characterise/second.py). An enable edge starts
with Z held by its load at the other rail.

The Verilog models cells/NAME.v are written by ``shwind models`` from the same functions and the
committed typical Liberty. Their specify delays are the tables at 50 ps and 10 fF of external
load, looked up as OpenSTA does. The three-state
cells have the six delays of Verilog, enable for the edges out of z and disable for the edges into
z.

``make lib`` extracts, characterises into build/lib/, copies the two files into lib/ and writes the
Verilog models. CI characterises into build/lib/ only, and signoff's rebuilt check holds the
committed files equal to those it has just made.

Sequential cells
----------------

The latch and the windmill units each hold one bit in a NOR latch. cells/functions.toml states it
as Liberty's latch group with no clock: ``clear`` and ``preset`` (R for the latch's Q; R or RST,
and S, for the lead unit; R, and S or RST, for the plain unit), both levels low where clear and
preset are true together, and the nets of the schematic that hold IQ and IQN (Q and QN of the
latch, E and EN of the units). The output functions read IQ: Q = IQ and QN = IQN for the latch,
Q = !(LO | IQ) for both units. A side state of a sequential cell includes the stored value, and a
run sets the two nets to it with ``.ic`` (``.nodeset`` for leakage).

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - preset and clear arcs
     - a pin of ``clear`` or ``preset`` rises from a state that the inputs hold, and the output
       moves as the stored value does: ``preset`` where the output rises, ``clear`` where it falls,
       as OpenSTA reads them. Only the asserting edge has a table; the release moves nothing.
       The window after that edge is 1 ns plus the load's share, not 300 ps, since the edge goes
       round the latch loop before the output moves.
   * - LO arcs of the units
     - combinational, negative unate, in every side state in which E is low
   * - side states
     - an arc with more than two side states (the units' LO arcs and R arc of cmos_wmunit_x1) is
       first run at the four corners of the grid, and its tables come from the side states that
       are the slowest at one of those points
   * - pulse width
     - the least width, at VDD/2, of a high pulse on a pin of ``clear`` or ``preset`` after which
       both state nets end within a tenth of VDD of the new value, 0.6 ns after the pulse, with
       0.5 fF on every output. The pulse rises at the full slope of its slew, and a pulse shorter
       than its edge stops part way, so its width at VDD/2 is still the one named. ngspice
       searches the excess over the shortest pulse that reaches VDD/2, halving a log interval
       from 0.5 ps to 1 ns nine times, and the reader judges again the last width that set the
       latch and the last that did not, which must lie within 2% or 1 ps. Liberty's
       ``min_pulse_width`` is 1.05 times the greatest over the side states, at slews of 10, 40,
       160 and 640 ps (``rise_constraint``, a high pulse).
   * - recovery and removal
     - of RST against the falling edge of LO, the edge on which Q fires. With S and R low, as in
       the divider's reset, RST is released at 41 times from 200 ps before the edge to 200 ps
       after it, and each run is compared with a release 1 ns before the edge: a release is
       disturbed where Q, E or EN strays from the reference by more than a tenth of VDD at any
       time from 200 ps before the edge on. Recovery is the least lead before the edge from
       which no earlier release is disturbed, removal the least lag after it from which no later
       one is. A sweep with no disturbed release gives 0 for both, which still has OpenSTA time
       the release against the edge.
   * - leakage
     - every input state with every stored value that the inputs hold. A ``when`` names the
       outputs as well, since Liberty cannot name the stored value, and the stored values that
       the pins cannot tell apart (a unit with LO high) share one condition and the mean.
   * - hidden power
     - as for the combinational cells, over the side states in which the latch holds, with no
       other pin clearing or presetting it

OpenSTA's power analysis, which the flow runs after floorplanning, crashed with a segmentation
fault on a latch group with no ``enable``. The Liberty therefore gives each latch ``enable : "0"``
and ``data_in : "0"``, an enable that never opens, which leaves the function as it was; signoff's
logic check reads it so. tests/test_sequential.py runs ``report_power`` on a netlist of every
committed cell at both corners.

The Verilog models are written from the same latch: the state is cleared or preset while either
pin is true, and left unknown where both are released together, which is a race in the cell. Their
specify blocks hold a path for each preset and clear arc (``posedge S => (Q : 1'b0)`` and the
like), ``$width`` of each pulse width and ``$recrem`` of RST against the falling edge of LO, all
read from the typical Liberty at 50 ps and 10 fF.

Figures of the Liberty committed in 4c29111, from ``make lib`` on that tree (ee7ef63 added only the
latches' constant enable; ps, 40 ps input slew, 10 fF; pulse widths at 10, 40, 160 and 640 ps of
slew):

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - set and clear to Q
     - LO to Q rise / fall
     - least pulse width
   * - cmos_srlatch_x1
     - typical
     - S 157, R 96
     - none
     - S 62, 84, 194, 631; R 63, 85, 195, 631
   * - cmos_srlatch_x1
     - slow
     - S 243, R 150
     - none
     - S 101, 122, 233, 678; R 102, 122, 235, 678
   * - cmos_wmlead_x1
     - typical
     - S 262, R 151, RST 157
     - 59 / 42
     - S 90, 100, 199, 633; R 86, 110, 221, 656; RST 90, 116, 227, 664
   * - cmos_wmlead_x1
     - slow
     - S 413, R 239, RST 250
     - 86 / 59
     - S 144, 152, 242, 682; R 138, 163, 273, 729; RST 148, 172, 284, 742
   * - cmos_wmunit_x1
     - typical
     - S 219, R 143, RST 225
     - 59 / 42
     - S 71, 92, 200, 631; R 97, 118, 225, 664; RST 77, 99, 207, 641
   * - cmos_wmunit_x1
     - slow
     - S 346, R 225, RST 357
     - 86 / 59
     - S 115, 136, 244, 688; R 159, 179, 284, 734; RST 127, 147, 257, 702

The lead unit sets E through three PMOS in series (RST, R and EN), which is why its S to Q is the
slowest arc of the three cells. The release sweep of RST found no disturbed release in either unit
at either corner, so recovery and removal are 0. That agrees with the zero-delay reasoning that
tests/test_sequential.py runs on cells/functions.toml: from the divider's reset state, releasing RST
leaves the stored value and Q where RST had put them, at either level of LO, so no release time can
move the cell. The window that the divider needs, a release inside a high half period of LOM
(design reviews S1 and T1), comes from the LO input gates and the lead slice's retimer, not from
these cells, and is the lead slice bench's row.

signoff does not simulate the energy of the latch's Q and QN, and says so in a note. The energy of
one preset and one clear arc of cmos_wmunit_x1 (R and S to Q, from the first side state, 40 ps and
10 fF, typical) is therefore compared with a second simulation of its own (``latch_checks`` in
shwind/characterise/second.py), run by tests/test_second.py within 3%, and the two edges differ by
more than twice that. Run once from a short script outside the tests, on the committed Liberty of
ee7ef63 and all three cells, the second simulation agreed within 0.6%: the latch 7.29 against
7.29 fJ (S to Q) and 7.14 against 7.12 (R to Q), the unit 17.81 against 17.91 and 13.43 against
13.47, the lead 16.64 against 16.60 and 14.06 against 14.09.

tests/test_sequential.py holds the latch reader and its refusals, the arcs of a latch and of a
unit, the state nodes and leakage conditions, the pulse-width reader (a run just inside and just
past a tenth of VDD, a bracket just past 2% and one in the wrong order, missing and garbled runs),
the release sweep (disturbed releases before the edge, after it and on both sides, a disturbance
just inside and just past a tenth of VDD, a sweep disturbed throughout, missing and short runs),
OpenSTA reading the latch, and the Verilog limits. Three planted edits (tests/mutations/
pulse_short_width, release_step_sign and clear_arc_start) are each caught by a named test in
tests/test_mutations.py.

Sign-off
--------

In the CI run of commit ee7ef63 (a clean clone, ``.ci/run`` with an empty HOME, held to CPU 0 and 1),
liberty and arcs passed every item of the eight cells at both corners (96 and 321 items), and
rebuilt held the committed Liberty equal to the rebuilt files. That means OpenSTA and Yosys read
both files without a warning, and the pins, areas, senses and arcs agree with the other views.
Each delay and slew table matched signoff's own ngspice runs within 5% or 2 ps at its grid point
and its sharp bends, and the enable arcs matched from the other rail. For the latch and the units,
signoff also found each pulse width long enough to set the latch and 30% short of it too short.
Pin capacitance, leakage and energy agreed within signoff's factor of 1.35. signoff does not
simulate the disable arcs, the recovery and removal of RST, or the energy of the latch's Q and QN,
and says so in notes; each of these has its own check here (this section and the next).

cmos_tbuf_x4 was characterised with the other eight cells on 2026-12-24 (``signoff extract``,
``shwind characterise --jobs 6``, then the steps of ``make lib`` after its characterisation), on
the working tree just before commit d286cd0, which adds the cell's schematic and function. The GDS
and LEF were those already built from that tree. The Liberty of the other eight cells came out
unchanged. ``signoff run signoff/shwind.toml --only liberty,arcs,logic`` on that tree passed every
item:

.. list-table::
   :header-rows: 1

   * - check
     - items passed, nine cells
     - of them cmos_tbuf_x4
   * - liberty
     - 107 of 107
     - 11
   * - arcs
     - 351 of 351
     - 30
   * - logic
     - 41 of 41
     - 4

That run did not include rebuilt or the drawn checks.

The Liberty committed now, and the Verilog models written from it, came from ``shwind cells
--solver both --jobs 6``, ``signoff extract``, ``shwind characterise --jobs 6`` and the steps of
``make lib`` of 2026-12-24 on the working tree that followed 31c097b. Against the Liberty of
31c097b its delay and slew tables moved in the fall tables of cmos_mux2_x2 alone (section Runs),
apart from changes of 0.02 ps or less in a few fall entries of the NORs and the three-state cells,
and every output fall energy is now the fall's from the operating point. ``signoff run
signoff/shwind.toml --only liberty,arcs,rebuilt,logic`` on that tree passed liberty (107 items),
logic (41) and rebuilt (11), and 310 of the 351 items of arcs. The 41 that failed are the
three-state delay and slew items below.

signoff's arcs check places a table's whole load index on the output as external capacitance, so
for the three-state tables (section Runs) it simulates a heavier load than the table's point and
fails their delay and slew items (41 of the 48 items
in ``signoff run signoff/shwind.toml --only liberty,arcs,rebuilt,logic`` on the tree of the table
above, which passed every other item). Those items stand on signoff/pending as
rows whose reason starts with 'tool:', and the OpenSTA comparison above stands in for them.

Second simulations
------------------

Signoff does not simulate the disable delay, and it compares energy (hidden power too), leakage and
capacitance only within a factor of 1.35. Each of these figures is therefore compared at one point with a second
simulation, an ngspice deck of its own with PULSE sources and ngspice's ``.meas`` in place of our
PWL points and waveform code (shwind/characterise/second.py). tests/test_second.py runs these in
``make check``. It also checks that rise and fall differ by more than twice the bound wherever
they differ at all, so that a swapped edge would fail. The table of the second simulations in
doc/characterisation_figures.rst came from ``make compare`` on the working tree that became commit
7320d6f, and the compare run of section Kit cells gave the same table but for the fall energy of
cmos_nor2_x1, now the fall's from the operating point: -0.147 fJ in the Liberty against -0.148 fJ
in the second simulation, where the fall one window after a rise had given -0.160 fJ. In it the
three-state cell of the second simulations is cmos_tinv_x2, and every figure was within its
bound (energy and hidden power 3% of the rise and fall sum, leakage 1%, capacitance 2%, disable
delay 3%). The output capacitance of cmos_tinv_x2 with its driver off is 5.48 fF rising and
4.98 fF falling in both, and tests/test_second.py also runs the output capacitance and disable
delay of cmos_tinv_x1 against the second simulation.

The waveform measurements, the function reader, the Liberty reader and the Verilog writer have
unit tests in tests/test_characterise.py and tests/test_liberty.py, among them a Liberty of one arc
from our template that OpenSTA reads back without a warning. Five planted edits
(tests/mutations/slew_thresholds, crossing_share, turn_off_share, lookup_axes and
verilog_turn_off) are each caught by a named test in tests/test_mutations.py.

Two cases were found on the way, and both are now in the definitions above. First, with the load
charged to within 2% of the rail, taking the whole CV2 off the supply energy left the rise energy
of cmos_nor2_x1 3% low. The characteriser now takes off only the charge that the load received.
Second, the energy of a rise depends on how long the cell rested before it. For cmos_nor2_x1 a
rise from the operating point needs 0.17 fJ (3%) more than a rise 2 ns after a fall, because the
node between the series PMOS has not yet leaked down. The tables take the edge from the operating
point, as signoff does.

Between grid points
-------------------

Signoff judges a cell library's tables at grid points. ``make compare`` also simulates every table
of our cells at the geometric middle of each pair of neighbouring slews and loads, and compares it
with the Liberty's bilinear value. In ``make compare`` on the working tree that became commit
7320d6f, the worst point of every arc of the five combinational cells at both corners was inside
5% or 2 ps. The worst was the enable fall of cmos_tinv_x1 at 453 ps and 1 fF, typical corner
(92.9 ps in the table against 97.0 ps), at 0.84 of the tolerance, and that of cmos_tinv_x2 at the
same point was at 0.73. Most of the worst points lie between the two slowest slews.

The compare run of section Kit cells gave the same rows for those five cells but cmos_mux2_x2,
whose worst points moved by 0.02 of the tolerance or less, with its falls from the operating point.
The worst points of cmos_tbuf_x4 are at 0.32 (A to Z) and 0.37 (enable) of the tolerance at typical,
and 0.32 and 0.33 at slow. That run was the first to judge the sequential cells, because
``make compare`` had stopped on their preset and clear arcs since 4c29111. Those arcs have a rise
or a fall table only, and ``between_points`` in shwind/characterise/compare.py now judges the tables
that each arc has (tests/test_second.py). Two clear arcs of cmos_srlatch_x1 are outside the
tolerance at typical, both in fall_transition at 113 ps and 7.1 fF:

.. list-table::
   :header-rows: 1

   * - arc
     - Liberty (ps)
     - ngspice (ps)
     - score
   * - S to QN (clear)
     - 84.1
     - 77.6
     - 1.69
   * - R to Q (clear)
     - 85.0
     - 78.3
     - 1.73

At slow the same arcs are at 0.88 and 0.93, and every other arc of the sequential cells at either
corner is at 0.66 or less. The latch's fall transition bends sharply between the slews of 80 and
160 ps at loads of 5 to 10 fF. signoff's arcs check passed these tables at its own points. We have
not changed the grid for it.

Kit cells
---------

The same characteriser was run on the kit's extracted sg13g2_nor2_1, sg13g2_nor2_2, sg13g2_mux2_1,
sg13g2_einvn_2, sg13g2_ebufn_2 and sg13g2_ebufn_4 at one grid point of the kit's own tables (the
second slew, 96.6 ps, and the second load), beside the kit's Liberty. The tables are in
doc/characterisation_figures.rst, from our compare run of 2026-12-24 on the working tree that
followed 31c097b, with the Liberty of section Sign-off. It ran ``signoff extract`` on the six kit
cells and then ``python -m shwind.characterise.compare --jobs 6``, which is ``make compare``
without its extract of our cells. The kit tables are those of the compare runs of 7320d6f and of
the commit after d286cd0 (and, for the first five cells, of 55d72bc, eda6d75, 2533f6d and e8f4a6a),
except the falls of sg13g2_mux2_1, which now come from the slower of its two falls as ours do
(section Runs): its falling delays came 0.1 to 1.1 points of the percentage nearer the kit's
Liberty, and its falling slews moved by up to 3.2 points, nearer but for two that moved 0.1 points
away. At both corners rising delays agree within 9% and rising slews within 7%. Falling delays are
faster than the kit's Liberty by up to 14% (the NORs by 10 to 14%), and falling slews of the NORs
by up to 19%. The enable fall of sg13g2_ebufn_2
is 30% faster at typical and 35% at slow, and that of sg13g2_ebufn_4 30% and 34%. We found no
reason in our setup for either gap (the thresholds, the ramp and the load are as the kit's Liberty
states them), and it is reported as it is, not tuned. sg13g2_einvn_2 has no enable arc for a
falling output in the kit's Liberty, so only its rise is compared. Disable arcs are not compared,
because the kit's disable tables are flat in load and copy their delays into their transitions.

At 50 ps and 10 fF, typical corner (the partner table of the same file and run):

- cmos_nor2_x1 takes the area of sg13g2_nor2_1 and is balanced, at 91 / 93 ps from A against the
  kit's 102 / 56 ps (rise / fall). Its NMOS are 0.35 um against the kit's 0.74 um, and its PMOS
  width comes from the PMOS ratio study (doc/sizing.rst).
- cmos_nor2_x4 is faster than sg13g2_nor2_2 (51 / 54 ps against 73 / 44 ps) in 1.67 times the area.
- cmos_mux2_x2 is slower than sg13g2_mux2_1 from A0 to a rising X (141 against 117 ps) and from S
  when A0 & !A1 (171 against 161 ps), although its name gives it twice the drive (design review C5).
  Its worst arc (171.6 ps) is still faster than the kit cell's worst (184.3 ps).
- cmos_tinv_x1 has half the drive of sg13g2_einvn_2 and two thirds of its area, and it is slower
  (89 / 93 ps against 63 / 52 ps from A).
- cmos_tinv_x2 takes 1.11 times the area of sg13g2_einvn_2 (18.14 against 16.33 um2). From A it
  rises and falls in 61 / 64 ps against the kit's 63 / 52 ps. On the enable path, which the phases
  steer, it is 88 / 65 ps against 66 / 95 ps: our rise is the slower edge, because the enable
  reaches the pull-up through the inverter, and the kit's fall is. The worst edge is 0.93 of the
  kit's at typical (88 against 95 ps) and at slow (130 against 140 ps). It draws 5.1 fJ per enable
  transition against 13.0 fJ.
- cmos_tbuf_x4 takes the area of sg13g2_ebufn_2 (18.14 um2) and two thirds of that of
  sg13g2_ebufn_4 (27.22 um2). From A it is faster than both, at 87 / 88 ps against 99 / 95 ps and
  98 / 104 ps, for 10.3 fJ per transition against 9.2 and 16.8 fJ. Its enable fall is the slowest
  edge, at 129 ps against 87 and 90 ps, and its enable rise takes 89 ps against 68 and 55 ps. The
  enable reaches the output NMOS through the enable inverter and the NOR, whose two PMOS are in
  series. Its worst edge is 1.30 times that of sg13g2_ebufn_2 at typical (129 against 99 ps) and
  1.35 times at slow (199 against 147 ps). It draws 8.5 fJ per enable transition against 15.7 and
  29.2 fJ.

.. list-table::
   :header-rows: 1

   * - corner
     - arc
     - cmos_tbuf_x4 rise / fall (ps)
     - sg13g2_ebufn_2 rise / fall (ps)
     - sg13g2_ebufn_4 rise / fall (ps)
   * - typical
     - A to Z
     - 86.5 / 88.1
     - 99.2 / 95.3
     - 98.3 / 104.1
   * - typical
     - enable
     - 89.2 / 129.1
     - 67.9 / 86.7
     - 54.8 / 89.6
   * - slow
     - A to Z
     - 130.4 / 132.3
     - 146.7 / 140.2
     - 145.9 / 152.9
   * - slow
     - enable
     - 135.7 / 198.7
     - 98.8 / 128.0
     - 78.7 / 131.9

Cost
----

In the CI run of ee7ef63, held to two cores, the characterise step (``signoff extract`` and
``shwind characterise --jobs 2``) took 549 s for the eight cells at both corners, against the
plan's 7 minutes for extraction and characterisation (``shwind_plan:ci:characterise_time``). The
five combinational cells took 144 s in the run of 062dc5d. By the run times that the characteriser
prints, the sequential cells' arc tables took 377 s of CPU, their pulse-width searches 201 s,
their hidden power 90 s and their release sweeps 45 s.
cmos_tbuf_x4 added 75 s of CPU at the two corners by the printed run times of the characterisation
of 2026-12-24 (section Sign-off), which took 249 s of wall time for the nine cells with six jobs at
once. The two-core CI run of 7a4dda6 extracted and characterised the nine cells in 593 s, against
the plan's 7 minutes (doc/ci.rst). The run from the other level at each point of a combinational
arc (section Runs) adds 17% of CPU: the characterisation of the nine cells took 1441 s of CPU
against 1228 s without it, two runs of ``shwind characterise --jobs 4`` side by side on one host on
2026-12-24, one on the working tree that followed 31c097b and one on 31c097b.

Known weaknesses
----------------

- The pulse widths are taken with 0.5 fF on every output. The latch's Q and QN are its storage
  nodes, so a heavier load on them lengthens the least pulse, and Liberty's ``min_pulse_width``
  has no load index to say so.
- The tables of a cell with two outputs are taken with 0.5 fF on the other output. The latch's
  preset arcs (S to Q, R to QN) pass through that output, since Q rises only after QN has fallen
  and QN only after Q has fallen, so a load on it makes them slower than the tables.
- The recovery and removal of RST are 0 because the cell alone is never disturbed by the release.
  They do not hold the divider's release window, which belongs to the LO input gates and the lead
  slice's retimer (``shwind_plan:slice:retimer``, ``shwind_plan:bench:lead_margin``).
- An arc whose side states were screened takes its tables from the side states that are slowest
  at the grid's four corners. A side state that is slowest only between them is missed by what
  separates it from those, which signoff's arcs check bounds at its own points.
- The hidden power of a latch's pins is taken only where the latch holds; an edge that releases a
  pin after it set the latch is in no table.
- Over a whole edge, the charge into a pin is the same for rise and fall, so rise_capacitance and
  fall_capacitance agree within 0.1%, and the fanout-of-four load moves them by less than 1%. The
  Miller charge is in both, because the window holds the whole switching of the output. Whether
  that closes the ring error of design review R5 is for the ring benches, which are not built.
- The energy tables are from the edge after the operating point, and a cell switching at speed
  draws a little less (3% for cmos_nor2_x1). Hidden power starts from the operating point too. An
  inner node that leaked down during a long rest is recharged there, and at speed it would not be.
- The disable delay is a definition of ours, which signoff does not simulate. The second
  simulation shows that the code computes what the definition says, not that the definition fits
  a bus.
- Only the typical and slow corners are characterised. The five-corner Liberty of make corners is
  on the pending list.
- The table index is one grid for every cell, chosen for the benches and a small block, not from a
  search for sharp bends. Signoff's arcs check found none out of tolerance. Between the grid
  points bilinear interpolation stays inside signoff's tolerance for a grid point, except in the
  fall transitions of the latch's two clear arcs at typical (section Between grid points).
