Cells
=====

Each cell's schematic (cells/NAME.spice) is written directly and is the netlist that LVS compares
against. Its Verilog model (cells/NAME.v) has the same ports in the same order, without VDD and
VSS. The port order below is that of the schematic. Widths and areas are in the README's table and
in doc/generation.rst. Sizes are per device; the generator folds a device wider than its band into
equal fingers.

cmos_nor2_x1, cmos_nor2_x4
--------------------------

Ports A B Y VDD VSS. Y = !(A | B). Each input has one NMOS to VSS and one PMOS of the series pull-up.
The x1 cell has Wn = 0.35 um and Wp = 1.24 um (ratio 3.54), and the x4 cell four times both. The
PMOS width comes from the PMOS ratio study of doc/sizing.rst: the hand rule gives 3.79 for one
switching input, and into a fanout of four of itself on the extracted layouts the x1's rise and fall
cross at 3.48 and agree within 1.0% at 3.54, the best point of the sweep and the whole P band.

cmos_srlatch_x1
---------------

Ports S R Q QN VDD VSS. Two cross-coupled NORs with Wn = 0.35 um and Wp = 1.19 um, the NOR2 x1
sizes before the sizing study (the latch loop study sizes the latches): Q = !(R | QN), QN = !(S | Q). In
each series pull-up the cross-coupled input is next to the output and the outer input next to VDD.

cmos_wmlead_x1, cmos_wmunit_x1
------------------------------

Ports LO S R RST Q VDD VSS. A NOR latch holds the enable E, and the output NOR gives
Q = !(LO | E). S (the next phase) sets E and disarms the unit, R (the previous phase) resets it and
arms it. The two cells differ only in where RST enters, as design review R1 says:

- cmos_wmlead_x1: E = !(R | EN | RST), EN = !(S | E). RST forces E low, so the lead unit is armed.
- cmos_wmunit_x1: E = !(R | EN), EN = !(S | E | RST). RST forces EN low, so the unit is disarmed
  while R is low, which the divider's held LO lines ensure during reset.

The latch NORs have Wn = 0.35 um and Wp = 1.19 um, the NOR2 x1 sizes before the sizing study; the
latch loop study sizes them for the divider's rate. The third input adds a third series
PMOS, placed next to VDD because RST is static while the divider runs, so the NOR that takes RST
pulls up through three devices. Its cost in speed is for the latch loop study to measure
(``shwind_plan:study:latch_loop``).

The output NOR has a weaker pull-up than the library NOR, so that its rise trails its fall (design
review R3). Its LO input has Wn = 1.12 um and Wp = 2.24 um (two fingers of 0.56 and 1.12 um), and
its E input the same PMOS but a single 0.56 um NMOS, because E only rises while LO already holds Q
low, so that NMOS never times an edge. LO is the PMOS next to Q.

The pull-up width is set by the phase gap study of doc/sizing.rst, on two extracted units with E
held low on complementary ideal LO edges, 10 fF on each Q: at 2.24 um the gap at 0.45 V is 3.6 ps at
3 GHz typical and 11.5 ps at 2 GHz slow, and the duty at VDD/2 22.2% at both. The earlier 2.38 um,
chosen from a schematic-level probe of the output NOR alone (``make probe-gap``,
benches/run_probe_output_nor.sh, which gave 5.2 and 8.7 ps), gave only 1.6 ps typical once
extracted (design review C7). The figures are single units with ideal LO; the divider benches
measure the gap in place (``shwind_plan:bench:divider_cmos``).

cmos_mux2_x2
------------

Ports A0 A1 S X VDD VSS. X = S ? A1 : A0. An AND-OR-invert of the data with S and its complement
SN drives an output inverter. In the pull-down, S and SN are the devices next to the inner output
node, and in the pull-up S is next to it, so a select edge with A0 low and A1 high (the fmax
fixture) reaches X through two stages and moves no internal stack node first. The select inverter
(Wn = 0.35 um, Wp = 0.56 um) drives the SN devices at a fanout of about two, so the hand-over
between the branches trails S by one small inverter. Each branch device is 0.56 um N and 1.12 um P,
twice a single-input gate's, so that the two-high stacks drive the output inverter (0.70 um N in
two fingers, 1.19 um P: twice the drive of cmos_nor2_x1) at a fanout of about two.

cmos_tinv_x1
------------

Ports A EN Z VDD VSS. Z = !A while EN is high, else high impedance. An inverter makes ENB, and the
output stack has EN and ENB next to the supplies and A next to Z, one finger a device (0.56 um N,
1.19 um P). This is the x1 drive of the plan's drive rule.

cmos_tinv_x2
------------

Ports A EN Z VDD VSS, the function of cmos_tinv_x1. The output is two x1 stacks side by side on Z,
each N and each P stack on an inner node of its own (mn0, mn1, mp0, mp1), so that no Metal1 has to
join two N regions of one inner node (design review G10). The enable inverter drives both P stacks
and is written as two x1 inverters in parallel (0.35 um N, 0.56 um P each), so its drive scales with
the stacks (design review V3). The two parallel inverters fold into two equal fingers a row; one
inverter of 0.70 um N and 1.12 um P would fold its PMOS into three narrow fingers, because the
folding matches the finger counts of a gate net across the rows.

cmos_tbuf_x4
------------

Ports A EN Z VDD VSS. Z = A while EN is high, else high impedance. A NAND of A and EN drives the gate
PG of one output PMOS, and a NOR of A and ENB drives the gate NG of one output NMOS, where ENB comes
from an enable inverter. While EN is low, PG is high and NG low, so both output devices are off.

.. list-table::
   :header-rows: 1

   * - devices
     - N (um)
     - P (um)
   * - enable inverter, EN to ENB
     - 0.35
     - 0.56
   * - NAND of A and EN, to PG
     - 0.56 each, in series
     - 0.56 each, in parallel
   * - NOR of A and ENB, to NG
     - 0.35 each, in parallel
     - 1.19 each, in series
   * - output devices on Z
     - 1.12
     - 2.38

The drive is that of four x1 stacks. The x1 stack of cmos_tinv_x1 is two 0.56 um NMOS and two
1.19 um PMOS in series, which conduct about as one device of half the width, so four of them are
one 1.12 um NMOS and one 2.38 um PMOS. The NAND's series NMOS and the NOR's series PMOS take the x1
stack widths, and the rest take the x1 minimum.

We drew the cell at that drive in two forms and kept the smaller one:

- The four-stack form (tests/cases/draft_tbuf_x4.spice), four x1 output stacks on their own inner
  nodes with four x1 input and four x1 enable inverters, has 32 fingers. It does not generate within
  the allowance of one cell, with Metal2 either (design review G22). Outside the flow CP-SAT placed
  and routed it in 18 columns (10.08 um), 1.39 times sg13g2_ebufn_4.
- The predriver form of design review G9 (this cell, and the identical draft
  tests/cases/draft_tbuf_x4_predriver.spice) has 14 fingers. Metal1 and poly alone route it in no
  count up to 9 columns and leave 10 undecided, and with four Metal2 jumpers it draws in 8 columns
  (4.80 um, 18.14 um2) with both back ends. That is the area of sg13g2_ebufn_2 and 0.67 of
  sg13g2_ebufn_4 (27.22 um2).

The predriver form is slower from the enable to Z, because the enable passes a gate before it reaches
the output devices, and it overshoots VDD in the fmax fixture below (6.8% of VDD at both points,
against a limit of 10%). In that fixture the predriver outputs of the copy that turns on and the copy
that turns off rise together at the hand-over and lift Z through the output devices' gate-drain
capacitance, while the four-stack form holds static gates on Z.

.. list-table:: Extracted cells at 50 ps and 10 fF, rise / fall delay (ps) and energy (fJ)
   :header-rows: 1

   * - corner, arc
     - cmos_tbuf_x4, 18.14 um2
     - sg13g2_ebufn_2, 18.14 um2
     - sg13g2_ebufn_4, 27.22 um2
   * - typical, A to Z
     - 86.5 / 88.1, 10.31
     - 99.2 / 95.3, 9.22
     - 98.3 / 104.1, 16.78
   * - typical, enable
     - 89.2 / 129.1, 8.53
     - 67.9 / 86.7, 15.74
     - 54.8 / 89.6, 29.20
   * - slow, A to Z
     - 130.4 / 132.3, 8.42
     - 146.7 / 140.2, 7.48
     - 145.9 / 152.9, 13.48
   * - slow, enable
     - 135.7 / 198.7, 6.92
     - 98.8 / 128.0, 12.37
     - 78.7 / 131.9, 22.93

The figures come from our characteriser on the extracted cells in the compare run of 2026-12-24 named
in doc/characterisation.rst (doc/characterisation_figures.rst holds the tables). From A it is faster
than both kit cells. From the enable it is the slowest of the three, and its enable fall is 1.49
times that of sg13g2_ebufn_2 at typical: the enable passes the x1 inverter and then the NOR's two
series PMOS before NG rises. It draws about half the energy per enable edge of sg13g2_ebufn_2.

Enable path at schematic level
------------------------------

We timed both tri-state schematics before generation in the fmax fixture of shwind/bench/fmax.py,
because a cell with both A and EN on the LO floats for half of each cycle (design review R6). Two
copies of the cell drive one 10 fF node. One has its enable on LOP and its data tied to one rail,
the other has its enable on LOM and its data tied to the other rail. The kit's partners are enabled
by TE_B low, so their copies take the opposite phase. The LO is ideal and differential, with edges
of one ninth of the period from rail to rail as in the output NOR probe, and the last four of eight
LO periods are judged against the fmax criterion (high above 90% and low below 10% of VDD, a flat
top above 90% for at least 20% of the time above VDD/2, no overshoot past 10% of VDD).

.. list-table:: Least flat top of the four judged cycles, in % of the time above VDD/2 (pass at 20)
   :header-rows: 1

   * - schematic
     - 2 GHz LO, slow
     - 3 GHz LO, typical
   * - cmos_tinv_x2, two x1 enable inverters
     - 22.0 (pass)
     - 24.1 (pass)
   * - the same with one x1 enable inverter (0.35/0.56 um)
     - 10.3 (fail)
     - 14.1 (fail)
   * - draft_tbuf_x4, four x1 enable inverters
     - 37.9 (pass)
     - 40.4 (pass)
   * - the same with one x1 enable inverter
     - 4.7 (fail)
     - 14.6 (fail)
   * - the same with one 0.56/1.12 um enable inverter
     - 24.4 (pass)
     - 28.4 (pass)
   * - cmos_tbuf_x4, predriver form
     - 68.1 (pass)
     - 69.3 (pass)
   * - the same with every predriver device at the x1 minimum (0.35/0.56 um)
     - 63.9 (pass)
     - 65.8 (pass)
   * - sg13g2_einvn_2
     - 46.4 (pass)
     - 47.6 (pass)
   * - sg13g2_ebufn_2
     - 41.4 (pass)
     - 42.8 (pass)
   * - sg13g2_ebufn_4
     - 59.5 (pass)
     - 60.0 (pass)

The figures come from ngspice 45 runs of ``python -m shwind.bench.fmax`` on 2026-12-23 at
schematic level, with the kit's SPICE netlists for its cells, and the two predriver rows from runs of
2026-12-24 on the schematic of cmos_tbuf_x4 and a variant of it. Both predriver rows overshoot VDD by
6.8 to 7.6% of VDD, which the criterion allows up to 10%. The cell's Z crosses VDD/2 94 to 117 ps after
the LO edge at 3 GHz typical and 150 to 188 ps at 2 GHz slow, the minimum predriver's 108 to 137 and
174 to 219 ps, and draft_tbuf_x4's 71 to 85 and 115 to 135 ps. We kept the wider predriver for that
delay. These delays come from the judged cycles' waveforms, read by a short script outside the
project. At 2.5 GHz slow and 4 GHz typical the minimum predriver still passes (flat
tops of 57.9 and 58.6%), while draft_tbuf_x4 fails both on its flat top (19.6 and 15.4%). With the x1 enable inverter
cmos_tinv_x2 also stayed at 91.8% of VDD at 2 GHz slow. The review's figures for the same case
(91.9% and a 12% flat top) agree within 2 points. Our outputs rise later than they fall in this
fixture (cmos_tinv_x2 at 2 GHz slow: 147 ps rise, 128 ps fall), and the kit's fall later than they
rise (sg13g2_einvn_2: 116 ps rise, 137 ps fall). Our enable reaches the pull-up through the
inverter and the kit's reaches the pull-down through theirs, which fits, but no run was made to
show that this is the cause. These runs leave out wiring and the load that the larger enable inverters put on the LO, so
the extracted fmax benches (``shwind_plan:bench:fmax_cmos_tinv_x2``) are expected to show less
margin.
