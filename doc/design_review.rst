Design review findings
======================

The windmill divider, its cells and their test structures were searched for failing cases in two reviews. R1 to R12 are the findings of the design review of the plan, and the architecture plan was changed for each of them (sections The windmill divider, Sizing studies, Benches and figures, fmax criterion and Sign-off and CI). S1 to S5 come from a second review and are not yet in the architecture plan. A case is closed when the testbench or run in the last column exists and passes. Where that run is not built yet, the column names its row in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single unit cell with one RST input cannot put the latches into 0111. An extra NOR input can only pull its NOR low, so RST either arms every unit (the 1010 wrong mode) or disarms every unit (no phase ever fires). All 16 start states fail (bad_starts = 16 against a limit of 0).
     - serious
     - Each family has two unit cells. The lead unit (cmos_wmlead_x1, scl_lead_x1) takes RST on the NOR that drives E and is armed. The plain unit (cmos_wmunit_x1, scl_latch_x1) takes RST on the NOR that drives EN and is disarmed.
     - Startup testbench over all 16 states. Not built yet (``shwind:spec:cmos_start``, ``shwind:spec:scl_start``).
   * - R2
     - Forcing E high from the EN side loses to a live R input. While unit 0 still fires during reset, Q1 pulses for about two gate delays after every LOP fall. At the slow corner and 1 GHz LO, a release 250 to 300 ps after a LOP fall left the divider dead even when it started from the correct state.
     - serious
     - The two LO input gates of the lead slice hold both internal LO lines high while RST is asserted, so no phase can fire. The startup testbench releases RST at eight points across one LO period for each of the 16 states (128 runs a corner).
     - Startup testbench. Not built yet (``shwind:spec:cmos_start``, ``shwind:spec:scl_start``).
   * - R3
     - The gap between phases is the output NOR's rise delay minus its fall delay. Balanced sizing leaves it near zero (-0.2 ps typical, +0.2 ps slow), and a PMOS ratio of four times the mobility ratio makes it -25 ps typical and -48 ps slow. A gap that is positive at VDD/2 still left two adjacent phases above 0.45 V for 20 to 27 ps, which would turn on two mixer switches at once.
     - serious
     - The gap is measured at 0.45 V, the threshold of the lv NMOS switch. The output NOR inside the units has a weaker pull-up, so that its rise trails its fall by 3 to 12 ps typical and by less than 33 ps slow. For the library NOR2 the hand rule is twice the inverter ratio, because only one input switches (about 3.7). cmos_nor2_x1 is drawn with Wn = 0.35 um and Wp = 1.19 um for each series PMOS (ratio 3.4), because 1.19 um is the widest P finger that the P band of the row holds. cmos_nor2_x4 has four fingers of each.
     - Gap rows and the PMOS ratio and phase gap sizing studies. Not built yet (``shwind:spec:cmos_gap_*``, ``shwind:spec:scl_gap_*``, ``shwind_plan:study:pmos_ratio``, ``shwind_plan:study:phase_gap``).
   * - R4
     - No static NOR latch reached 3 GHz LO at the slow corner. Over 36 grid points and 84 random sizings the best was 2.2 GHz, and 2.0 GHz once the reset input and 1 fF of wiring per node were added. The latch loop sets this limit, so binding 3 GHz rows at both corners could never pass.
     - serious
     - Binding rows are set at 2 GHz LO at both corners and at 3 GHz LO at the typical corner. 3 GHz at the slow corner and 4.8 GHz are stretch rows. The latch loop study sizes the units on the extracted divider and keeps three recorded attempts for any rate it does not reach.
     - The locked specification limits hold the binding and stretch rows. The latch loop study is not built yet (``shwind_plan:study:latch_loop``).
   * - R5
     - An 11-stage ring of sg13g2_einvn_2, predicted from Liberty with charge-over-swing pin capacitance, was 5.3% off at the typical corner against a 5% limit. A single pin capacitance misses the Miller charge that the next stage draws.
     - serious
     - Input capacitance is taken while the cell switches into a fanout-of-four load, with separate rise and fall values, and must stay within 1.35 times the plain charge over swing. The ring testbenches never set it, and ring_tinv stays pending until it passes.
     - Ring testbenches. Not built yet (``shwind:spec:ring_nor2``, ``shwind:spec:ring_mux2``, ``shwind:spec:ring_tinv``).
   * - R6
     - With both A and EN of a tri-state cell on the LO, the output floats for half of each cycle and keeps its level on the 10 fF load. The fmax search then either fails at 0.5 GHz or takes the held level for a flat top, and the enable path that a mixer uses is never timed.
     - serious
     - Two copies of the cell drive one 10 fF node. One has its enable on LOP and its data at one rail, the other has its enable on LOM and its data at the other rail. The node is then always driven and moves only when the enables switch.
     - fmax fixture. Not built yet (``shwind_plan:bench:fmax_cmos_tinv_x2``, ``shwind_plan:bench:fmax_cmos_tbuf_x4``).
   * - R7
     - SCL outputs swing only 0.3 to 0.5 V below VDD and never cross VDD/2 or the 10% and 90% points. Every delay measurement and every fmax of an SCL cell would fail.
     - serious
     - SCL cells are blocks with no Liberty in this library. They are judged by the logic check at their stated levels (high at VDD, low at most VDD - 0.3 V) and by the SCL testbench rows. SCL fmax uses the stated swing in place of the rails.
     - Logic check on the SCL cells and the swing rows. Not built yet (``shwind_plan:cell:scl_nor2_x1``, ``shwind:spec:scl_swing_*``).
   * - R8
     - A configuration that lists only the fast and skewed corners is refused by ``signoff validate``, because a cell library needs a typical and a slow corner.
     - minor
     - ``make corners`` runs a second configuration with all five corners, which repeats the typical and slow runs.
     - ``make corners``. Not built yet (``shwind_plan:ci:make_corners``).
   * - R9
     - sg13g2_ebufn_2 is enabled by TE_B low, so the tie levels used for our cells leave it switched off. cmos_nor2_x4 had no kit cell to compare against.
     - minor
     - A partner table gives each kit cell its own pin map and tie levels, and pairs cmos_nor2_x4 with sg13g2_nor2_2.
     - fmax fixture. Not built yet (``shwind_plan:bench:fmax_cmos_tbuf_x4``, ``shwind_plan:bench:fmax_cmos_nor2_x4``).
   * - R10
     - A ring of cmos_mux2_x2 with its select tied has no inversion, so it settles like a latch and ring_mux2 prints no period.
     - minor
     - One stage is a cmos_nor2_x1, which also enables the ring. Every ring has an odd number of inverting stages.
     - ring_mux2 testbench. Not built yet (``shwind:spec:ring_mux2``).
   * - R11
     - Lowering a rule that has slack on the track grid moves no shape, so DRC cannot catch the planted spacing fault. M1.b has 80 nm to spare at the 0.42 um track pitch.
     - minor
     - The fault lowers Cnt.f, which sets the contacted poly pitch.
     - Spacing fault. Not built yet (``shwind_plan:fault:rule_spacing``).
   * - R12
     - The first kit bar of 2.6 GHz typical and 1.7 GHz slow came from a looser pass window. Judged by the specification's rate, duty and gap limits, the kit-cell windmill reaches about 2.2 GHz typical and 1.5 GHz slow.
     - minor
     - The bar is restated at 2.2 and 1.5 GHz, and the kit-cell windmill is a testbench of its own, run by the same bench code as our dividers.
     - Kit windmill testbench. Not built yet (``shwind_plan:bench:kit_windmill``).
   * - S1
     - A reset release shortly before LOM rises gives a runt on Q0 and then on Q1, and the divider can end dead (1111) or with two opposite units armed. The window is a few ps wide. Eight release points 62.5 ps apart at 2 GHz LO step over it, so bad_starts can read 0 on a divider that sometimes fails to start.
     - serious
     - The RST release is retimed in the lead slice by a synchroniser clocked from the LO. The latches are then freed only while LOM is high, and the first Q0 pulse has its full width.
     - Startup rows with the synchroniser in place. Not built yet (``shwind_plan:review2:1``, with ``shwind:spec:cmos_start`` and ``shwind:spec:scl_start``).
   * - S2
     - Nothing on the test tile switches a mux select or a tri-state enable at speed. The mux2 ring has its select tied, the tinv ring uses the enable only as a gate, and the array is reached through a slow scan path.
     - serious
     - The tile gains a cmos_mux4_x1 and a group of four tri-state drivers on one node, both steered by the phases of the CMOS divider. Their data patterns are fixed and their outputs are buffered.
     - Not built yet (``shwind_plan:review2:2``).
   * - S3
     - At the stretch points (4.8 GHz LO, and 3 GHz LO at the slow corner) a divider stuck in the stable wrong mode fires opposite phases together at 50% duty. duty_min is then about 50%, above the 20% limit, and the gap stays positive. Those points have no ratio_error or duty_max rows, so the stretch rows report a pass.
     - serious
     - The post script fails duty and gap unless every phase runs at half the LO rate and the phases fire one at a time in order. Rate and greatest duty are also measured at the stretch points, as rows of the project, because the locked limits cannot be changed.
     - Not built yet (``shwind_plan:review2:3``).
   * - S4
     - The mux fmax is measured through a data input, while in the mixer the phases drive the select.
     - serious
     - The fixture drives S from the LO with A0 = VSS and A1 = VDD, for cmos_mux2_x2 and the kit's mux alike. A cmos_mux4_x1 fixture is added whose selects are four 25% phases and whose data inputs alternate.
     - Not built yet (``shwind_plan:review2:4``).
   * - S5
     - The SCL bias IB has no source and no definition. The swing rows can then pass with an ideal bias tuned at each corner.
     - serious
     - IB is a gate voltage from a mirror cell fed by one stated reference current. That cell and a bias pin on the SCL divider are added, and every SCL testbench uses the same reference current at every corner.
     - Not built yet (``shwind_plan:review2:5``).
