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

In the run of 2026-12-23 on the tree of the commit that adds this note (52 runs, 84 s on six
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

This bench runs from ``make windmill`` and is not yet a [[bench]] of signoff/shwind.toml: the
divider deck that it shares with our divider, the start-up preview and the sequential views of the
latch and the units are still to come (signoff/pending).
