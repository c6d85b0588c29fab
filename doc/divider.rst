Divider measurements
====================

Every divider bench writes the LO and the four phases with ngspice's wrdata into divider.txt, and
shwind/bench/divider.py reads it. A run is 24 LO periods long, and every figure is taken over the
last 16.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ratio_error_pct
     - the worst phase's rate against half the LO rate, from its rises through VDD/2
   * - duty_min_pct, duty_max_pct
     - the least and greatest share of its period that a phase spends above VDD/2, over whole phase
       periods
   * - gap_ps
     - the least time from the fall of one phase through 0.45 V to the rise of the next on the same
       LO edge, negative where the two overlap

Duty and gap are printed only when every phase runs within 0.5% of half the LO rate and the phases
fire singly, their rises through VDD/2 following Q0, Q1, Q2, Q3 with none closer to the previous one
than a quarter of an LO period. A divider in its wrong mode, with opposite phases together at 50%
duty, therefore prints only its rate error and fails every duty and gap row (design review S3). A
divider whose Q0 has not risen through VDD/2 within 8 LO periods fails, as does a run that ends
before its 24 periods or a waveform file that is missing or garbled. tests/test_divider.py covers
each of these with waveforms written in the test.

Windmill of kit cells
---------------------

The bar for our divider is the same circuit built from the kit's cells (``make windmill``,
shwind/bench/windmill.py). Each unit has sg13g2_nor2_1 latches, sg13g2_nor3_1 where RST enters
(the NOR that drives E in the lead unit, the one that drives EN in the other three) and an
sg13g2_nor2_2 output gate, with 10 fF on each phase. The kit cells are the netlists that
``signoff extract`` writes from the kit's layouts, with no wiring between them. LOP and LOM are ideal,
with edges of one ninth of the LO period. Ideal LO input gates hold both internal LO lines high
while RST is high, and RST falls 5 ps after the end of the rising edge of LOM in the third LO
period. Each rate from 1.0 to 3.5 GHz in 0.1 GHz steps is a run of its own at each corner, and a rate
holds when every divider row of the specification (rate error at most 0.5%, duty from 20 to 27%,
gap at least 0) holds.

In the run of 2026-12-23 on the working tree that became commit c8663ef (52 runs, 84 s on six
threads):

.. list-table::
   :header-rows: 1

   * - corner
     - highest LO rate that holds
     - what fails above it
   * - typ_1p20V_25C
     - 2.4 GHz (duty 20.0 to 20.4%, gap 17.5 ps)
     - the least duty, 19.6% at 2.5 GHz; from 2.8 GHz the phases no longer run at half the LO rate
   * - slow_1p08V_125C
     - 1.5 GHz (duty 20.3 to 20.7%, gap 35.7 ps)
     - the least duty, 19.6% at 1.6 GHz; from 1.8 GHz the rate

Every rate below these holds as well. The plan's figures for the same windmill, from schematic-level
runs of the kit's SPICE netlists, are about 2.2 GHz typical and 1.5 GHz slow; the extracted cells
agree at the slow corner and reach 0.2 GHz further at the typical one.

Start-up preview
----------------

The preview is the same bench on our extracted cells: one cmos_wmlead_x1 and three cmos_wmunit_x1
(``--design ours``), with ideal wiring and the same ideal LO input gates. The lead slice's retimer
does not exist yet, so RST is released directly, just after a rising edge of LOM (design reviews S1
and T1).

.. list-table::
   :header-rows: 1

   * - corner
     - highest LO rate that holds
     - what fails
   * - typ_1p20V_25C
     - 2.5 GHz (duty 20.2 to 20.7%, gap 11.4 ps)
     - from 2.6 GHz the phases no longer run at half the LO rate; at 1.0 GHz the gap at 0.45 V is
       -0.06 ps
   * - slow_1p08V_125C
     - 1.5 GHz (duty 21.3 to 21.6%, gap 22.1 ps)
     - from 1.6 GHz the rate

Above those rates the latch loop fails first, as the plan expects of static NOR latches, so the
preview does not reach the specification's 3 GHz typical nor its 2 GHz slow. Its gap at 0.45 V
shrinks as the LO slows, because the LO edges of one ninth of the period get slower: 11.4 ps at 2.5
GHz, 1.9 ps at 1.5 GHz and -0.06 ps at 1.0 GHz, typical. The specification judges the gap at 2 and
3 GHz only.

The start-up case of the plan (``--startup``): the divider is reset from each of the sixteen latch
states set with .ic and released just after a rising edge of LOM, and from the state 0000 released
at eight phases spread over one LO period. Each run goes on for 12 LO periods after the release, and
it starts correctly when, over the last four, the phases rise in the order Q0, Q1, Q2, Q3 at half
the LO rate, none with another. Runs of 2026-12-23 on the working tree that became commit 7c11737:

.. list-table::
   :header-rows: 1

   * - design
     - 2 GHz, typical
     - 2 GHz, slow
     - 1.5 GHz, typical
     - 1.5 GHz, slow
   * - our preview
     - 24 of 24
     - 0 of 24
     - 24 of 24
     - 24 of 24
   * - kit-cell windmill
     - 24 of 24
     - 0 of 24
     - 24 of 24
     - 24 of 24

No run starts wrongly at a rate where the divider runs: every run at 2 GHz slow fails because
neither divider runs at that rate at all. The releases at eight phases include releases just before
LOM rises, which design review T1 expects to be hazardous, and they started correctly here with the
ideal LO input gates; the retimer bench of the lead slice is still the test of that window.

These runs come from ``make windmill`` and are not yet [[bench]] entries of signoff/shwind.toml.
The spec rows need the extracted divider macro, with its slices and phase bus, and stay pending.
