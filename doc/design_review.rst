Design review findings
======================

The windmill divider, its cells and their test structures were searched for failing cases in three rounds of review of the architecture plan. R1 to R12 come from the first round, S1 to S5 from the second and T1 to T5 from the third. G1 to G5 were found while the generator was made to place and route the latch and the tri-state inverter, and G6 to G9 while it was made to place the mux, the tri-state buffer and the windmill units, G10 while the tri-state cells were drafted at their named drive, G11 to G14 while the generation was brought within its budget, and G15 to G17 while the switch drivers were drawn as parallel stacks. C1 to C6 were found while the combinational cells were characterised, C7 in the sizing studies, B1 when the routed block was first run, and C8 to C10 while the latch and the windmill units were characterised and their Liberty went into the block. G18 to G23 were found while Metal2 was added inside cells and cmos_tbuf_x4 was drawn with it, and C11 and C12 when it was characterised beside the kit's cells. C13 was found when OpenSTA timed a three-state stage against its extracted cell, and C14 when the mux's select edge was simulated from a rest. U1 to U5 come from a fourth round of review, which read the plan's changes for the drive rule, the generation budget and the CP-SAT configuration, and V1 to V4 from a fifth, which read the change to parallel stacks with the evidence gathered for it and ran schematic-level ngspice on the fmax fixture. W1 to W6 and X1 to X5 come from a sixth round: probes of the landed generator at f873fe3 with changes that were not landed, judged by signoff, and a reading of the plan's changes of 2026-12-24. The architecture plan holds the fix for every R, S, T, U, V, W and X row (sections The windmill divider, Cells, Sizing studies, Slice template and divider macro, Benches and figures, fmax criterion, Test tile and Sign-off and CI), and the generator holds the fix for the G rows that have one.

The rows rest on different evidence. The first round worked its cases through with short ngspice runs on schematic-level netlists of the kit's models, with no wiring, and the figures in R1 to R12 come from those runs. The second round read the plan and the specification without simulating, so S1 to S5 rest on reading alone, and so do U1 to U5 and V2 and V4. The third round ran schematic-level ngspice on a stand-in divider of kit cells (sg13g2_nor3_1 forcing gates, sg13g2_or2_2 LO gates and a retimer of two sg13g2_dfrbp_1 and one sg13g2_dlhq_1) with 10 fF on each phase and no wiring, and the figures in T1 to T5 come from those runs. The fifth round ran schematic-level ngspice on the fmax fixture, and its V3 case was run again here with shwind/bench/fmax.py (doc/cells.rst). The sixth round's probes ran modified copies of the generator that are kept outside the project; W6 was followed here by the Metal2 layer of the generator, whose figures are our own (doc/generation.rst). None of the other runs has been repeated in this project.

A case is closed when the testbench or run in the last column exists and passes. Where that run is not built yet, the column names its row in the pending list.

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
     - The two LO input gates of the lead slice hold both internal LO lines high while RST is asserted, so no phase can fire. The startup testbench also releases RST at eight phases across one LO period, as set out under T3.
     - Startup testbench. Not built yet (``shwind:spec:cmos_start``, ``shwind:spec:scl_start``).
   * - R3
     - The gap between phases is the output NOR's rise delay minus its fall delay. Balanced sizing leaves it near zero (-0.2 ps typical, +0.2 ps slow), and a PMOS ratio of four times the mobility ratio makes it -25 ps typical and -48 ps slow. A gap that is positive at VDD/2 still left two adjacent phases above 0.45 V for 20 to 27 ps, which would turn on two mixer switches at once.
     - serious
     - The gap is measured at 0.45 V, the threshold of the lv NMOS switch. The output NOR inside the units has a weaker pull-up, so that its rise trails its fall by 3 to 12 ps typical and by less than 33 ps slow. For the library NOR2 the hand rule is twice the inverter ratio, because only one input switches (about 3.7). cmos_nor2_x1 is drawn with Wn = 0.35 um and Wp = 1.24 um for each series PMOS (ratio 3.54), the whole P band of the row in one finger, which the PMOS ratio study of doc/sizing.rst chose on the extracted cell (hand ratio 3.79, simulated crossing 3.48). cmos_nor2_x4 has four fingers of each.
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
     - A reset release shortly before LOM rises gives a runt on Q0, which pulls E1 part way low, so Q1 also gives a runt that must both set E0 and reset E2 through different gates. If only one of the two happens, the divider ends dead (1111) or with two opposite units armed. The window is a few ps wide. Eight release points 62.5 ps apart at 2 GHz LO can step over it, so bad_starts can read 0 on a divider that sometimes fails to start.
     - serious
     - The lead slice retimes the release in two steps. A two-stage synchroniser of flip-flops clocked by the LO only arms the release (ARM) and has a whole LO period per stage. A fast gate of our own then releases RSTI, and with it the LO lines and the latches, on a rising edge of LOM while ARM is set. ARM reaches that gate through a latch of ours that is open only while LOM is low, so it cannot change while LOM is high. RSTI falls one or two gate delays after LOM rises, and Q0 gives a full first pulse on the next fall of LOM. Until the retimer exists, a testbench that releases RSTI directly must release it just after a rising edge of LOM. This replaces the retimer first proposed for this case, which fails with kit cells as T1 describes.
     - Lead slice testbench with its margin row (see T1), and the startup rows. Not built yet (``shwind_plan:slice:retimer``, ``shwind_plan:bench:lead_margin``, ``shwind:spec:cmos_start``, ``shwind:spec:scl_start``).
   * - S2
     - Nothing on the test tile switches a mux select or a tri-state enable at speed. The mux2 ring has its select tied, the tinv ring uses the enable only as a gate, the array is reached through a slow scan path and the divider phases go only to pads. The tile could be signed off and still give no silicon figure for the paths that the phases steer.
     - serious
     - The tile gains a phase-steered block. The four phases of the CMOS divider drive the selects of a cmos_mux4_x1 and the enables of four cmos_tinv_x2 on one node, and each output is buffered and divided by 256 to a pad. The data patterns are the two given under T4.
     - The block's testbench, and the tile plan with the review that it gets. Not built yet (``shwind_plan:tile:phase_steered``).
   * - S3
     - At 4.8 GHz LO the divider can fall into its stable wrong mode, in which opposite phases fire together at 50% duty. The least duty (duty_min_pct) is then about 50%, above its limit of 20%, and the gap can still be positive. The stretch points (3 GHz LO at the slow corner and 4.8 GHz LO) had no rate or greatest-duty row, so both stretch rows would pass on a divider that does not divide.
     - serious
     - The post script prints duty_min_pct, duty_max_pct and gap_ps only when every phase runs at half the LO rate and the phases fire singly and in order (Q0, Q1, Q2, Q3). Otherwise it prints ratio_error_pct alone, and a row whose figure is missing fails. The locked limits now hold a rate row and a greatest-duty row at each stretch point for both dividers, beside the least-duty and gap rows.
     - Divider testbenches, post script tests with a wrong-mode waveform, and the stretch rows. Not built yet (``shwind_plan:bench:post_script``, ``shwind:spec:cmos_rate_*``, ``shwind:spec:cmos_duty_*``, ``shwind:spec:scl_rate_*``, ``shwind:spec:scl_duty_*``).
   * - S4
     - The mux fmax fixture switched A0 with S and A1 tied low, so the select inverter and the hand-over between the branches never switched. A mux with a weak select path could then beat sg13g2_mux2_1 in the table and fail once a phase drives S. cmos_mux4_x1 had no fixture.
     - serious
     - A mux is measured through its select. The mux2 fixture drives S from the LO with A0 = VSS and A1 = VDD, for cmos_mux2_x2 and sg13g2_mux2_1 alike, so the select inverter and the hand-over switch in every cycle. cmos_mux4_x1 gets a fixture whose four selects are ideal 25% phases, beside sg13g2_mux4_1 with S0 and S1 driven by the binary count of the same phases. Its data patterns are given under T5.
     - fmax fixtures. Not built yet (``shwind_plan:bench:fmax_cmos_mux2_x2``, ``shwind_plan:bench:fmax_cmos_mux4_x1``).
   * - S5
     - The SCL bias IB had no definition and no source. A testbench could set a different ideal IB at each corner and pass both swing rows, though nothing on silicon could supply it.
     - serious
     - IB is a gate voltage, the gate of the tail device, made by scl_bias_x1 (a diode-connected mirror device) from one reference current IREF. IREF is the same at every corner in every testbench and on the tile, and no testbench sets IREF or IB per corner. The SCL divider holds its own scl_bias_x1 and takes IREF on Metal3, and on the tile IREF comes from a pad.
     - Bias cell and swing testbench at one IREF. Not built yet (``shwind_plan:cell:scl_bias_x1``, ``shwind_plan:bench:scl_swing``).
   * - T1
     - The retimer first proposed for S1 (a two-stage synchroniser, then a latch open only while LOM is high) cannot release inside a LOM high half period when built from kit cells. At the slow corner sg13g2_dlhq_1 takes 233 ps from GATE to Q against a 250 ps half period at 2 GHz LO, and the CLK to Q of sg13g2_dfrbp_1 (270 to 337 ps) reaches the latch while it is open. RSTI fell 34 ps before LOM rose at 2 GHz LO slow, inside the runt window that S1 was meant to close.
     - serious
     - The retimer is the one now given under S1. The flip-flops only arm the release and have a whole LO period per stage, and the release itself is made on a rising edge of LOM by a fast gate and a latch of our own. The lead slice's testbench sweeps the arrival of ARM across one LO period in fine steps. Its margin row, a row of the project's own configuration, requires the least time from the release of RSTI to the fall of LOM to be at least a third of the LO half period, at 2 GHz LO slow and 3 GHz LO typical.
     - Lead slice testbench and its margin row, and the startup rows. Not built yet (``shwind_plan:slice:retimer``, ``shwind_plan:bench:lead_margin``, ``shwind:spec:cmos_start``, ``shwind:spec:scl_start``).
   * - T2
     - The retimer takes 2.2 to 3.8 LO periods to release RSTI and up to 5.2 periods to the first Q0. A startup run of six periods after release shows less than one rotation. A 20-period divider testbench that measures its last 16 periods starts measuring before Q0 first fires, so rate fails and duty and gap are withheld.
     - serious
     - The divider testbench runs 24 LO periods, releases RST after two and measures the last 16. It fails when Q0 has not fired by the eighth LO period. Each startup run lasts 12 LO periods after release and is judged on the last four.
     - Divider and startup testbenches. Not built yet (``shwind_plan:bench:divider_cmos``, ``shwind_plan:bench:divider_scl``, ``shwind_plan:bench:startup_cmos``, ``shwind_plan:bench:startup_scl``).
   * - T3
     - With the retimer, 128 startup runs a corner took 27 to 45 minutes on two cores for both dividers and tested only about two distinct starts. The forced reset erases the .ic state (0000, 1010, 1111 and 1000 gave the same phase times within 0.01 period), and releases at 0.1 and 0.5 of the LO period gave the same RSTI phase. The points 1 ps either side of each LO edge sat 120 to 200 ps away from the real decision point of the flip-flop.
     - serious
     - The startup testbench makes 24 runs a corner. Each of the 16 states is released at one phase, and RST is released at eight phases across one LO period from the state 0000. The picosecond windows around the LO edges are swept at ARM in the lead slice's testbench. The locked description of the startup rows states this, and their limit of 0 is unchanged. Both dividers at both corners then take about 8 minutes on two cores.
     - Startup testbenches and the lead slice testbench. Not built yet (``shwind_plan:bench:startup_cmos``, ``shwind_plan:bench:startup_scl``, ``shwind_plan:bench:lead_margin``).
   * - T4
     - The phase-steered block of S2 toggled at the LO rate into a divide-by-256 of kit flip-flops, and a toggle stage of sg13g2_dfrbp_1 divides correctly only to 3.2 GHz typical and 2.0 GHz slow. That left no margin at 2 GHz slow and none at the stretch rates, so a failure on silicon could not be told from a counter failure.
     - serious
     - The scan path selects one of two data patterns, (1, 1, 0, 0) and (0, 1, 1, 0). Each makes the outputs toggle at half the LO rate, and the two together cover all four hand-overs.
     - The block's testbench, and the tile plan with the review that it gets. Not built yet (``shwind_plan:tile:phase_steered``).
   * - T5
     - With data 1, 0, 1, 0 the kit's sg13g2_mux4_1 reduces to X = !S0, so its S1 path is never timed and it is measured as a mux2.
     - minor
     - The mux4 fixture runs the data patterns 1, 0, 1, 0 and 1, 1, 0, 0 on A0 to A3 for both cells and reports the lower fmax.
     - fmax fixtures. Not built yet (``shwind_plan:bench:fmax_cmos_mux2_x2``, ``shwind_plan:bench:fmax_cmos_mux4_x1``).
   * - G1
     - A placement model that only counted nets against tracks, with no connection, accepted a four-column cmos_srlatch_x1 whose Q and QN paths cross, and one that left out nets between two fingers accepted a placement of the one-finger tri-state inverter (now cmos_tinv_x1) with its internal PMOS node in two regions. Neither routed.
     - serious
     - The placement model routes the cell coarsely on the router's own positions and tracks, with connection by depth labels and the nets between two fingers wherever those fingers do not share their diffusion.
     - ``make cells`` routes the first placement of all four cells with both back ends. tests/test_generate.py.
   * - G2
     - Every source and drain with all its contacts leaves cmos_nor2_x4 no path for its internal PMOS node between its regions.
     - minor
     - The router takes as many contacts as fit before it counts wire, and a supply contacts from its rail side inward. cmos_nor2_x4 draws 25 of its 27 contacts, leaving out two VDD contacts.
     - The contact counts in the generation figures. Its delay cost comes with the Liberty (``shwind:liberty``).
   * - G3
     - The one-finger tri-state inverter was named cmos_tinv_x2 but had the drive of about one cmos_nor2_x1, the x1 drive, because stacks of two fingers a device did not place within the limit.
     - minor
     - The cell is cmos_tinv_x1, its true name. cmos_tinv_x2 at its named drive is drawn as two x1 stacks (G10).
     - The rename, and ``shwind_plan:bench:fmax_cmos_tinv_x1`` for its fmax. Not built yet.
   * - G4
     - The placement model is slow for the later cells. A drafted mux2 placed in 8 columns in 48 s with CP-SAT, and a drafted windmill unit was undecided at 9 columns within 30 deterministic seconds. With depth labels, z3 took 1,137 s and 4.2 billion steps for cmos_wmlead_x1 without proving its routing least.
     - serious
     - Each node of the coarse routing has an empty marker, so that the rule against another net on the next node is one clause a net and neighbour instead of one a pair of nets, and each net's nodes form a tree that grows outward from its root's position, with no depth labels. The limits of a model are 1,000,000,000 z3 steps and 120 deterministic seconds. cmos_wmlead_x1 then took z3 1.25 billion steps over all its models (647 million in the largest) and 357 s, and CP-SAT 85 deterministic seconds, both proving every model least. Those z3 counts summed running totals of the process (G11), and the limits of one model became the allowance of one cell (U3).
     - ``make cells`` and the figures in doc/generation.rst. tests/test_generate.py (channel nodes and trees).
   * - G5
     - The ORFS platform's track file for ihp-sg13g2 sets Metal1 at 0.48 um and Metal2 at 0.42 um, the reverse of the kit's tech LEF, so the landing points counted on the tech LEF's grid may not be those that the block router uses.
     - minor
     - Pins are counted on the tech LEF's grid, whose Metal2 pitch is the site width.
     - The routed block. Not built yet (``shwind:routed``).

   * - G6
     - A placement found before the objective settled need not route. CP-SAT at 30 deterministic seconds returned an 11-column cmos_wmunit_x1 placement with two empty columns that the router could not route, and so did a stop at 60 and a model with the objective cut to split and shared columns. The coarse routing leaves out the router's wire ends, contact counts and pin clearances, and the objective's terms for few diffusion regions and runs of one gate net make up for it.
     - serious
     - The limits let every cell's placement model prove its least cost, and the first answer of each cell routes with both back ends. No placement is excluded and retried. Which placement a cell gets still depends on its limit, which is fixed for every machine.
     - ``make cells``, which fails if a first placement does not route. The limits in doc/generation.rst.
   * - G7
     - The outward tree of the placement model refuses a net whose only tree turns back toward its root's position twice, an S across the whole span, which the router allows. Such a placement is lost to the model, and the cell may come out a column wider than it need be.
     - minor
     - None. Every cell kept its width against the depth labels (cmos_nor2_x1 2, cmos_nor2_x4 8, cmos_srlatch_x1 5, cmos_tinv_x2 4, cmos_mux2_x2 9 and both units 11 columns), and a root anywhere along the span lets C-shaped trees through.
     - tests/test_generate.py::test_channel_tree, where the S case is refused.
   * - G8
     - The poly-link clauses of the placement model were written in the order of a Python set of net names, so the constraint list changed with the process's string hashing. A model that stops at its limit could then return another placement in another process, and z3's steps for one cell varied by a factor of two between runs.
     - serious
     - The nets are sorted. The constraint list is the same under every hash seed.
     - tests/test_generate.py::test_placement_model_is_the_same_under_any_hash_seed, and the planted patch tests/mutations/hash_order.patch.
   * - G9
     - No drafted cmos_tbuf_x4 at four times the drive of cmos_tinv_x2 places and routes. A NAND and NOR predriver with 1.12 um N and 2.38 um P output devices has no routable placement in 7 to 10 columns, and 11 to 13 columns were undecided within 200 deterministic seconds (z3: 10 columns undecided within 2,000,000,000 steps). Four parallel stacks with an input and an enable inverter, as the kit's sg13g2_ebufn_2 is drawn, have none in 10 to 12 columns and 13 was undecided. The predriver with its pull-up in three narrow fingers has none in 8 to 10 columns and was undecided at 11 and 12. Each output region's Metal1 strap crosses both middle tracks, so the gates beside it lose their contacts, and in the placement model a poly link serves a column only from its left. A variant of the model in which a link may serve from either side did not route these drafts within 11 columns either. The output stage alone generates in 3 columns, so the predriver's crossing nets are what fail (from runs of the model with its sections left out one at a time, and from reading the model, not a proof). A second round split the NOR's and the NAND's stacks so that uncontacted series diffusion lies beside the predriver outputs, and tried a stacked pull-up under a NOR pull-down. With the output stage fixed at the right edge, as it routes alone, none placed in up to 13 or 14 columns with either model. Every net with N and P diffusion (ENB, PU, PD, Z) is a Metal1 wall from track 0.84 to 2.52 um that only a poly link or a wire over an uncontacted P region can cross, and no order of these walls lets each net reach its gates (reasoning from these runs, not tested by a run of its own).
     - serious
     - None yet. The cell is not in the library, and its pending row says so. The leads are a second routing layer inside the cell, which the plan's row template keeps for the block router, gate contacts further than one position from their column, and a row template with a third middle track.
     - ``shwind_plan:cell:cmos_tbuf_x4`` in signoff/pending.
   * - G10
     - No tri-state cell with an N stack of two or more fingers a device on one inner node can be routed on the present row template. The N band holds one contact track (0.84 um), so the Metal1 that joins two N regions of one net rises over everything between them. The internal node of such a stack lies in at least two regions, and the output must not lie between two of them, because it rises to the P row. The only N orders left put an output region at each end of the stack (Z A mn EN VSS EN mn A Z, or the same with A and EN exchanged). The two output regions are then joined through the middle tracks, because the rails close the outside, and that Metal1 ring encloses the stack's inner columns. The enable inverter's N finger cannot share a diffusion with Z and lies outside the ring, so EN and ENB must both enter it. Metal1 cannot cross the ring, and a poly join must pass the column inside the wall, which holds a gate that needs its own contact.
     - serious
     - The plan writes the tri-state cells as x1 stacks side by side on one output, each N stack on an inner node of its own. cmos_tinv_x2 is drawn that way in 8 columns with both back ends. The schematics with one inner node a stack stay drafts (tests/cases/draft_tinv_x2.spice, draft_tbuf_x4_fingers.spice). The argument is reasoning from the template, not a proof by a run; the placement model has no answer for those drafts up to the counts in doc/generation_figures.rst.
     - signoff run of both configurations (cmos_tinv_x2 in drc, abutment, lvs, pex, lef, original and logic); the draft rows of doc/generation_figures.rst.
   * - U1
     - ``--only drawn,logic,faults`` would also run the routed check, which belongs to the drawn group. signoff/shwind_cpsat.toml has no [routed] section, so once its pending row was gone every CI run would end in SIGNOFF FAIL, and putting the row back would block every release.
     - serious
     - The Makefile runs signoff/shwind_cpsat.toml with its checks named one by one (drc, abutment, lvs, pex, lef, original, logic, faults), and the pending list holds no row for that configuration.
     - The CI run named in doc/generation.rst, where that run ends in SIGNOFF PARTIAL with every named check passing.
   * - U2
     - Renaming the tri-state inverter to cmos_tinv_x1 with its fault and rows following it would leave the new cmos_tinv_x2 without its planted fault, drop its ring, fmax and phase-steered rows, break the fault patch, and point the library pin tests at a two-finger cell that takes minutes to solve.
     - serious
     - The pin tests use cmos_tinv_x1, and fmax_cmos_tinv_x1 is a row of its own. The ring, fmax and phase-steered rows stay on cmos_tinv_x2. The tinv_polarity patch is written against cmos_tinv_x2, whose two stacks it inverts, in both configurations.
     - tinv_polarity caught on cmos_tinv_x2 by the logic check of both configurations.
   * - U3
     - Each step limit applies to one model, and placement builds a model for every column count from the widest row up, so a cell whose smaller column counts run to their limits pays several limits, and nothing the solvers enforce holds the five-minute generation budget.
     - serious
     - The limit is an allowance for one cell and one back end over every column count and both models (600,000,000 z3 rlimit steps, 150 CP-SAT deterministic seconds), and the placement models leave a quarter of it to the routing. A cell that spends it without a routed answer is an error that names it, and an answer found before is used only if it routes, with its model listed as not proven least. The allowance bounds one cell, not the library: seven cells at their full allowance would take longer than the budget, and the library fits because its measured spend does (doc/generation.rst, section Cost).
     - tests/test_generate.py (an allowance just large enough for stack_join generates and half of its placement model's spend ends in an error that names it, with both back ends) and tests/test_solve.py (the models of one cell share its allowance); the two-core library run named in doc/generation.rst.
   * - U4
     - The CI budget had no row for the CP-SAT sign-off run, and its rows already summed to 56 of 60 minutes.
     - serious
     - The plan gives the CP-SAT run 4 minutes and the z3 sign-off run 25, closing at 55 minutes.
     - The CI step times in doc/ci.rst, each beside its row of the plan's budget.
   * - U5
     - A change of row template toward the kit's 0.74 um N fingers inside a work order would move the gate tracks, cap P fingers at 0.98 um and refold every 1.19 um PMOS.
     - serious
     - The row template stays. A change to it is a plan change with its own review. G10 names the case that asks for one.
     - None needed beyond the generation note.
   * - G11
     - z3 counts its steps over the whole process, not over one solver. Each model of a cell was charged every step of the models solved before it in the same process, so the z3 step figures of earlier notes summed running totals (1,249,322,259 for cmos_wmlead_x1, which spent about 460,000,000), and the limit meant for one model acted on the running total of the cell.
     - serious
     - A model is charged from the count when its solver starts.
     - tests/test_solve.py::test_each_z3_model_is_charged_its_own_steps, which fails on a charge of twice the model's own.
   * - G12
     - The z3 translation of a sum of unit terms bounded below zero asked z3 for an at-most of a negative count, which z3 refuses with an exception. The descent reaches such a bound as soon as a tier of the objective is at zero.
     - moderate
     - Such a bound is false, as is a lower bound above the sum of the weights.
     - tests/test_solve.py::test_tier_that_reaches_zero_closes_without_an_error, with both back ends.
   * - G13
     - Generating the seven cells took about 13 minutes on two cores, against 5. Most of it went to proving the least placement of the widest column count and, for z3, to the routing descent, and make cells ran each back end's cells one after another, so the z3 chain set its length.
     - serious
     - The objective is a list of tiers. z3 descends a tier at a time under assumptions, and a tier stops at its floor, the least value of the same tier in the placement model without the channel, which is proven without a proof of its own; CP-SAT takes the floors as a bound of its weighted sum. The tier that counted flipped fingers is gone, because a flip changes no count that the router ranks. A channel node may hang on more than one neighbour nearer its root, so the solvers no longer choose among equal trees. make cells solves all cells of both back ends side by side, largest first.
     - The two-core library run named in doc/generation.rst, section Cost.
   * - G14
     - The generation budget issue reports a random draw of 30 one-line edits of the generator (seed 20261223) that left 12 uncaught by pytest; the draw was not repeated here. Nine are in rules that a test of ours should judge: the landing-site count of a port over every net, the wire-end rule of a node with two pieces (two edits), the tier weight, the N gate contact of a cut column in the channel, the Gat.d check of one band in the rule table, the landing-site clearance (two edits) and the upper bound of an offset integer in the z3 translation. The root of a routed net taken as the greatest required vertex changes nothing that a test can see. The issue leaves two edits, in the drawing of horizontal wires and the notch gap, to the kit's DRC in signoff run; no test of ours was written for them.
     - moderate
     - A short test for each of the nine, and each edit kept as a planted patch under tests/mutations/.
     - tests/test_mutations.py, with the patches landing_count_net, wire_end_pieces, wire_end_landing, tier_weight, cut_column_head, gat_d_one_band, landing_clear_sign, landing_clear_edge and z3_offset_bound; the reason for the root in tests/test_generate.py.
   * - G15
     - cmos_tbuf_x4 written as four x1 output stacks with their own inner nodes and four x1 input and enable inverters (tests/cases/draft_tbuf_x4.spice, 32 fingers) has no placement within the allowance of one cell with either back end: both prove 16 columns empty and spend the allowance at 17. Probes with CP-SAT at four times the allowance and without the placement bound model (the relaxation that proves the objective's tiers, which is not needed to find a placement) proved 17 and 18 columns empty (101 and 366 deterministic seconds) and left 19 and 20 undecided after 450 deterministic seconds each, so the cell needs at least 19 columns (9.12 um, 1.27 times sg13g2_ebufn_4) on this template. The same probes proved the one-hot mux4 draft empty at 15 columns and left 16 and 17 undecided. A variant with each inverter written as one device at four times the x1 width (28 fingers) was proven empty at 14 to 16 columns and left undecided at 17 and 19. Folding it showed a weakness of the generator: the rule that gives a gate net as many fingers in its lighter row as in the other counts the N stack fingers gated by EN, whose P partners are gated by ENB, and so splits the enable inverter's 2.24 um PMOS into seven fingers; a row is widened past the other row's count. That variant is not in tests/cases and the rule is unchanged. Probes of a variant that also made the two fingers of every stack share their inner node (not adopted, because it cost cmos_tinv_x2 a column) found no placement at 20, 22 or 24 columns within 142 deterministic seconds each. draft_tbuf_x2, the same cell with two stacks, is undecided at 11 columns, while cmos_tinv_x2, which lacks only the input inverters, draws in 8. No count above the least was proven empty, so these cells may be placeable and too costly, or not placeable on this template at all. Our reading, not tested by a run, is that each N stack puts EN on a gate whose column holds ENB in the P row, so that EN and ENB need contacts on the two middle tracks at the same columns, while AN must reach every stack's A gates on the same tracks and the output's N and P regions must be joined across them.
     - serious
     - A cell that Metal1 and poly cannot route may now cross on Metal2 jumpers inside its outline (G18 to G22). cmos_tbuf_x4 is drawn in the predriver form of G9, in 8 columns with both back ends, and the four-stack form stays a draft that does not generate within the allowance of one cell (G22). The fold rule no longer splits a row past the other row's finger count, so the enable inverter's PMOS of the one-inverter variant takes three fingers, not seven.
     - signoff run of both configurations with cmos_tbuf_x4; tests/test_generate.py::test_fold_pairs_gate_fingers_up_to_the_other_rows_count_and_no_further and the planted patch fold_row_cap; the draft rows of doc/generation_figures.rst and ``shwind_plan:draft:draft_tbuf_x4``.
   * - G16
     - The placement model let an N gate alone in its column take a contact on the free P track (2.10 um) beside a wide P finger in the next column. The poly that rises to that track passes within Gat.d of the next column's P diffusion, and the router has no such contact, so CP-SAT returned a cmos_tinv_x2 placement in 8 columns whose routing was unsat. The three-stack tri-state inverter of the issue (draft_tinv_x3_shared_p) failed in the same way at 10 columns on the landed generator.
     - serious
     - A contact on the free track of an N gate with no P finger above it also needs narrow P fingers around the gate's own column. Both cells now place and route at the same column counts.
     - tests/test_symmetry.py::test_gate_contact_on_the_free_track_beside_a_wide_p_finger_is_refused and test_placement_that_the_router_cannot_complete_is_refused, with both back ends; the planted patch tests/mutations/narrow_gate_reach.patch.
   * - G17
     - A second random draw of 30 one-line edits of shwind/ (seed 20261224), judged by pytest alone, left 12 uncaught: the rail clearance of the track list, the variable index check of the constraint list, the free-track test and the narrow-finger limit in the channel, the disable arc and the kit group in the comparison, the kit area and the miss column of the benchmark, the cell of a Liberty arc, a true bound in the z3 translation, the width of a rail stub, and the settle and sense tests of the arc tables. The draw was not repeated here. Two edits (the rail clearance and one reading of the free-track line) change nothing with the kit's own rule values, so their tests change one derived value of a fresh rule table.
     - moderate
     - A short test for each, and each edit kept as a planted patch under tests/mutations/. The free-track edit was read two ways, and both are kept.
     - tests/test_mutations.py, with the patches rail_clearance_third, model_index_bound, free_track_head, narrow_limit_head, compare_disable_arc, kit_group_pin, kit_area_height, plot_miss_column, liberty_arc_cell, z3_true_bound, stub_width, settle_rail and unate_sense.
   * - V1
     - Replaying the library's per-cell CPU on two workers left 12 s of the five-minute generation row for every cell still to come once cmos_tinv_x2 was added, and the step rate of z3 on the largest drafts was 1.8 million steps a second, not the 3.2 million that sized the allowance.
     - serious
     - The plan's generation row is 8 minutes and its characterisation row 7. The allowance is said to bound one cell only, and the budget is judged by a two-core run of the whole library.
     - The two-core ``make benchmark`` run named in doc/generation.rst, section Cost.
   * - V2
     - The order rule of the plan covered only stacks that repeat with the same nets apart from their inner nodes. The branches of the mux4 draft each have their own data, select and inner nets, so none qualified and the model was unchanged.
     - serious
     - Fingers, stacks and branches that become identical once their own nets are renamed are found by colour refinement of the graph of fingers and nets, with supplies fixed, and are checked finger for finger (shwind/layout/symmetry.py). The first fingers of each such set keep one order in the placement model. The mirror rule holds a finger that no exchange moves, or the first of an ordered set, in the left half. The mux4 draft still does not generate (G15).
     - tests/test_symmetry.py: two identical stacks and two mux branches keep one order and the exchange is refused, with both back ends, and the exchanged stacks still route; the planted patch tests/mutations/order_rule.patch.
   * - V3
     - With the x1 enable inverter, the two-stack cmos_tinv_x2 failed the fmax criterion at 2 GHz slow and 3 GHz typical at schematic level.
     - serious
     - The enable inverter, and the tri-state buffer's input inverter, scale with the stacks they drive: cmos_tinv_x2 has two x1 enable inverters in parallel, and draft_tbuf_x4 four of each. At schematic level cmos_tinv_x2 passes both points with a least flat top of 22.0% and 24.1%, and fails both with one x1 inverter (10.3% and 14.1%).
     - The schematic-level runs of shwind/bench/fmax.py in doc/cells.rst and tests/test_fmax.py; the extracted benches are ``shwind_plan:bench:fmax_cmos_tinv_x2`` and ``fmax_cmos_tbuf_x4``.
   * - V4
     - The plan said the P band holds three contact tracks; it holds two (2.52 and 2.94 um), and a P stack with one inner node over four regions had never been tried.
     - moderate
     - Two contact tracks. A P stack of two fingers may share one node, and more stays a draft until it generates.
     - The drafts draft_tinv_x2_p_pair (two N stacks, a two-finger P stack on one node) and draft_tinv_x3_shared_p (three N stacks, a three-finger P stack on one node) in ``make benchmark``.
   * - C1
     - A three-state output has no edge of its own when its driver turns off, and a purely capacitive load holds its level, so no crossing of the output measures the disable delay. OpenSTA also warns of a disable arc without transition tables.
     - moderate
     - The output is held at VDD/2 by an ideal source, and the disable delay runs from the enable's 50% crossing until the driver's current into that source falls to a tenth of its enabled value. The disable arc carries the enable arc's transitions. signoff does not simulate disable arcs, so a second simulation with ngspice's .meas checks the delay of each edge.
     - tests/test_second.py; tests/test_characterise.py (turn_off with a known answer, a current that never falls and no enabled current)
   * - C2
     - With the load charged to within 2% of the rail, taking the whole CV2 of the load off the supply energy left the rise energy of cmos_nor2_x1 3% low, against a second simulation with a longer window.
     - moderate
     - Only the charge that the load actually received is taken off, and the output must be within 1% of its rail at the end of each window.
     - tests/test_second.py (energy within 3% of the rise and fall sum)
   * - C3
     - The energy of an edge depends on how long the cell rested before it. A rise of cmos_nor2_x1 from the operating point draws 0.17 fJ (3%) more than a rise 2 ns after a fall, because the node between its series PMOS has not leaked down. For hidden power the effect is the whole figure: cmos_nor2_x4 drew 0.02 fJ for an edge of B with A high when the edge followed another, against 1.4 fJ in signoff's run from the operating point, which failed its energy item.
     - moderate
     - Every energy is taken from an edge that starts at the operating point, as signoff does. The tables are then the energy after a rest, and at speed a cell draws a little less. doc/characterisation.rst says so.
     - signoff run of signoff/shwind.toml (arcs, energy items); tests/test_second.py, whose second simulation starts from the same state
   * - C4
     - Leakage from the supply alone was 23 to 30% below the power of all sources at the typical corner (cmos_tinv_x1 83 against 108 pW), because the inputs that sit at VDD feed gate leakage.
     - minor
     - Leakage is the power of every source at the operating point.
     - tests/test_second.py (leakage of every state of cmos_nor2_x1 within 1%)
   * - C5
     - cmos_mux2_x2 is slower than sg13g2_mux2_1 from A0 to a rising X (141 against 117 ps at 50 ps and 10 fF, typical) and from S when A0 & !A1 (171 against 161 ps), although its name gives it twice the drive. The cause has not been studied.
     - moderate
     - None. The sizing study compared worst arcs: cmos_mux2_x2's worst (171.6 ps typical, 266.6 ps slow) is faster than sg13g2_mux2_1's (182.7 and 282.9 ps), so the cell was not resized (doc/sizing.rst). The slower single arcs are left for the fmax study of cmos_mux2_x2 beside sg13g2_mux2_1, which is not built.
     - ``shwind_plan:bench:fmax_cmos_mux2_x2`` in signoff/pending; the partner table of doc/characterisation_figures.rst and doc/sizing.rst
   * - C6
     - Our characteriser on the kit's extracted cells gives falling delays up to 14% faster than the kit's Liberty (the NORs 10 to 14%), falling slews of the NORs up to 19% faster, and the enable fall of sg13g2_ebufn_2 30 to 35% faster. Rising delays agree within 9% and rising slews within 7%. The same characteriser matches signoff's own runs on our cells within 5% or 2 ps.
     - minor
     - None. No cause was found in the thresholds, the ramp or the load, and the gap is reported, not tuned away.
     - ``make compare``: the kit tables of doc/characterisation_figures.rst
   * - B1
     - In the routed block, the flow's floorplan step (``eliminate_dead_logic``) follows one driver of each net, so it removed the cone behind the second driver of each tri-state bus: 14 instances, among them both muxes and four NOR2. The block then no longer used every row cell. Synthesis, tried first with the sequential cells as black boxes, stopped on the buses as nets with conflicting drivers.
     - serious
     - flow/block/keep_cells.tcl marks every instance of our cells as not to be touched before the floorplan, after joining their rails, and the netlist goes in mapped, without synthesis. No flow setting is eased (doc/block.rst).
     - The routed check of ``signoff run signoff/shwind.toml``, which fails unless the block uses every row cell; ``make block`` prints the instance count
   * - C7
     - The windmill unit's output NOR, sized from a schematic-level probe of the NOR alone (2.38 um per PMOS, 5.2 ps of gap at 0.45 V typical in the probe), gave 1.6 ps on the extracted cmos_wmunit_x1 at 3 GHz typical, under the plan's 3 ps, while the slow corner at 2 GHz gave 8.1 ps.
     - serious
     - The phase gap study sweeps the pull-up on the extracted unit, and the unit and the lead take 2.24 um, the widest that meets the gap and a duty above 20% at both corners (3.6 and 11.5 ps, 22.2% duty). The lead's output NOR is the same circuit but was not measured on its own.
     - ``make sizing``: the phase gap table of doc/sizing_figures.rst; tests/test_sizing.py for the choice; the divider benches (``shwind_plan:bench:divider_cmos``) measure the gap in place
   * - C8
     - OpenSTA's power analysis crashed with a segmentation fault (in ``Power::evalActivity``) on the first Liberty of the latch and the units, which stated each latch as a latch group with ``clear`` and ``preset`` and no ``enable``. The flow's floorplan step reports power, so the routed block stopped there. Reading the file, signoff's checks and timing were not affected.
     - serious
     - Each latch group also states ``enable : "0"`` and ``data_in : "0"``, an enable that never opens, so the function is unchanged and signoff's logic check still agrees with the cell.
     - tests/test_sequential.py runs ``report_power`` on every committed cell at both corners; ``make block``
   * - C9
     - With the latch and the units in the block's Liberty, OpenSTA left the paths through their S, R and RST pins unconstrained (two capture flops), since it follows preset and clear arcs only when asked. A first fix set the variable in the flow's per-stage script, but the flow sources that script inside a procedure, so the setting stayed local and the two endpoints stayed unconstrained.
     - minor
     - flow/block/timing.tcl (``PLATFORM_TCL``) sets ``::sta_preset_clear_arcs_enabled`` in the global namespace before every stage loads the design.
     - ``make block``: the flow's floorplan check reports no unconstrained endpoint (doc/block.rst)
   * - C10
     - The first pulse-width searches judged the stored value at VDD/2 inside ngspice and at a tenth of VDD in the reader. At the slow corner a width just above the least one left the unit's E short of its rail 0.6 ns after the pulse, so the reader refused the search's answer.
     - minor
     - The search judges at the reader's tenth of VDD, and the reader still judges both runs again.
     - tests/test_sequential.py (a run just past and just inside a tenth of VDD); ``make lib``
   * - W1
     - All in-cell tracks on one uniform grid at the Metal1 minimum pitch (0.34 um) give at best two N and two P contact rows and shrink the P band to 1.09 um, so every 1.12 to 1.24 um PMOS folds into two fingers. cmos_nor2_x1 took 4 columns (landed 2) and the larger cells were undecided within the allowance.
     - serious
     - The in-cell track set stays as it is. A denser grid would be built band by band, never uniform, and it is a study of its own after staged generation.
     - ``shwind_plan:study:track_set`` in signoff/pending.
   * - W2
     - The same grid with the gate tracks kept off the P band drew the einvn_2-style tri-state inverter in 7 columns, but cmos_nor2_x4 took 90 deterministic seconds against 1.9, and cmos_tinv_x2, cmos_mux2_x2 and both units spent the allowance.
     - moderate
     - More tracks buy capacity and cost search. Part of the track-set study.
     - ``shwind_plan:study:track_set``.
   * - W3
     - Series fingers held together on their private inner node halve the placement model but find no placement of draft_tbuf_x4 (empty at 18 columns, undecided at 19 to 22) nor of the mux4 draft (empty at 15 to 17, undecided at 18), even as pure feasibility questions.
     - serious
     - Cells that the whole-cell model does not solve are generated in stages (the plan's section Layout generation). Staged generation is not built yet. cmos_tbuf_x4 does not need it in the predriver form (G22).
     - ``shwind_plan:cell:cmos_mux4_x1`` and ``shwind_plan:draft:draft_mux4_onehot`` in signoff/pending.
   * - W4
     - Tracks built band by band keep every library cell at its width and draw cmos_mux2_x2 in 8 columns, but cmos_tinv_x2 spends the whole allowance and both units are undecided at 11 columns. A first version let a poly link pass 0.125 um from a gate contact of another net, which the placement model did not see.
     - moderate
     - Part of the track-set study. The placement model must know every poly link that a gate-track pair allows.
     - ``shwind_plan:study:track_set``.
   * - W5
     - A NAND3 with the kit's 0.74 um series NMOS folds each NMOS into two fingers on the landed template and has no placement in 6 to 10 columns. With an N band of 0.745 um it draws in 4 columns.
     - serious
     - The N band's height is part of the track-set study.
     - ``shwind_plan:study:track_set``. The NAND3 of W5 was not run in this work.
   * - W6
     - One extra routing layer stood in for Metal2 in the placement model's coarse routing: draft_tbuf_x4 placed in 16 columns, the mux4 draft in 16 to 18 and cmos_tinv_x2 in 6 columns instead of 8. Via1 and Metal2 spacing and the block router's access were not modelled.
     - serious
     - Metal2 jumpers inside a cell, tried only after Metal1 alone, with the kit's Metal2 and Via1 rules in both the placement and the routing model (doc/generation.rst, section Metal2 inside cells). With the real rules both back ends proved draft_tbuf_x4 empty at 16 columns in runs outside the flow with jumpers from the N contact row only, and every library cell that generated before keeps its layout. Metal2 also draws five drafts that Metal1 did not (doc/generation.rst, section Drafts).
     - tests/test_metal2.py; tests/test_layers.py, which holds every library cell to its layers before Metal2; cmos_tbuf_x4 in both sign-off configurations and in the routed block.
   * - X1
     - Split by channel connection, the four stacks of cmos_tbuf_x4 and the four branches of the mux4 stay one 16-finger stage, and each output strap is a Metal1 wall that EN, ENB and AN must cross. Spacer columns add no room for that.
     - serious
     - Metal2 jumpers take a diffusion contact over the middle tracks, so a strap no longer has to be a Metal1 wall. A stage's nets to other stages are edge demands, not pin sites, once stages are built.
     - tests/test_metal2.py::test_wall_crossing_routes_on_metal2_and_not_on_metal1, with both back ends; ``shwind_plan:cell:cmos_mux4_x1`` for the stages.
   * - X2
     - Two cores give 960 CPU seconds in the 8-minute generation row and the library spent 624, leaving 336 s for every cell still to come, while a staged cell that descends its objective to the allowance costs about 330 s of z3.
     - serious
     - Staged models stop at their first routed answer, and so does the Metal2 placement of a whole cell. The row is judged by a two-core run of the whole library.
     - The two-core ``make benchmark`` named in doc/generation.rst, section Cost, which took 525.6 s with cmos_tbuf_x4, over the row's 480 s (``shwind_plan:ci:generation_time``).
   * - X3
     - Static NOR latches reached 2.0 GHz slow only at schematic level with 1 fF of wiring, and the extracted preview holds 1.5 GHz, so a width sweep alone cannot meet the binding 2 GHz slow rows.
     - serious
     - The latch-loop study includes NOR latches built from the faster gate families of the reference documents, and a rate that no design holds keeps its row with three recorded attempts.
     - ``shwind_plan:study:latch_loop``.
   * - X4
     - With the mode chosen by size, the 17-finger units stay in the whole-cell model, where cmos_wmlead_x1 already spends its z3 allowance, and the latch-loop study's points would mix two generators.
     - serious
     - The mode follows the outcome: the whole-cell model within a stated share of the allowance, then stages. The same rule now chooses Metal2: a cell gets Metal2 only when its Metal1 placement has no answer or its Metal1 routing is unsat, and its summary names its layers.
     - tests/test_generate.py, where a cell out of steps names both its Metal1 and its Metal2 error; ``shwind_plan:cell:cmos_mux4_x1`` for the stages.
   * - X5
     - The SCL phases never fall through VDD/2 or 0.45 V, so the divider post script would fail every SCL rate, duty, gap and start row, and no slice placed a restorer.
     - serious
     - Each SCL slice drives its phase out through scl_restore_x1.
     - ``shwind_plan:cell:scl_restore_x1``.
   * - G18
     - The coarse routing of the placement model with Metal2 accepted placements that the router could not route. The router needs a Metal1 wire at every node for M1.d, and a jumper's end on an N contact usually has none, since its neighbours on that track are other nets' contacts. A pad grown to meet M1.d alone comes within M1.b of another net's diffusion contact on the next track, and so do jumper ends at gate columns beside the contacts of both diffusion positions.
     - serious
     - A jumper rises at a diffusion position and leaves a diffusion contact row. Its end takes the Via1 pad where its node has a Metal1 wire and a pad grown to 290 by 320 nm, which meets M1.d alone, where it has none. The placement model asks each end for a neighbour of its net on Metal1 or the grown pad, and keeps a grown pad from other nets on the contact tracks of the diffusion position, stricter than the router, which lets a wire that is no contact pass there.
     - tests/test_metal2.py, the pad cases at and one grid step inside M1.b; cmos_tbuf_x4 routes on its first Metal2 placement with both back ends.
   * - G19
     - z3 did not find a first routing of draft_tbuf_x4 with Metal2 on a placement of 17 to 20 columns within 200,000,000 steps, where CP-SAT needed a few deterministic seconds, and in one case it needed 326,000,000 steps even with the routing kept near the channel.
     - serious
     - On a placement whose channel took Metal2, the router keeps each signal within one position and one track of the channel's nodes of its net and offers jumpers only where the channel took them, one position either side, and the nodes out of reach are left out of the model. That is enough for cmos_tbuf_x4, not for the four-stack draft (G22).
     - The library run of doc/generation_figures.rst; ``shwind_plan:draft:draft_tbuf_x4``.
   * - G20
     - A model left undecided was not charged the steps that it had spent. That was harmless while an undecided model ended the cell, but the Metal2 models that follow an undecided Metal1 placement believed the allowance larger than it was, and draft_tbuf_x4_predriver spent about 92 CP-SAT deterministic seconds that its summary did not show.
     - moderate
     - An undecided model carries its calls and steps, and the solver interface charges them like any other model's.
     - tests/test_solve.py::test_undecided_model_is_charged_what_it_spent, with both back ends; the planted patch undecided_uncharged.
   * - G21
     - The placement bound of draft_tbuf_x4 at 16 columns, the relaxation that only saves proofs, spent 72 CP-SAT deterministic seconds, more than the model it bounds.
     - minor
     - A placement bound may spend at most a tenth of the allowance, and gives no floors where it does not finish. No library cell's bound spent more than 3% of it.
     - The per-model figures of the library's summaries in the run of doc/generation_figures.rst.
   * - G22
     - cmos_tbuf_x4 as four x1 stacks (32 fingers) still does not generate within the allowance of one cell with Metal2: the Metal1 attempt spends most of the allowance, and the Metal2 placement is undecided at 16 columns with what is left. Outside the flow, CP-SAT placed it with Metal2 in 18 columns and routed it in 3 deterministic seconds (10.08 um, clean in drc and lvs), while z3 found no routing of the same kind of placement within 200,000,000 steps.
     - serious
     - cmos_tbuf_x4 takes the predriver form of G9 at the same drive: each output device as wide as four x1 stacks in series. It has 14 fingers and draws in 8 columns (4.80 um) with both back ends, the area of sg13g2_ebufn_2. The four-stack form stays a draft and on the pending list. doc/cells.rst gives the comparison.
     - ``shwind_plan:draft:draft_tbuf_x4``; the fmax fixture runs of doc/cells.rst; cmos_tbuf_x4 in both sign-off configurations.
   * - G23
     - The layer reader of tests/test_generate.py kept each layer as a region that only iterated the layout's shapes, and such a region is empty once the layout is gone. The tests that a cell is drawn the same under two hash seeds, and the same beside other cells as alone, compared empty shapes and only the labels.
     - moderate
     - The reader merges each layer's shapes while the layout is open. Both tests now compare the shapes, and pass.
     - tests/test_generate.py::test_layer_reader_keeps_the_shapes_after_the_layout_is_gone; the planted patch layer_reader_lazy.
   * - C11
     - ``make compare`` stopped with a KeyError on the first preset or clear arc of the latch and the units, which have a rise or a fall table only, from 4c29111, when those cells entered cells/functions.toml, until this work. The comparison between grid points asked every arc for all four tables.
     - moderate
     - The comparison between grid points judges the tables that each arc has.
     - tests/test_second.py, a preset arc with its rise tables only; the compare run named in doc/characterisation.rst
   * - C12
     - Judged between grid points for the first time, two clear arcs of cmos_srlatch_x1 are outside 5% or 2 ps at the typical corner, both in fall_transition at 113 ps and 7.1 fF: S to QN 84.1 ps in the Liberty against 77.6 ps simulated, and R to Q 85.0 against 78.3. The fall transition bends sharply between the slews of 80 and 160 ps at loads of 5 to 10 fF. signoff's arcs check, which judges grid points, passes them.
     - minor
     - None yet. A point would be added to the latch's slew grid where it bends, which the characteriser's grid does not do per cell.
     - The between-points table of doc/characterisation.rst; this row.
   * - C13
     - OpenSTA timed the three-state cells 3 to 28% slow, adding Z's own capacitance to tables indexed by external load.
     - serious
     - Their tables are indexed by external load plus Z's capacitance of each edge.
     - tests/test_tristate_timing.py; the planted patch own_load_edge.
   * - C14
     - From rest, cmos_mux2_x2 fell from S 7 to 8% slower than its table, taken one window after a rise.
     - minor
     - Each fall entry is the slower of that fall and the fall from rest.
     - tests/test_settled_edge.py; planted patches second_edge_only and energy_any_edge.

The third round also ran the SCL bias at one fixed IREF and found it sound. At 100 uA, with a 2 um / 0.13 um mirror and 4 kOhm of rppd, the swing was 0.354 V typical and 0.362 V slow. The mirror current falls by about 8% as the VDS of the tail drops to 0.33 V, and that offsets the 12% rise of rppd.
