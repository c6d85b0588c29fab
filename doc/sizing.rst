Sizing studies
==============

The studies of the plan's section Sizing studies that need only the CMOS leaf cells: the NOR2 PMOS
ratio, the edge time against drive, and the phase gap of the windmill unit's output NOR. Each runs on
layouts that our generator drew and signoff extracted, never on schematics. The latch loop study needs
the extracted divider and the SCL part of the impedance scaling needs the SCL cells; both stay on the
pending list.

How it runs
-----------

``make sizing`` runs shwind/bench/sizing.py in three steps:

1. It writes the study cells into build/sizing/cells from the library's own schematics: cmos_nor2_x1
   and cmos_nor2_x4 at several PMOS widths, cmos_nor2_x1 at 1, 2, 4 and 8 times its widths, the
   tri-state inverter as 1, 2, 4 and 8 x1 stacks with as many x1 enable inverters, and
   cmos_wmunit_x1 with weaker output pull-ups. It generates them with CP-SAT. A cell that does not
   generate is written down with its error and the others go on.
2. ``signoff extract signoff/sizing.toml`` extracts the ones that were generated. That configuration
   only lists the study cells for extraction; nothing in it is signed off.
3. One ngspice process a bench, each in its own folder under build/sizing/runs, on the extracted
   netlists. The tables go into doc/sizing_figures.rst and the plots into doc/sizing_ratio.png and
   doc/sizing_scaling.png, all written by the target.

The benches:

- **Fanout of four.** A copy of the cell shapes an ideal input edge and drives the cell under test,
  which drives input A of four more copies. B is held low, so one input switches. 50% delays, typical
  corner.
- **Edges into 10 fF.** An ideal ramp of 40 ps from 20 to 80% on A (B low, or EN high), 10 fF on the
  output, 20 to 80% rise and fall at both corners. 40 ps is a slew of the Liberty grid, so that the
  bench can be held against our Liberty at one point.
- **Phase gap.** Two units with R high and S and RST low, so that E is low and Q is the NOR of LO
  alone, on complementary ideal LO edges of one ninth of the period, 10 fF on each Q, at the binding
  rate of each corner (3 GHz typical, 2 GHz slow). Where LOP rises, one Q falls and the other rises,
  as two neighbouring phases do in the divider. The gap is the rise less the fall at 0.45 V, and at
  VDD/2, where the duty is 25% less the gap over twice the LO period.

With six jobs on this machine, after the library had been extracted, the run of doc/sizing_figures.rst
took 449 s to generate, 3 s to extract and 18 s to simulate. Most of the generation time goes to
sz_nor2_f8 and to the three cells that spend their allowance without an answer.

Hand calculation of the PMOS ratio
----------------------------------

With one input switching, the NOR2 pulls down through one NMOS of width Wn and pulls up through two
PMOS of width Wp in series. Writing each device as a resistance inversely proportional to its width,
with R_n and R_p for 1 um devices, the edges balance when 2 R_p / Wp = R_n / Wn, that is

    Wp / Wn = 2 R_p / R_n = 2 I_n / I_p

where I_n and I_p are the on-currents of 1 um devices. The study takes them from one operating point
of the kit's lv models at the typical corner, gate and drain at VDD: 401 and 212 uA (the run named in
doc/sizing_figures.rst), so an inverter balances at 1.89, and each series PMOS of the NOR2 at
2 x 401 / 212 = 3.79. The plan's figure is 2 x 1.9 = 3.7.

Corrected from simulation
-------------------------

The sweep into a fanout of four puts the crossing of rise and fall at Wp/Wn = 3.48 for the x1 (Wp =
1.22 um), 8% under the hand ratio, because a wider PMOS also loads the four copies and slows the fall
that it does not drive. The x4 sweep does not cross within its widths; its best point is the widest.
The cells take the sweep's best points: each PMOS of cmos_nor2_x1 is now 1.24 um (was 1.19) and of
cmos_nor2_x4 4.96 um (was 4.76), four times the x1, so that the x4 keeps four times the x1 widths in
every device. 1.24 um is the whole P band, so the x1 keeps one finger a device and its 2 columns.
At the earlier sizes rise and fall already agreed within the study's 5% (1.1% and 3.0%), so the
change is small; the tables are in doc/sizing_figures.rst.

The study compares the hand ratio with the simulated one and fails unless they agree within a factor
of 1.4 either way, which catches a factor of two. As a second simulation of the edge bench,
sz_nor2_f1, which is cmos_nor2_x1's schematic under another name, is held against the typical Liberty
of cmos_nor2_x1 at the same slew and load; each edge must agree within 5%.

Edges against drive
-------------------

Into a fixed 10 fF, NOR2 edges keep shortening up to 8 times the x1 widths at both corners: the step
from 4 to 8 still buys 26 to 32% of the edge time, so the curve has not flattened and the sweep
has no knee. 10 fF is larger than the output capacitance even of the x8, so parasitic capacitance
does not yet dominate within the sweep. The named drives of the plan (x1, x4) stay; the figures show
what each step buys.

The tri-state inverter generates at 1 and 2 stacks only. At 4 and 8 stacks neither CP-SAT nor, from
the earlier drafts, z3 finds a placement within the allowance of one cell, for the reasons of design
review G15. Its curve has two points and no knee, and the missing points stay on the pending list.

Each cell's worst arc beside its partner
---------------------------------------

The worst arc of each combinational cell against the worst arc of its kit partner, at 50 ps and
10 fF, from ``make compare`` on the working tree that became commit 7320d6f, with the resized NOR2
cells (doc/characterisation_figures.rst). The windmill units have no single kit partner, and
``make compare`` compares the combinational cells only, so they have no row here; their Liberty
figures are in doc/characterisation.rst:

.. list-table::
   :header-rows: 1

   * - cell
     - partner
     - our worst arc, typical / slow (ps)
     - partner's worst arc, typical / slow (ps)
   * - cmos_nor2_x1 (resized)
     - sg13g2_nor2_1
     - 92.5 / 142.7 (A, fall)
     - 101.9 / 152.4 (A, rise)
   * - cmos_nor2_x4 (resized)
     - sg13g2_nor2_2
     - 53.9 / 77.0 (A, fall)
     - 73.1 / 106.5 (A, rise)
   * - cmos_mux2_x2
     - sg13g2_mux2_1
     - 171.6 / 266.6 (S rising X, A0 high)
     - 182.7 / 282.9 (S falling X, A0 high)
   * - cmos_tinv_x2
     - sg13g2_einvn_2
     - 88.3 / 129.9 (enable, rise)
     - 94.5 / 140.4 (enable, fall)
   * - cmos_tbuf_x4
     - sg13g2_ebufn_4
     - not drawn
     - 104.1 / 152.9

Every drawn cell is no slower than its partner on its worst arc. The mux and the tri-state
inverter were already, so neither is resized. Arc by arc, cmos_mux2_x2 is still slower than sg13g2_mux2_1 from A0 to a rising X (141.1
against 116.8 ps typical, design review C5), and the enable of cmos_tinv_x2 rises 1.35 times slower
than it falls (88.3 against 65.2 ps); neither is a worst arc, and both are left for the fmax studies
of those cells. cmos_tbuf_x4 is not drawn (design review G15).

Phase gap
---------

With the output NOR PMOS at 2.38 um each, as the unit was drawn before this study (sz_wmunit_p238),
the gap at 0.45 V is 1.6 ps at the typical corner, below the plan's 3 ps (design review C7), and
8.1 ps at the slow corner. The unit and the lead now take 2.24 um, the widest pull-up of the sweep
that meets the gap and the duty at both corners: the library's cmos_wmunit_x1 gives 3.6 and 11.5 ps,
with the duty at VDD/2 at 22.2% at both corners. 2.10 and 1.96 um give more gap and less duty. The
margin at the typical corner is 0.6 ps. The lead's output NOR is
the same circuit, but only the unit was measured. A pull-up of 1.82 um did not generate within the
allowance. The table of the run is in doc/sizing_figures.rst; these are single units with ideal LO,
and the divider benches will measure the gap in place. The start-up preview of doc/divider.rst, four
extracted units with ideal wiring, already shows the gap in place changing with the LO rate: 11.4 ps
at 2.5 GHz typical, 1.9 ps at 1.5 GHz and -0.06 ps at 1.0 GHz, because slower LO edges move the
two NORs' switching points apart in time.

Figures
-------

.. image:: sizing_ratio.png

.. image:: sizing_scaling.png

.. include:: sizing_figures.rst
