..
   ------------------------------------------------------------------
   design_review.rst  Design review findings, fixes and coverage
   ------------------------------------------------------------------

===============================
OperandArcs Design Review Table
===============================

1. Overview
===========

This table follows each finding on the OperandArcs design to the fix that
the plan carries and to the test or run that covers it. Rows R1 to R11 are
the findings of Design Review of the Architecture, Section 2. Rows S1 to S3
are three cases that were filed from a reading of OperandArcs Architecture
with nothing simulated. Each of them was run for this table, and Section 3
gives the runs and their figures. Rows P1 to P10 are the findings of one
reviewer who was given only the requirements and the plan of the
restructuring that brought one stimulus type, the deck module and the
logic module split by concept. The reviewer built the code, ran a
floating-point experiment and read the named code, and ran no ngspice.
Rows Q1 to Q10 are the findings of one reviewer who was given only the
requirements and the plan of the work on bad inputs, half-written outputs
and stale tables (OperandArcs Reliability). That reviewer read no code and
ran nothing. Rows T1 to T9 are the findings of one reviewer who was given
only the requirements and the plan of the CDL reader and the own function
and arcs checks. That reviewer read no project code, ran short scripts on
the kit's SPICE, CDL, Liberty and model card, and ran no ngspice. Rows M1 to M6 are the findings of those numbers in Design
Review of the Architecture, Section 3. Rows U1 to U8 are the findings of one
reviewer who was given only the requirements and the plan of the
three-state timing and the six added cells at tt_1p20V_25C. That reviewer
read no project code and ran ngspice decks and OpenSTA scripts of its own.
Rows V1 to V3 are failing cases that the first sign-off and own-check runs
of tt_0p40V_m40C found, rows V4 and V5 those of the first release run, and
rows V6 and V7 those of later release runs.
Row W1 is the cause of the table miss in V4, found by the ngspice sweep of
doc/review_cases/diagonal_band.py. Rows W2 to W9 are the findings of one
reviewer who was given only the requirements and the plan of the band
table that answers it. That reviewer read no project code and ran a
numerical model of the bend and one small ngspice deck of its own. The
plan it read took the band's first node from a symmetric extrapolation
across the diagonal. The kink of W1 was found after the review was asked
for, so the band was built with one field for each side instead.
Rows X1 and X2 are failing cases found while the kit-draws replay was built.
Rows D4 and D5 are findings of Design Review of the Architecture,
Section 4, made by one reviewer who was given the requirements and the
whole plan after the default timing group was redefined and the CI budget
was rebuilt. That reviewer ran OpenSTA 3.1 on small libraries of its own
and ngspice on the kit's netlists. Rows Y1 and Y2 are failing cases found
while the device sweeps were cut to a fifth of their cost. Row E1 is the
timed-path miss of ramp tables at tt_0p40V_m40C. Rows E2 to E9 are the
findings of one reviewer who was given only the requirements and the plan
of the input edges of Section 6.1, after they were built. That reviewer
read no project code and ran ngspice decks and OpenSTA scripts of its own,
emulating OpenSTA stage by stage. Where a row gives a measured figure, it
names the run that measured it. Rows E10 to E12 are the findings of one
reviewer who was given only the requirements and the plan of the input
capacitance of OperandArcs Design, Section 9, after it was built. That
reviewer read the committed libraries and no project code, and ran ngspice
decks and OpenSTA scripts of its own. Rows G1 to G10 are the findings of
one reviewer who was given only the requirements and the plan of the
centred input capacitance and the receiver-range bound, before they were
built. That reviewer read no project code and ran ngspice decks of its
own.
Row E13 is the timed-path miss of chains with one and two side receivers
per stage. Rows H1 to H10 are the findings of one reviewer who was given
only the requirements and the plan of a safe-side input capacitance, the
larger of the two stage delays of Section 9, under a class bound of 20%,
before it was built. That reviewer read no project code and ran no
simulation. The plan was measured and not kept (OperandArcs Design,
Section 9).

The first issue builds the device tables. R2 and R3 are therefore covered
today, by the own ``tables`` check (``operandarcs check tables``, run in CI)
and by the unit tests of the device module (tests/unit/test_device_*.cpp).
R7 and R11 are covered by the own ``arcs`` check, run in CI. R1, R8, M3 and
S1 are covered by the three-state timing of the eight cells and the own
``disable``, ``unseen``, ``capacitance`` and ``paths`` checks, run in CI.
D5 is covered by the own ``unseen`` check, run in CI.
Every other row is not built yet and names the part that will build its
coverage.

A finding is rated high when it ships a wrong figure or leaves a check that
cannot fail, and medium when the error is bounded or caught elsewhere.

2. Findings
===========

The findings are listed below with their failing case, severity, fix and
coverage. Sections cited are those of OperandArcs Design unless another
document is named.

.. list-table:: Findings, fixes and coverage
   :header-rows: 1
   :widths: 5 38 7 30 20

   * - Row
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - A fixed 10 kΩ disable pull to the opposite rail overpowers the
       enabled sg13g2_ebufn_2 driver. Z driven low rests at 0.397 V of a
       0.4 V supply at 25 C, and Z driven high at 1.001 V of 1.2 V, so the
       10% move is passed before TE_B switches and the disable measure does
       not cross at most corners.
     - high
     - The pull is sized per corner and edge by a DC run, in decade steps
       from 10 kΩ, so that the enabled output stays within 1% of its rail.
       The move is taken from the pre-edge level, and a level more than 1%
       off the rail fails by name (Section 6). S1 shows that the delay then
       follows the chosen decade.
     - Superseded by the fix of S1 and M3: no pull is used, and the
       disable delay runs to a 10% fall of the enable-gated transistor's
       conductance. Own ``disable`` check in CI against direct ngspice with
       the same load (5% or 2 ps), DisableKitRun.NgspiceAgainstSolver and
       FlowThreeState.EnableGatedTransistorOfEachEdge.
   * - R2
     - The PSP operating-point capacitance matrix leaves out overlap and
       junction charge. For a 0.74/0.13 µm NMOS at 0.6 V, cgg is 0.267 fF
       against 1.186 fF from an AC analysis and cdd is 0.003 fF against
       0.716 fF. On sg13g2_nor3_2 about 4.5 fF is lost on Y, 31% of the
       switched charge at 10 fF.
     - high
     - Terminal charges are integrated from the full capacitance matrix,
       and the total small-signal capacitances are compared in magnitude
       with an AC analysis within 2% (Section 5). The matrix is taken from
       ngspice AC runs, which hold intrinsic, overlap and junction charge,
       because intrinsic plus cgdol plus cjd from the operating point gave
       Cdd 3.1% off the AC value for the 1.48 µm NMOS at vg 0.9 V, vd 0.6 V,
       vs 0.1 V. The kit's drain and source charge is not a state function
       (a closed vg, vd loop moves 8.2e-18 C), so the table keeps the gate
       row and the diagonal exact and misses the drain and source cross
       terms by up to 0.21 fF; pending row ``miss:device-nonconservative-charge``.
     - Own ``tables`` check, run in CI by ``operandarcs check tables``,
       and the tests TablesCheck*.* and DeviceTable.* in
       tests/unit/test_device_check.cpp and test_device_table.cpp.
   * - R3
     - Current tables in asinh(I) cannot meet 1% near Vd = Vs, where the
       channel current changes sign with gds near 1 mS. For the 740 nm
       NMOS at Vg = 1.18 V and Vds = 38 mV, Hermite interpolation gives
       149 µA against 35.7 µA from ngspice, and a 1 mV grid still misses by
       225%. Stacks and the mux4 pass nodes work in that region.
     - high
     - The channel current is stored as ln(ids/(Vd − Vs)), junction and
       gate currents in tables of their own, and the table check includes
       bias points with \|Vds\| under 50 mV (Section 5).
     - Own ``tables`` check (1% or 1 pA off the grid, with points at
       \|Vds\| under 50 mV), run in CI by ``operandarcs check tables``, and
       the tests in tests/unit/test_device_grid.cpp and
       test_device_table.cpp.
   * - R4
     - The paired sigma check cannot see a dropped mismatch source. On
       sg13g2_nor3_2 A to Y rise at 0.4 V and -40 C, XP2 carries 12.5% of
       the variance, so dropping it leaves 0.935 of sigma, inside the
       0.891 to 1.140 interval. A fault in a step shared by the solver and
       the decks leaves the ratio at 1.000.
     - high
     - One draw table feeds the solver and a separate deck writer. The
       sigma check compares every sample (5% or 2 ps), a deck audit checks
       one source per transistor against A/sqrt(W·L·m), and the planted
       fault lands in one consumer only (Sections 7 and 10).
     - The deck audit half: the own ``decks`` check in CI, with
       DeckAudit.MissingAlterLineFails, DeckAudit.SpreadJustInsideAndJustOutside
       and DeckAudit.GarbledDeckFails. The per-sample half and the planted
       fault wait for the solver's samples (``unbuilt:sigma-check``,
       ``unbuilt:fault-dropped-mismatch-source``).
   * - R5
     - The chain study pools rising and falling stages. At 0.4 V and
       -40 C the nor3_2 fall is 29.5 ns with sigma 8.9 ns and the rise
       68.2 ns with sigma 5.4 ns. The pooled relative spread of 0.424
       predicts 0.0424 for the chain, which gives 0.0153, a ratio of 0.36.
     - high
     - Statistics are kept per stage index and edge, and one stage's
       relative spread is sqrt(mean variance) over the mean stage delay
       (Section 12).
     - Not built yet. Monte Carlo and LVF part: own ``chain`` check at the
       two CI corners.
   * - R6
     - A symmetric sigma understates the late tail at 0.4 V and -40 C. The
       nor3_2 A to Y fall with 10 fF is lognormal (sigma of ln 0.29,
       skewness 0.9), and STA's late 3-sigma delay is 56.9 ns against
       72.2 ns from ngspice, 21% optimistic.
     - medium
     - Early and late sigma come from a lognormal fit, with the moment
       tables ocv_mean_shift, ocv_std_dev and ocv_skewness, and a tail
       check runs against a 4096-sample solver run (Sections 7 and 10).
       S3 finds that this check alone is not enough.
     - Not built yet. Monte Carlo and LVF part: own ``tail`` check.
   * - R7
     - The enable arc's sense was taken from the output's direction. On
       sg13g2_ebufn_2, Z goes to 1 with A = 1 and to 0 with A = 0 as TE_B
       falls, so the plan would write a positive and a negative group where
       the kit ships one negative_unate enable arc, and the sign-off
       command would fail the positive group.
     - medium
     - The sense comes from the level of the related pin that enables the
       output, with one group per timing_type (Section 4).
     - The own ``arcs`` check, run in CI, finds the kit's one
       negative_unate three_state_enable and one positive_unate
       three_state_disable group of sg13g2_ebufn_2
       (ArcsCheck.LibraryCellsFindEveryShippedGroup), with
       KitLogic.Ebufn2ThreeStateArcs and Arcs.ActiveHighEnableSenses. The
       timed three-state arcs are not built yet (``unbuilt:three-state``).
   * - R8
     - OpenSTA counts a three-state pin's own capacitance in its net. With
       the shipped library, 4.5 fF of the 7.8 fF that OpenSTA puts on Z of
       sg13g2_ebufn_2 driving sg13g2_inv_1 is Z itself, so tables indexed
       by external load would be read 13% to 31% slow.
     - medium
     - Such tables are indexed by external load plus the pin's
       capacitance, as the kit does. The sign-off command's offset is
       listed as a 'tool:' row, and an ebufn_2 to inv_1 timed path is added
       (Section 9).
     - Own ``unseen`` check in CI with the pin's rise or fall capacitance
       subtracted, own ``paths`` check through sg13g2_ebufn_2 into
       sg13g2_inv_1 (10%), own ``capacitance`` check with the driver off
       (5%), FlowThreeState.PinCapacitanceAddsToEachEdgeInBothOrders and
       PathSta.ThreeStatePinCapacitanceOnItsNet. The sign-off offset stands
       as 'tool:' rows of signoff/pending.
   * - R9
     - Monte Carlo at every table point overruns both budgets. 94 edge
       tables at 49 and 126 points with 129 runs each make 1.9 million
       solver transients for the two CI corners, 78 minutes on 2 cores at
       4.8 ms each, and the release would need about 140 minutes on 8
       cores.
     - high
     - The LVF tables use an ocv template of every other nominal index
       entry with both ends kept, with all 128 samples there, which brings
       CI to about 34 to 41 minutes (Section 8).
     - Not built yet. Monte Carlo and LVF part: the 60-minute CI limit in
       .ci/run on 2 cores and the budget counts of Section 13.
   * - R10
     - The speed ratio rested on ngspice start-up, which is 50% to 91% of a
       one-cell run. The 100-stage chain at 1.2 V costs ngspice 17.2 s,
       while table lookups alone cost the solver 1.3 s per run.
     - medium
     - Budgets are counts times measured costs, the speed ratio is taken
       against ngspice analysis time in one batch, and CI runs the chain
       bare at the two CI corners only (Sections 12 and 13).
     - Speed benchmark part: ``operandarcs benchmark``, run by hand
       (Section 13.1 of OperandArcs Design), with BenchmarkTime,
       BenchmarkRatio and BenchmarkKitRun.DelayAsInTheReferenceDeck. It
       misses the budget of 20 at tt_1p20V_25C
       (``miss:speed-benchmark``). Chain part: not built yet.
   * - R11
     - The side-input rule kept inputs behind an off transmission gate. For
       sg13g2_mux4_1 S0 with S1 low, an internal node switches whenever A2
       and A3 differ, so the rule kept A2 and A3 and wrote 12 when
       conditions where the kit writes 4.
     - medium
     - Only switching nodes from which the output is reached count as path
       nodes (Section 4).
     - The own ``arcs`` check, run in CI, finds the kit's four conditions
       each for sg13g2_mux4_1 S0 and S1
       (ArcsCheck.LibraryCellsFindEveryShippedGroup, OperandArcs Timing
       Arcs Against the Kit, Section 2.2), with
       KitLogic.Mux4DropsInputsBehindOffGates.
   * - M1
     - Two CI corners with ten to twelve classes and five figures each make
       100 to 120 tests at 99%, which a correct library passes together
       with a probability of 0.30 to 0.37. At 1.2 V a flipped mean shift
       of 0.012 ps passes inside its ±0.30 ps interval.
     - high
     - Every statistical check sets its level for the number of tests in
       its run. Each written LVF figure is recomputed from the same
       samples by a second implementation, and a 4096-sample run tests
       the tail at one point per corner (Sections 2 and 10).
     - The decks check's level: DeckStatistics.CorrectedLevel, and 50 of
       50 other seeds pass (OperandArcs Mismatch, Section 3). The written
       figures and the tail are not built yet (``unbuilt:lvf-moments``,
       ``unbuilt:tail-check``).
   * - M2
     - One absolute sigma bound cannot serve a class whose sigmas differ
       twentyfold. At tt_0p40V_m40C, nor3_2 A to Y fall has sigma 9.89 ns
       at 10 fF and near 200 ns near the largest load.
     - high
     - A class is one arc, edge and table kind at one corner, checked at
       points whose sigmas lie within a factor of 1.5 (Section 2).
     - Not built yet. Monte Carlo and LVF part: own ``sigma`` check
       (``unbuilt:sigma-check``).
   * - M3
     - A disable pull sized at nominal leaves the output 0.1% to 1% off its
       rail. At 0.4 V and -40 C the worst of 128 samples has about 2.1 times
       the nominal on-resistance, so a nominal offset above 0.47% fails the
       1% test and the arc leaves the library.
     - high
     - The disable delay is defined by the conductance of the enable-gated
       output transistor falling to 10%, in the solver and in ngspice, with
       no pull (Section 6).
     - Own ``disable`` check in CI, DisableKitRun.NgspiceAgainstSolver and
       DisableMeasure.CrossingBeforeTheInputThresholdIsNegative. The
       Monte Carlo samples of the disable arc are not built yet
       (``unbuilt:monte-carlo``).
   * - M4
     - CI cannot finish within the hour when Monte Carlo runs on sweeps of
       the full bias range at every corner.
     - high, then medium
     - Each corner sweeps only its own bias range, the w offset is a width
       scale, and Section 13 carries the CI arithmetic. The solver's sample
       runs and the sweeps are cut first where an estimate passes a budget.
     - The wall time that .ci/run prints. The solver's samples are not
       built yet (``unbuilt:monte-carlo``).
   * - M5
     - The kit-draws F test cannot resolve the error it guards. Its 99%
       interval for 127 and 127 degrees of freedom accepts sigma ratios
       from 0.795 to 1.254, wider than the 14% class bound.
     - medium
     - A paired replay. The kit's own run prints each instance's drawn
       delvto, factuo, w and l, and those values are replayed through the
       sample decks (and later the solver), each sample within 5% or 2 ps.
     - The own ``replay`` check in CI at both corners, KitReplay.* and
       SampleDeck.AltersEveryTransistorOfEveryBench. The solver's replay
       waits for ``unbuilt:sigma-check``.
   * - M6
     - Every stage of the chain got the same draw, because the draw key held
       the cell and the transistor name but not the instance.
     - high
     - The key holds the instance path, empty for a cell characterised
       alone, so no existing draw changes (Section 7).
     - Draws.TwoInstancePathsNeverShareADraw and
       Draws.AddingTransistorOrCellChangesNoOtherDraw.
   * - S1
     - Holds. On sg13g2_ebufn_2 at 1.2 V and 25 C the 0 to Z edge takes a
       100 kΩ pull, at which the enabled output sits 0.97% of the supply
       off its rail, so a 3.5% weaker driver selects 1 MΩ. With 300 fF the
       plan's disable delay is then 33.0 ns instead of 3.39 ns. The
       conductance of the enable-gated stack transistor falls to 10% in
       0.068 ns at every pull and load (Section 3.1 below).
     - high
     - The disable delay runs from the input threshold until the channel
       conductance ids/(Vd − Vs) of the enable-gated transistor in the
       output stack falls to 10% of its pre-edge value, in the solver and
       in ngspice.
     - Own ``disable`` check in CI on the new definition, and the disable
       points of the own ``unseen`` check. Run:
       doc/review_cases/disable_delay.py.
   * - S2
     - Holds. The plan draws the threshold term only, and its ngspice
       reference uses the same draws. On sg13g2_nor3_2 A to Y fall with
       10 fF, the other three kit terms add 4.9% (3.0% to 7.9%) to sigma at
       1.2 V and 25 C and 1.7% (1.1% to 2.8%) at 0.4 V and -40 C, which the
       class bound of 14% cannot show (Section 3.2 below).
     - medium
     - The draw table and the ngspice reference carry all four mismatch
       terms of the kit's mos_tt_mismatch section (delvto, factuo, dw and
       dl) with the kit's own spreads, and the replay ties the sample decks
       to the kit's own agauss draws of all four (M5).
     - The own ``replay`` check in CI, which prints the share of sigma that
       factuo, w and l carry at each CI corner (OperandArcs Mismatch,
       Section 4). The solver's half waits for ``unbuilt:sigma-check``.
       Run: doc/review_cases/mismatch_sigma.py.
   * - S3
     - Holds. For sigma of ln(delay) 0.29 the late sigma is 0.462 and the
       early 0.194 of nominal, the mean shift 0.043 and the skewness 0.915.
       The plan's sigma and tail checks read neither the early table nor
       the moment tables, so a halved early sigma or a flipped sign of mean
       shift or skewness passes both (Section 3.3 below).
     - high
     - The sigma check fits the ngspice samples of the same draws as the
       Liberty and compares every shipped figure (early and late sigma,
       mean shift, standard deviation and skewness) with that fit. Pending
       row ``miss:review-early-sigma-and-moments-check``.
     - Not built yet. Monte Carlo and LVF part: own ``sigma`` and ``tail``
       checks. Run: doc/review_cases/lognormal_moments.py.

   * - P1
     - Step 1 of the restructuring was committed alone (fad39a7). It added
       cell_inputs and cell_outputs to the netlist module while the solver
       bench still defined them, so operandarcs and unit_tests failed to
       link at that commit.
     - high
     - The solver's copies were removed in the next commit (66eb7d8). The
       figures before the change were taken at f127243.
     - The build step of the test command.
   * - P2
     - The core library lists its module folders by hand, so a new deck
       module would have been left out of the build with every call into
       it undefined.
     - high
     - src/deck is in the core sources of the build.
     - The build step and the tests Template.*, DeckParts.*,
       DeckAssembly.* and BenchNodes.*.
   * - P3
     - One ramp function changes the decks' ramp from slew/0.6 to
       slew/(0.8 − 0.2), which is larger by 1.9e-16 relative. The
       reviewer's floating-point experiment took the slews the decks use
       (every slew index entry and unseen point of the committed 1.2 V
       Liberty, the 120 ps path slew and the 18.6 ps pin-charge slew) and
       found 4 of 147 printed run ends and steps changed in their ninth
       digit, all in reruns shortened to twice the last threshold time.
     - medium
     - None to the arithmetic. One ramp function is the requirement, and
       the solver's arithmetic is the one kept, so the Liberty does not
       move. The decks written before and after were compared byte for
       byte and the own checks' figures line by line (Section 5 below).
     - The comparison of Section 5 below.
   * - P4
     - The reference ramp refused a slew that is not positive and slew
       thresholds out of order, and the solver's ramp did neither.
     - medium
     - ramp_time refuses a slew that is not finite and positive and
       thresholds out of order. bench_thresholds refuses slew thresholds
       out of order or outside the supply.
     - StimulusRamp.UnorderedThresholdsOrBadSlewFail and
       BenchThresholds.UnequalOrUnorderedFail.
   * - P5
     - Merging the port classifiers drops the logic's "drives no port"
       refusal and its floating-gate check for a cell built in code.
     - medium
     - analyse refuses a cell without an output and calls the netlist's
       check_gates.
     - Ports.CellDrivingNoPortFails, Ports.FloatingGateFails and
       Ports.PortOnNoTransistorFails.
   * - P6
     - A stimulus written as four braced values still compiles after the
       expected output edge is added as the fourth field, and then sets the
       edge silently.
     - low
     - Every stimulus in the code and the tests names its expected edge, and
       simulate_arc fails a run whose output starts at the rail that its
       expected edge ends on.
     - SolverBench.OutputAgainstExpectedEdgeFails and
       SolverBench.EnableArcStartsFromHeldRail.
   * - P7
     - CellLogic holds stages and arcs while the arc and function code takes
       a CellLogic, so the split headers could include each other.
     - medium
     - The arc and function headers declare CellLogic ahead, and logic.hpp
       includes them.
     - The build; each logic header compiles on its own.
   * - P8
     - Moving the threshold conversion into the solver makes the solver
       include the Liberty header and parser, against the flow.
     - medium
     - SwitchThresholds stands in a header of the solver with no includes,
       and bench_thresholds is in the Liberty header module.
     - The build; src/solver includes no Liberty header.
   * - P9
     - Concepts still written twice. Assignment stood in two headers,
       first_run_length carries a third ramp formula, the bench instance
       name xb<N> is written in the templates and rebuilt by the pin-charge
       deck, and psp_instance builds ngspice device paths in the device
       module.
     - low
     - Assignment stands in the netlist module only. first_run_length is a
       guess of the run length, not the ramp, and changing it would move
       the first run of every deck, so it stays. The instance and device
       paths move to the deck module with the sample decks, which need them
       for their alter lines (``unbuilt:monte-carlo``).
     - The build.
   * - P10
     - The deck module cannot yet write a Monte Carlo sample deck. The head
       and tail keys of assemble_deck are fixed, the arc and pin-charge
       benches both number from 0 with the names vb<N>, xb<N> and cb<N>,
       no function gives the path of a transistor inside a bench, and the
       two templates take their step by different rules.
     - medium
     - assemble_deck takes more head and tail keys (a sample's number and
       seed, its alter lines), and transistor_instance gives the ngspice
       path of a transistor inside a bench. A sample deck holds arc benches
       of one template, numbered from 0 in each sample. No sample deck
       holds pin-charge benches yet, so the two numberings and step rules
       never meet in one deck.
     - DeckAssembly.SampleHeadAndTailKeys,
       DeckAssembly.TransistorInstancePath,
       SampleDeck.AltersEveryTransistorOfEveryBench and the own ``decks``
       check.
   * - Q1
     - A failed run still publishes a Liberty. With corners renamed one by
       one, a reader failure at the second corner leaves a new first corner
       beside an old second one, and an arc that misses without a pending
       row would still be written.
     - high
     - Every corner is written under a temporary name and read by OpenSTA
       and Yosys. The files are renamed only when every corner has been
       read and no arc misses without a row. Otherwise they are removed.
       Each rename is atomic, but a rename that fails after an earlier one
       has succeeded leaves the earlier corner replaced.
     - FlowPublish.LaterCornerFailureKeepsEveryPreviousLibrary,
       FlowPublish.FailedReadKeepsPreviousLibrary, LibraryStage.*
   * - Q2
     - An ``arc:`` row holds only a name, so an arc that misses by 40% is
       dropped under a row written for 6%, and a row whose arc now passes or
       that names no arc is ignored.
     - high
     - A row must give its reason with the measured miss. A row whose arc
       passes, or that names no timing group of its cell, stops the run
       with the row's line. A row at a corner of another limits file in the
       same folder is left to that plan. The miss is printed on every run,
       but a worse miss than the row's text is not caught, because the text
       is not parsed.
     - BuildPlan.BadArcRowsFailNamingTheRow,
       BuildPlan.ArcRowAtCornerOfAnotherPlanIsLeftToIt,
       FlowArcRows.RowNamingPassingGroupIsStale,
       FlowArcRows.RowNamingNoGroupFails
   * - Q3
     - A content checksum over the body alone lets 8 bytes overwritten in
       the header (temperature, an axis, a point count) pass.
     - high
     - The checksum is the file's trailer and covers every byte before it,
       header included.
     - DeviceLibrary.DamagedFilesAreReportedAndRebuilt (11 offsets in the
       header, grids and checksum, 8 lengths cut, bytes appended)
   * - Q4
     - The deck key cannot see an ngspice upgrade, a change to the code
       that makes a table from its sweeps, or the kit's .spiceinit.
     - high
     - The key takes the ngspice version line, a hash of the four table
       sources made by CMake, the kit's .spiceinit and model files and every
       rendered sweep deck. A .spiceinit in HOME is not in the key, and
       need not be: ngspice looks in HOME only when the current folder has
       none (ngspice manual page, option -n), and the tool writes one into
       every run folder.
     - DeviceDecks.DeckKeyFollowsEveryInput,
       DeviceLibrary.ChangedDeckKeyIsReportedAndRebuilt
   * - Q5
     - Tests that pass on broken code: a section lookup alone passes decks
       that still load mos_tt, a fake table builder cannot see shared
       scratch folders, and an up-front PATH check never reaches the
       temporary Liberty.
     - high
     - Each deck is rendered for ff and searched for mos_ff. The temporary
       Liberty is tested with a fake sta that exits 1. Two processes on an
       empty cache and an ff corner were run once each, with the results in
       OperandArcs Reliability, Section 3. Neither run is a CI step, because
       each sweeps every table again.
     - DeviceDecks.FfDecksUseFfSection, TablesCheckDeck.ProcessSection,
       FlowPublish.FailedReadKeepsPreviousLibrary,
       DeviceLibrary.TwoLibrariesPublishTheSameTables, runs of OperandArcs
       Reliability, Section 3
   * - Q6
     - Table file names carry geometry, process and temperature only. Two
       corners whose sweeps differ by supply, or two tool versions sharing a
       cache, would rebuild each other's tables.
     - medium
     - None today. Every corner is swept over the same range, so no two
       corners of one process and temperature need different tables. When
       the range follows the supply (low-supply corners), the range goes into
       the name. A build folder holds the cache of one tool version.
     - Not built yet. Low-supply part: device tables per range.
   * - Q7
     - Temporary and probe files named by process ID collide across
       containers, and mkstemp leaves tables unreadable to other users.
     - medium
     - Temporary Liberty files, tables and the folder probe are made with
       mkstemp, and published files get mode 0644 less the umask.
     - LibertyWriter.TemporaryFileTakesUmaskMode,
       DeviceTableFile.PublishedWithModeLessUmask
   * - Q8
     - Only the output folder is probed, so an unwritable build folder fails
       after the solves, and every command demands sta and Yosys.
     - medium
     - The build folder and its device/ and runs/ are probed too. ngspice is
       required by every command, sta and Yosys by characterise and check
       paths only.
     - BadInput.build_not_writable, BadInput.ngspice_missing,
       BadInput.sta_missing, BadInput.yosys_missing
   * - Q9
     - The miss of an open interval is loosely defined: which midpoint, and
       which tables the bound covers.
     - medium
     - The miss is taken at the interval's worst test point, a midpoint on a
       grid line or a cell centre, against the solver there. The bound of 5%
       or 2 ps covers the delay and transition tables, the only ones
       refined. No power table is written.
     - OpenIntervalBound.*
   * - Q10
     - The worker parser takes " 4" and "+4", a build folder at the source
       root sends the default output into the committed lib/, and progress
       lines of several workers can mix.
     - low
     - Worker counts are digits only, from 1 to 4096. The source tree is
       refused as build folder. Progress lines are written whole under one
       lock and flushed.
     - Workers.CountFromTextIsStrict, BadInput.build_is_source
   * - T1
     - The function and when comparisons could judge the derived truth
       table and never the text that ships, so a writer that drops a
       parenthesis (``!A*B`` for ``!(A*B)``) would pass.
     - high
     - On every row the switch-level level, the derived function and
       three_state read back from their text, and the kit's text must
       agree. Each when and sdf_cond is read back and must hold exactly the
       states of its condition. The switch level takes no expression, so
       a parser fault shows as a difference from the kit.
     - FunctionCheck.DroppedParenthesisInDerivedTextFails,
       FunctionCheck.SwitchLevelAloneDiffering,
       ArcsCheck.WhenOrSdfTextNotHoldingItsStates, Expression.*
   * - T2
     - Derived conditions that the kit lacks were only listed. Four of the
       nine conditions of sg13g2_a221oi_1 C1 could switch nothing or
       overlap and would still be written with tables.
     - medium
     - Every derived condition is checked against the kit's function. Each
       state must switch the output with the condition's sense, no state
       may lie in two conditions, and together they must hold every state
       that switches the output.
     - ArcsCheck.ConditionSenseAgainstFunction,
       ArcsCheck.StateMissingOrRepeatedFails,
       ArcsCheck.StateThatDoesNotSwitchFails, and
       KitLogic.EveryCombinationalCellAgainstKit on 58 kit cells
   * - T3
     - The model card's junction formulas differ from the kit's SPICE by
       up to 3.8e-4 in 41 values of 11 cells (ad of sg13g2_buf_8 XN1 is
       1.125e-12 in the SPICE and 1.1248e-12 by the formula), so a CDL
       cell would select other device tables than its SPICE form.
     - medium
     - The computed values are rounded to the 4 significant digits that
       the SPICE prints and then compared exactly. With the rounding left
       out, KitCdl.MatchesSpiceForm fails.
     - KitCdl.MatchesSpiceForm, KitCdl.JunctionsRoundLikeSpice,
       CdlJunctions.*
   * - T4
     - sg13g2_antennanp has its input A on diodes only and sg13g2_sighold
       marks its signal port SH as B, so the planned direction rules
       would refuse two kit cells.
     - medium
     - An I port may sit on gates or diodes but on no channel, and B is
       allowed on any port. The SPICE reader already read the antenna
       diodes.
     - KitCdl.MatchesSpiceForm (all 84 cells), Cdl.InputOnDiodesOnly
   * - T5
     - The fault's command ran a binary that only the fault's build step
       made, so the command could not pass on a clean copy.
     - medium
     - The command builds the tool in build/fault of the copy before it
       runs the arcs check.
     - signoff faults check in ``signoff run signoff/ci.toml``
   * - T6
     - A fault that only removes whole arcs (sg13g2_nand2_1 A) is caught
       without the when comparison ever failing.
     - medium
     - The tie-off also removes the B = 1 condition of sg13g2_xnor2_1 A
       and turns that arc negative_unate, and the fault's expected line
       names the lost when condition.
     - signoff faults check, tie_off_side_input.patch
   * - T7
     - Nothing showed that a stale arcs document fails CI.
     - low
     - The tool compares the document itself (``check arcs --doc``) and
       writes only cell and pin names, in the limits file's cell order.
     - LogicCheck.arcs_document_stale, LogicCheck.arcs_document_short,
       LogicCheck.arcs_document_missing, LogicCheck.arcs_document_written
   * - T8
     - Comparing the output level alone hides a function that differs on
       Z rows (``A&!TE_B`` against the kit's ``A`` on sg13g2_ebufn_2).
     - low
     - The function is compared on every row, Z rows included.
     - FunctionCheck.FunctionComparedOnHighImpedanceRows
   * - T9
     - A kit when that names the related pin or an unknown pin has no
       value over the side inputs.
     - low
     - Such a when is an error.
     - ArcsCheck.GarbledOrMisplacedKitWhenFails
   * - U1
     - A disable transition taken as the time for the conductance to fall
       from 80% to 20% reaches 1.48 ns at a 2.5 ns TE_B slew. OpenSTA keeps
       the largest slew of all arcs into a pin, so the Z slew became
       1.48 ns and the sg13g2_inv_1 delay behind it rose from 0.105 ns to
       0.219 ns in the reviewer's run.
     - high
     - The output holds its level on its load when the driver turns off, so
       a disable edge launches no slew and its transitions are written as
       zero. OpenSTA requires the tables (Warning 1210 without them). The
       solver and the ngspice bench fail by name when the output passes its
       first slew threshold during the run (Section 6).
     - DisableMeasure.OutputPassingItsSlewThresholdFails,
       LibertyWriter.DisableTransitionJustOffZeroFails, own ``disable``
       check in CI.
   * - U2
     - Once the enable edge lifts net2 above VDD, XP2 of sg13g2_ebufn_2 runs
       reversed. A derivative taken at the drain terminal then adds gm, and
       the first run of the own ``disable`` check, at 9a924de, found the
       1 to Z delay 10.6% long (45.3 ps against 40.9 ps). The reviewer also warned that
       a one-sided slope over a table step misses by up to 30% at the 10%
       point.
     - medium
     - gds is taken at the effective drain, as the PSP model reports it. A
       finite-difference run on a reversed PMOS gave gds 5.397e-5 S against
       dI/dVs 5.40e-5 S and dI/dVd 7.29e-5 S. The solver takes the
       derivative from the Hermite tables, not from a one-sided step.
     - DisableKitRun.NgspiceAgainstSolver (XP2 12.29 ps against 12.28 ps,
       XN3 51.12 ps against 51.51 ps in its run at 93d44b9), own
       ``disable`` and ``unseen`` checks in CI.
   * - U3
     - sg13g2_a221oi_1 C1 rising with three PMOS in series gives a 7.29 ns
       transition at 0.6 pF, which needs 9 slew entries, not 8.
     - medium
     - The load index of the delay template ends at 0.3 pF, where the same
       side state gives 3.686 ns in the library of the CI run at f8828dc,
       so 8 entries cover it. At 0.6 pF a solver run at 102a976 gives
       7.283 ns against 7.286 ns from ngspice. The
       probe takes every when group at the last slew and load and repeats
       at each new last entry, so no entry count is fixed.
     - The final slew check of characterise, which refuses a written
       transition past the last entry.
   * - U4
     - With 16 points per axis the enable arc of sg13g2_ebufn_2 kept
       intervals open beyond 2 ps (3.66 ps at 2.20 ns slew and 5.2 fF
       external load, in a characterise run on the tree before 102a976). The reviewer read the bend as smooth and asked for
       refinement on both the 2.5% and the 1 ps limit.
     - medium
     - Refinement already requires both limits. The axes take up to 24
       points, at which one interval stays open within the bound
       (1.04 ps in the CI run at f8828dc). Loads in the figures are external, and the written index
       adds the pin capacitance.
     - characterise in CI prints every open interval.
   * - U5
     - Default groups whose slowest condition changes across the table
       carry a jump in their transition table (sg13g2_xnor2_1 A rise steps
       by 46 ps at 0.0186 ns slew in the CI run at f8828dc). No grid
       resolves it, and with such groups refined to 24 points characterise
       took 53 CPU minutes at d5f88a0, against 13 with the jump search at
       01fd258.
     - medium
     - The jump is found by bisection where the slowest state changes, and
       a jump beyond the bound leaves the group out without refinement,
       listed with its size. The reviewer removed the default groups of the
       kit's xnor2 and found the same worst path and slew in OpenSTA, which
       uses every when group.
     - Superseded by the rule of Section 4: a default group carries the
       largest transition of its side states, which does not jump where the
       slowest state changes. The jump search and its tests were removed,
       and the default groups are refined like any other group.
       FlowEdges.DefaultTakesSlowestDelayAndLargestTransitionInBothOrders,
       FlowEdges.GroupRuleFollowsWhen and row D5.
   * - U6
     - OpenSTA times TE_B through the disable arc into sg13g2_inv_1, a path
       that ngspice cannot match.
     - medium
     - The timed path ties TE_B low in its netlist, so only A to Z to Y is
       timed.
     - tests/cases/path_ebufn_inv.v, own ``paths`` check in CI.
   * - U7
     - Negative delays in a TE_B group could upset OpenSTA or Yosys.
     - low
     - None needed. A library with -0.05 ns on every TE_B delay was read
       with no warning by both, and OpenSTA showed an arrival of -0.05 ns.
     - The readers in characterise, run in CI.
   * - U8
     - Keys of pending arc rows could not tell the enable and disable
       groups of one pin apart.
     - low
     - A three-state group's key carries its timing type. The when text is
       part of every key, and a row names a whole group.
     - BuildPlan.ThreeStateKeysCarryTheirType.
   * - V1
     - At 0.4 V and -40 C the pin-charge run ended on the node rate per
       ramp time while the inner stage of sg13g2_ebufn_2 was still
       switching after an 18.6 ps edge on A. The library gave 2.06 fF for
       A rising where the sign-off measured 2.82 fF, beyond its factor of
       1.35. The own capacitance check stopped by the same rule and could
       not see it.
     - high
     - A charge run, in the solver and in the check's ngspice benches, also
       waits until every stage output that the switch-level logic drives
       after the edge lies within 2% of VDD of its rail (Section 9). A rate
       rule over the whole run was tried and never ended on sg13g2_nor3_2,
       whose stack nodes creep with the log of time.
     - SolverBench.InputCapacitanceWaitsForStageOutputRails,
       ChargeReadings.StageOutputOffItsRail, KitLogic.Ebufn2RailsAfterEdge,
       and the sign-off and own capacitance checks at tt_0p40V_m40C in CI.
   * - V2
     - At 0.4 V and -40 C a rising B on sg13g2_xnor2_1 with A high couples
       Y above its 20% slew threshold on edges faster than 1.93 ns at 1 fF,
       so the rise transition jumps from 130 ns to 24.6 ns there. An
       ngspice run of the kit netlist shows the same bump (80 mV 13.1 ns
       after a 1.9 ns edge).
     - medium
     - None in the table, because the measured quantity itself jumps. The
       group is left out with its miss, and its row in signoff/pending
       names the cause. The group with A low is written. The default group
       of B takes the larger transition of A low and A high, misses near
       the same point and is left out with a row of its own.
     - The refinement of characterise, which finds the miss at every CI
       run.
   * - V3
     - At 0.4 V the slew index starts with 18 entries, and a limit of 24
       points per axis left fifteen groups with slew intervals between
       2.5% and 4.8% open at slews of 77 ns to 455 ns.
     - medium
     - The limit is 32 points per axis, and 48 for intervals beyond the
       bound (Section 8). Only the left-out group of V2 then stays open.
     - The open-interval lines of characterise and the sign-off's points
       between entries at both CI corners.
   * - V4
     - At 125 C the sweep refused the 8.96 um PMOS of sg13g2_buf_8, because
       its drain junction leaks 1.05 nA beside a 2.09 nA channel and the
       sign check on the channel current started at 1 nA. Once swept, the
       table missed the source current by 1.18 pA, 1.18 times the limit, at
       7 mV across the channel in subthreshold, where the source junction
       leakage balances the channel and the source current crosses zero
       (68.4 pA against 67.2 pA, beside 0.86 nA in the drain).
     - medium
     - The sign check starts at 100 nA, where a reversed sign still shows
       at every strong point. The table miss is mended by the band of W1.
       With the code of b26ca94 the tables check passes at all twelve
       release corners (132 tables). That PMOS at tt_1p20V_125C reaches
       0.039 of the current limit at worst, and the worst current of any
       table is 0.139 of the limit.
     - CurrentSweep.LeakageBesideWeakChannelPasses, and the tables check
       at every release corner.
   * - V5
     - The sign-off loads a three-state pin's index as external load at
       every release corner, and on nine TE_B rise items the enable delay
       bends too sharply in load for the table at the index plus Z's
       capacitance to show the cause.
     - low
     - None in the library. Each item stands as a 'tool:' row, and the
       nine were run again in the own reference deck at the same slew
       with the external load less Z's capacitance, where each passes.
     - The release run and its sign-off, and the unseen check at every
       release corner.
   * - V6
     - At tt_0p60V_125C the TE_B enable group of sg13g2_ebufn_2 filled 32
       slew entries and still missed by 17.56% (9.52 ps) at 15.97 ns, so
       it was left out.
     - medium
     - Intervals beyond the bound split on up to 48 entries (Section 8).
     - The release run.
   * - V7
     - The release run of 218fad6 failed the capacitance check at
       tt_0p60V_25C, sg13g2_xnor2_1 B falling 5.16% off ngspice, and read
       every centred pin 3.8% to 4.0% high at tt_0p80V_25C. The ngspice
       ladder and the pins ran at different steps, in decks of 32 benches.
     - high
     - Fixed. One bench a deck, one step for ladder and pins, and the step
       check on the same decks (OperandArcs Design, Section 10.1).
     - The capacitance check at every release corner on that run's
       libraries.
   * - W1
     - The kit's PSP ids/(Vd − Vs) has a kink on Vd = Vs and bends within
       about 15 mV of it, which a 25 mV grid cannot follow. For the 8.96 µm
       PMOS at 125 C, mirrored vg 0.45 V and vs 0.40 V, ln G lies 0.99%
       below the smooth polynomial through the grid nodes at 0.5 mV and
       0.47% at 4 mV, and the slope of G against Vd changes from
       -1.75e-6 S/V to -1.30e-6 S/V across the diagonal.
     - high
     - A band table over gate, source and \|Vd − Vs\| up to 25 mV with a
       2.5 mV step corrects ln G, one field for each sign of Vd − Vs
       (Section 5). Its nodes come from a band sweep deck of each table.
     - DeviceTable.BandFollowsBendOffGrid,
       DeviceTable.BandSlopesMatchDifferencesAcrossItsEdge, and the three
       band points of the tables check (1.0 mV, -3.5 mV and 8.5 mV across
       the channel) at every corner. Run:
       doc/review_cases/diagonal_band.py.
   * - W2
     - The band's value on the diagonal, taken by extrapolation from both
       sides at once, misses the true limit by 0.24% at 125 C in the
       reviewer's model of the bend, where the channel current below
       2.5 mV is largest for its size.
     - high
     - Each side is extrapolated on its own from its six nodes, which are
       smooth on that side of the kink, and the two values are averaged.
       The reviewer's model was a smooth bend without the kink of W1, and
       its 0.24% does not apply to the band as built.
     - The tables check points at 1.0 mV, -3.5 mV and 8.5 mV across the
       channel, at worst 0.054 of the current limit over the twelve
       release corners with the code of b26ca94, and
       DeviceTable.BandFollowsBendOffGrid, whose two sides have different
       shapes.
   * - W3
     - PSP's ids output is a magnitude, so a band read as a signed current
       would hold no logarithm below the diagonal, and a sign slip in a
       PMOS table could pass a check that is even in Vd − Vs.
     - medium
     - The band takes ids over \|Vd − Vs\| exactly as the channel sweep
       does, in the mirrored frame.
     - BandSweep.ReadsRatioBesideTheDiagonal for both types, and
       DeviceTable.BandFollowsBendOffGrid on an NMOS and a PMOS table
       with a bend that differs between the sides.
   * - W4
     - On the first and last source planes the band reaches drain
       voltages up to 25 mV outside the channel grid, where the channel
       extends linearly. The band is zero at 25 mV by construction, which
       is exact only where the drain lies on a channel node.
     - low
     - None. Both cases lie beyond the grid's own ends, 0.15 V outside
       the supply rails, and the band nodes inside 25 mV are measured
       against the same linear extension that the lookup uses.
     - No test. This is a listed weakness of the band, not a miss of any
       check.
   * - W5
     - A band stored as a difference from the channel interpolant goes
       stale if the interpolation changes without a new sweep, and a band
       formed before the channel sweep ends would read a half-filled
       grid.
     - medium
     - None needed. The table key hashes the sources that build tables
       (device_table.cpp and hermite_grid.cpp among them), and the band is
       formed in make_table after every sweep of the batch has ended.
     - DeviceDecks.DeckKeyFollowsEveryInput for the decks, and the table
       sources hash of CMakeLists.txt.
   * - W6
     - The new deck and layout version sweep every table again, which might
       push CI on two cores past 60 minutes.
     - medium
     - None needed. CI starts from an empty build and sweeps every table
       in any case, and the band deck of a 1.2 V table sweeps 70,699
       points beside the 226,981 of its current deck and the AC decks of
       its charges.
     - The time that .ci/run prints.
   * - W7
     - ngspice gives the middle point of the offset sweep as -2.6e-18 V,
       not 0, so a reader that tested for zero would take a ratio there.
     - low
     - The middle point is dropped by its index.
     - BandSweep.ReadsRatioBesideTheDiagonal.
   * - W8
     - One band check point at -3.5 mV would miss an error on the
       diagonal's first interval and a slip on one side.
     - low
     - The tables check has band points at 1.0 mV, -3.5 mV and 8.5 mV,
       and the point of V4 (vd 0.420 V, vs 0.413 V) stays among its
       points.
     - TablesCheckPoints.OffGridInEveryRegion.
   * - W9
     - The plan's unit tests covered neither the diagonal value against
       an analytic limit, nor a bend that differs between the sides, nor
       a PMOS table.
     - low
     - The analytic bend of the tests has a different polynomial on each
       side with one value on the diagonal, and runs through NMOS and PMOS
       tables.
     - DeviceTable.BandFollowsBendOffGrid,
       DeviceTable.BandSlopesMatchDifferencesAcrossItsEdge,
       DeviceTable.BandWithoutLogarithmFails, BandSweep.*.
   * - X1
     - The kit's own Monte Carlo draws changed from one ngspice process to
       the next. ``set rndseed`` in the control section comes after the
       deck's agauss draws and did not fix the later mc_source draws
       either, and ``.options seed`` gave every mc_source the same draws,
       so 128 runs would have been one sample.
     - medium
     - Each kit deck calls ``setseed`` once and mc_source before every run,
       from seeds fixed by the configuration (OperandArcs Mismatch,
       Section 1).
     - KitReplay.KitDeckUsesTheMismatchSection, and two runs of
       ``operandarcs check replay`` at 474d2a4 with identical output.
   * - X2
     - The first replay ran its kit and replay decks at four first run
       lengths over 200 steps, 85 ps at 1.2 V, because a kit deck cannot
       rerun one sample longer. Replay sample 1 of the run at 474d2a4 gave
       101.89 ps at that step, 105.14 ps at 20 ps and 105.64 ps at 1 ps, so
       every figure of the replay was 3.5% short while the paired
       comparison still passed.
     - medium
     - The replay first settles a nominal run through the reference runner
       and takes three times its output edge as the run length, at a step
       of a hundredth of that edge (OperandArcs Mismatch, Section 4).
     - The nominal delay that the replay check prints, 102.373 ps at
       31ffc95, against 102.380 ps from doc/review_cases/mismatch_sigma.py
       at the same point.
   * - D4
     - The order of budget cuts rested on a share that the measured times
       contradict. The plan named the solver's samples and the sweeps as
       nine tenths of CI, while the two fault compiles were as large.
     - medium
     - Section 13 ranks the cuts by the shares of a CI run pinned to two
       cores and builds the Monte Carlo estimate from each cell's measured
       cost per transient at each CI corner, with the counts behind each
       row. The fault compile goes through ccache and the sweep through
       operating-point values (Section 5).
     - The CI run named in Section 13, and
       doc/review_cases/monte_carlo_budget.py on its characterise log.
   * - D5
     - No check failed a default group built from the wrong condition. On
       sg13g2_xnor2_1 A to Y at 1.2 V, with a 174 ps slew and 10 fF,
       ngspice gives 155.2 ps delay and 56.3 ps transition with B = 1, and
       161.9 ps and 119.6 ps with B = 0. The sign-off command accepts any
       default slew between the two, so a default group built from B = 1
       passes with less than half the right transition.
     - medium
     - The own unseen check compares a default group's delay with the
       slowest of its side states and its transition with the largest, as
       characterise writes it (Sections 4 and 10.1). A group with when is
       still compared with its slowest side state alone.
     - UnseenReference.DefaultBuiltFromFasterConditionFails,
       UnseenReference.TransitionsCrossingInsideOneIntervalInBothOrders,
       UnseenReference.DefaultJustPastFivePercentOnEachSide,
       UnseenReference.DefaultJustPastTwoPicosecondsOnEachSide,
       UnseenReference.WhenGroupKeepsSlowestStatesTransition,
       UnseenReference.StateWithoutResultFails, and the own ``unseen``
       check in CI at both corners.
   * - Y1
     - Below the diagonal (vd under vs) PSP reports every operating-point
       capacitance with drain and source exchanged. Read as named, a
       2.22 µm NMOS of one finger at vs 0.6 V, vg 0.8 V, vd 0.1 V has a
       drain capacitance of 2.12 fF where AC gives 2.76 fF
       (doc/review_cases/capacitance_correction.py).
     - high
     - The sweep reader exchanges drain and source of every value where vd
       lies below vs (Section 5).
     - CapacitanceSweep.BuildsMatrixAndSwapsBelowTheDiagonal, and the
       tables check in CI at both corners.
   * - Y2
     - On the diagonal, PSP's orientation follows the sign of vd - vs as
       the DC sweep rounds it. The plane at vs = 0 reaches vd = vs as
       -1.4e-17 V and reports the junctions exchanged, so the tables of the
       four devices with unequal drain and source junctions (ng of 2 and 8)
       missed the tables check's capacitance limit by up to 8.2 times near
       the diagonal in the first run of the new sweep.
     - high
     - The reader decides the exchange by the swept node voltages instead
       of the grid indices (Section 5).
     - CapacitanceSweep.DiagonalSwapsByTheSweptVoltages, and the tables
       check in CI at both corners.
   * - E1
     - Ramp tables timed OpenSTA 11% to 17% fast on eight-stage chains at
       tt_0p40V_m40C.
     - high
     - Tables take the sg13g2_inv_1 fanout-of-four edge (Section 6.1).
     - The paths check's three chains, both CI corners.
   * - E2
     - A fanout chain whose side receivers carry their own load times slow
       at 1.2 V. Eight sg13g2_inv_1, each output also driving three
       sg13g2_inv_1 with 15 fF each, 20 fF at the end: OpenSTA +11.4% with
       3 fF of wire and +14.4% with none at tt_1p20V_25C, against +2.3% and
       +5.3% with ramp tables. At tt_0p40V_m40C the same chain is +2.4% and
       +4.3%, against -12.1% with ramp tables and 3 fF
       (doc/review_cases/loaded_fanout.py on the libraries of 7426fcf and
       9237694). A slow
       receiver draws its Miller charge after its driver's edge, and the
       pin capacitance counts all of it.
     - high
     - Fixed. An input states the charge it draws until its output has
       switched, in the stage of the input edges (OperandArcs Design,
       Section 9). The chain is then +5.08% and +3.13% at tt_1p20V_25C
       (paths check on the libraries of be75ffd).
     - The paths check, inv8_loaded and inv8_loaded_wire, at both CI
       corners and in the release run; the capacitance check.
   * - E3
     - The inverter chain at 1.2 V lies close to the limit: +8.75% and
       +9.07% at tt_1p20V_25C (paths check on the source of 7426fcf), and the reviewer's emulation gave +9.1% at
       -40 C and +9.7% at 125 C. The paths check on the release libraries
       of 31c8e63 measured +8.93% at tt_1p20V_m40C and +9.17% at
       tt_1p20V_125C, the worst of the twelve corners.
     - medium
     - The input capacitance of OperandArcs Design, Section 9 (E2) lowers
       them. The inverter chain is +3.19%, +3.03% and +2.59% at the three
       1.2 V corners, and no path of the release run is beyond 7.81%
       (OperandArcs Release, run of be75ffd).
     - The paths check at both CI corners and in the release run.
   * - E4
     - sg13g2_ebufn_2 drives a shorter tail than sg13g2_inv_1, so
       sg13g2_inv_1 behind it runs up to 7.4% faster than its tables say
       at tt_0p40V_m40C in the reviewer's emulation. The ebufn_inv path is
       +6.01% there (paths check on the libraries of be75ffd).
     - medium
     - None. NLDM carries one edge per direction, and the path stays within
       the limit.
     - The paths check, ebufn_inv, at both CI corners.
   * - E5
     - One edge serves the whole slew index. In the reviewer's ngspice runs
       at 0.4 V, the edges of real drivers move the next stage's delay from
       -12% (strong drivers lightly loaded) to +18% (sg13g2_inv_1 into real
       inputs) against it, and those of heavily loaded drivers by 0 to
       +7.6%, at every slew.
     - low
     - None. The spread follows the kind of load, not the slew, so rows per
       slew would not remove it, and the sign-off takes the nearest row.
     - The paths check.
   * - E6
     - The path input is driven with the library's edge, not with the
       straight ramp of the issue that reported the miss. In the reviewer's
       emulation it moves the inverter chain by +0.4% at tt_1p20V_25C.
     - medium
     - None. set_input_transition names the library's edge for a library
       that states one (Section 10.1).
     - The paths check.
   * - E7
     - The sign-off reads the driver waveform by its nearest row. Rows that
       lack the slew thresholds as points, with too few digits, negative
       times or an input pin without the attributes would be simulated
       with another edge than the tables.
     - medium
     - Shares 0.2, 0.5 and 0.8 are points of every shape, rows start at 0
       with six digits, every input pin names both waveforms, and the
       reader refuses a library where one does not.
     - LibertyWriter.DriverWaveformsRoundTrip,
       LibertyReadBack.DriverWaveformProblemsFail, and the sign-off arcs
       items of the CI run of 7426fcf, each simulated with "the library's
       driver waveform".
   * - E8
     - The kit median at 1.2 V moves with the edge.
     - low
     - None needed. It fell from 3.46% (release run of ab8cc2d) to 1.79%
       (CI run of 7426fcf) at tt_1p20V_25C.
     - The sign-off reference check in CI.
   * - E9
     - Own checks and decks could disagree with the tables: a capacitance
       check on another definition, a deck window shorter than the input's
       last point, or a sample deck with its own edge.
     - medium
     - The capacitance check measures each pin by the definition that the
       pin benches write, the charge until the output has switched on the
       library's edge or the charge over swing on a straight ramp. Every deck runs at least 1.1 times its
       edge and lead, and the sample decks take the library's edges through
       the same bench text.
     - ReferenceDeckTiming.ShapedEdgePointsAndLength and the own checks in
       CI at both corners.
   * - E10
     - The path error follows the side receivers' output load. At
       tt_0p40V_m40C ngspice gives 1031.5 ns with unloaded sg13g2_nor3_2 C
       receivers and 761.5 ns at 300 fF, OpenSTA one delay (paths check on
       the libraries of 5d38733).
     - high
     - Fixed within a wider bound. Capacitance centred on the receiver's
       load range (OperandArcs Design, Section 9), receiver-range chains
       held at their own bound (Section 2).
     - The paths check's receiver-range chains, both CI corners and the
       release run; the capacitance check.
   * - E11
     - Stage slews inside a chain miss 5%, although the path holds. With
       15 fF on each side receiver at tt_0p40V_m40C the reviewer found the
       rising chain nets at 36.08 ns in OpenSTA against 43.78 ns in
       ngspice (-17.6%), and the last sg13g2_inv_1 of the chain at
       tt_1p20V_25C -6.9% and -12.4% on slew. Late Miller charge lands in
       the tail of the net's edge.
     - medium
     - None. The tables agree with ngspice on the library's own edge (the
       unseen check), and the requirement bounds whole paths, not the slew
       of one stage inside them.
     - The reviewer's decks only.
   * - E12
     - The reviewer had no 0.6 V or 0.8 V library and did not try the
       corners between.
     - low
     - The release run times the seven paths at all twelve corners, within
       3.95% at the three 0.6 V corners and 4.94% at the three 0.8 V
       corners (run of be75ffd).
     - The paths check of the release run (OperandArcs Release).
   * - G1
     - The receiver-range class as first planned took in every path, since
       every receiver carries some load, so its bound would have replaced
       the 10% of the seven paths.
     - high
     - Fixed. The class is the receiver-range chains of Section 2, and the
       seven paths keep 10%.
     - PathCases.LimitsByPath (10.5% fails an existing path and passes a
       chain).
   * - G2
     - A bound of 20% taken from the ceiling of the specification is no
       measured figure.
     - high
     - Fixed. The bound is 16%, the worst class error of the release run
       of 218fad6 (15.68%) rounded up, above its largest floor (15.06%)
       (OperandArcs Design, Section 2).
     - The paths check of the release run.
   * - G3
     - The floor grows with the receivers per stage. The reviewer found
       16.6% with six sg13g2_nor3_2 C receivers per stage at tt_0p40V_m40C
       and, by reasoning, 22% to 24% where receivers dominate the load.
     - high
     - None. The bound holds for one to three receivers per stage. A
       higher fanout of loaded receivers is not held by any bound of 20% or
       less, and is named in the closing note of issue 41.
     - The reviewer's decks only.
   * - G4
     - The seven paths were first judged with two pins changed and
       capacitances from an ngspice probe.
     - high
     - Fixed. Libraries regenerated by the solver. The seven paths lie
       within 5.22% at tt_1p20V_25C and 9.62% at tt_0p40V_m40C (paths check
       on the libraries of 218fad6).
     - The paths check at both CI corners and in the release run.
   * - G5
     - The kit's Liberty gives sg13g2_nor3_2 a max_capacitance of 0.6 pF,
       the chains stop at 300 fF.
     - medium
     - The libraries write max_capacitance at the last load entry, 300 fF,
       and the check requires each receiver cell's chains to run from no
       load to the max_capacitance of the library under test.
     - ReceiverRange.ChainsReachMaxCapacitance.
   * - G6
     - The centred figure is poorly conditioned. A 5% change of capacitance
       moves the stage delay by 0.3% to 1%.
     - medium
     - The ladder steps are 5% apart and linear between, and the
       capacitance check has a step check of its own (0.2%) on the decks
       it reads. Centred pins lie within 1.33% of ngspice at the CI corners
       (capacitance check on the source of 423f3aa).
     - The capacitance check at both CI corners and in the release run.
   * - G7
     - The stage centres the mean delay, not the relative path error.
     - low
     - None needed. The bound comes from the measured class errors.
     - The paths check.
   * - G8
     - At 1.2 V the sg13g2_nor3_2 C floor is only 9.8% to 10.1%, so the
       reason for the wider bound rests on the low-voltage corners.
     - low
     - The check prints each floor with its receiver cell and edge, and
       Section 2 names the corner of the largest.
     - The paths check output.
   * - G9
     - Multi-stage and multi-state pins (sg13g2_buf_8 A, sg13g2_mux4_1
       selects, sg13g2_xnor2_1) might depend on the side state taken.
     - low
     - None. The reviewer found their delays with outputs unloaded and at
       the last load nearly equal, and xnor2_1 A 5.51 fF against 5.48 fF
       for B low and high. The spread over every when state is not
       reported.
     - The capacitance check at the first arc's state.
   * - G10
     - The sign-off's pin capacitance item allows a factor of 1.35 against
       its own charge over swing, and sg13g2_nor3_2 C falling at 1.2 V
       comes close to 1/1.35.
     - medium
     - None needed. Every pin capacitance item passed at both CI corners,
       the lowest sg13g2_inv_1 A at 0.859 of the sign-off's charge over
       swing at tt_1p20V_25C (CI run of 218fad6).
     - The sign-off at both CI corners and in the release run.
   * - E13
     - Chains with one or two side receivers per stage missed 10% at
       tt_0p40V_m40C, down to -13.37% (inv8_two_nor3 rising, paths check
       on the libraries of 4839736).
     - high
     - Fixed. They join the receiver-range class and its bound.
     - The paths check, both CI corners and the release run.
   * - H1
     - The planned capacitance would also serve early paths, where a large
       capacitance is optimistic for hold.
     - high
     - Not built, the centred rule stays. Hold paths are not in the paths
       check.
     - None.
   * - H2
     - The planned rule fails the 20% bound on more chains than the plan
       listed.
     - high
     - Confirmed. Receiver-range chains reached +37.12% at tt_0p40V_m40C
       and +22.63% at tt_1p20V_25C (libraries of 49d8377 with the patch),
       one reason the rule was not kept.
     - The paths check with doc/review_cases/safe_side_larger_delay.patch.
   * - H3
     - The class is named by the check's chains, not by a property.
     - medium
     - Section 2 states the class by its stages, receiver count and cells,
       wire and load range. The two chains with 15 fF receivers keep the
       stricter 10%.
     - PathCases.LimitsByPath.
   * - H4
     - Never early was shown on the fixed stage only.
     - medium
     - Measured on the chains. Under the planned rule no chain of unloaded
       receivers was early at either CI corner (libraries of 49d8377 with
       the patch).
     - The paths check with the same patch.
   * - H5
     - Multi-input pins might need the larger figure over every side
       state.
     - medium
     - None. As G9, the spread over side states is not reported.
     - The capacitance check at the first arc's state.
   * - H6
     - The sign-off's factor of 1.35 might not hold under the planned rule.
     - medium
     - Not built. The centred capacitances pass it (G10).
     - The sign-off at both CI corners.
   * - H7
     - The paths held at 10% need measuring again under the planned rule.
     - low
     - Measured. ebufn_inv +12.19% and nand2_nor3_chain +10.90% at
       tt_0p40V_m40C, inv8_loaded +14.29% at tt_1p20V_25C (libraries of
       49d8377 with the patch), the reason the rule was not kept.
     - The paths check with the same patch.
   * - H8
     - A load between none and max_capacitance might give a delay outside
       the two ends.
     - low
     - None needed. The ngspice delay of each three-receiver chain falls
       with every load step at both CI corners (paths check on the source
       of 92eddd2).
     - The paths check.
   * - H9
     - At 0.4 V the bound's reason rests on the floor alone, because the
       kit ships no library there.
     - low
     - Section 2 says so.
     - None.
   * - H10
     - The plan replaced 16% with 20%.
     - low
     - Not done. The class holds 16% (Section 2).
     - The paths check.

3. Second Review Cases
======================

The cases were run with ngspice 45 on the kit's netlists and the mos_tt
and mos_tt_mismatch sections of cornerMOSlv.lib, with the kit's .spiceinit
beside each deck, PDK=ihp-sg13g2 and one thread per run. Every deck sets
its temperature. The decks and scripts are kept in doc/review_cases/, and
Section 4 tells how they are run.

3.1 S1, Disable Delay and the Pull Resistor
-------------------------------------------

The case states that the plan's disable delay measures the pull resistor
and not the driver. sg13g2_ebufn_2 was run at tt_1p20V_25C and
tt_0p40V_m40C with the plan's definition. The pull is the lowest decade
from 10 kΩ at which a DC run leaves the enabled output within 1% of its
rail, and the delay runs from the TE_B threshold to a 10% move from the
pre-edge level. TE_B is a ramp with a 20% to 80% time of 0.174 ns at
1.2 V and 1.263 ns at 0.4 V, and the external loads are 50 fF and 300 fF.

The pull chosen for each corner and edge is given below with the enabled
level and the driver's on-resistance, taken as the level's offset over the
current at that pull.

.. list-table:: Disable pull sized by DC runs
   :header-rows: 1

   * - Corner
     - Edge
     - Pull chosen
     - Offset at pull
     - Offset one decade lower
     - On-resistance
   * - tt_1p20V_25C
     - 0 to Z
     - 100 kΩ
     - 0.967%
     - 9.74%
     - 976 Ω
   * - tt_1p20V_25C
     - 1 to Z
     - 1 MΩ
     - 0.171%
     - 1.71%
     - 1.72 kΩ
   * - tt_0p40V_m40C
     - 0 to Z
     - 100 MΩ
     - 0.711%
     - 14.0%
     - 716 kΩ
   * - tt_0p40V_m40C
     - 1 to Z
     - 100 MΩ
     - 0.324%
     - 3.94%
     - 325 kΩ

The 1% limit admits a pull R while the on-resistance is at most R/99. On
the 0 to Z edge at 1.2 V that is 1.01 kΩ against the measured 976 Ω, so a
driver 3.5% weaker is given 1 MΩ. The decade steps give 100 kΩ and 1 MΩ at
1.2 V and 100 MΩ at 0.4 V and -40 C, where Design Review of the
Architecture quotes about 200 kΩ and 20 MΩ.

Each delay was measured at the chosen pull and one decade above it,
against four current-based definitions. The pin current is the current
through a 0 V source at Z. The output device is the stack transistor on
the Z side (XN2 or XP3), and the stack device is the enable-gated
transistor on the rail side (XN3 or XP2), both read as the PSP channel
current ids. The stack conductance is ids/(Vd − Vs) of that transistor. The
current figures run from the TE_B threshold to a fall to 10% of the
pre-edge value, and "none" marks a current that does not fall that far
within ten input ramps and 1 ns of the edge. The delays in nanoseconds are
given below.

.. list-table:: Disable delay by definition (ns)
   :header-rows: 1

   * - Corner
     - Edge
     - Pull
     - Load
     - Plan (10% move)
     - Pin current
     - Output device
     - Stack device
     - Stack conductance
   * - 1.2 V, 25 C
     - 0 to Z
     - 100 kΩ
     - 50 fF
     - 0.728
     - 0.353
     - 0.109
     - 0.047
     - 0.0676
   * - 1.2 V, 25 C
     - 0 to Z
     - 100 kΩ
     - 300 fF
     - 3.39
     - 0.107
     - 0.106
     - 0.054
     - 0.0675
   * - 1.2 V, 25 C
     - 0 to Z
     - 1 MΩ
     - 50 fF
     - 6.67
     - 0.195
     - 0.123
     - -0.004
     - 0.0678
   * - 1.2 V, 25 C
     - 0 to Z
     - 1 MΩ
     - 300 fF
     - 33.0
     - 0.123
     - 0.120
     - -0.001
     - 0.0677
   * - 1.2 V, 25 C
     - 1 to Z
     - 1 MΩ
     - 50 fF
     - 6.83
     - none
     - 0.163
     - 0.060
     - 0.0231
   * - 1.2 V, 25 C
     - 1 to Z
     - 1 MΩ
     - 300 fF
     - 33.3
     - 0.162
     - 0.159
     - 0.048
     - 0.0224
   * - 1.2 V, 25 C
     - 1 to Z
     - 10 MΩ
     - 50 fF
     - 67.2
     - 0.169
     - 0.185
     - 0.086
     - 0.0234
   * - 1.2 V, 25 C
     - 1 to Z
     - 10 MΩ
     - 300 fF
     - 331
     - 0.171
     - 0.176
     - 0.075
     - 0.0226
   * - 0.4 V, -40 C
     - 0 to Z
     - 100 MΩ
     - 50 fF
     - 663
     - 0.597
     - -0.990
     - 10.2
     - 8.94
   * - 0.4 V, -40 C
     - 0 to Z
     - 100 MΩ
     - 300 fF
     - 3302
     - 0.739
     - -0.991
     - 9.72
     - 8.93
   * - 0.4 V, -40 C
     - 0 to Z
     - 1 GΩ
     - 50 fF
     - 6242
     - none
     - 0.954
     - 15.5
     - 8.95
   * - 0.4 V, -40 C
     - 0 to Z
     - 1 GΩ
     - 300 fF
     - 32370
     - none
     - none
     - 14.8
     - 8.94
   * - 0.4 V, -40 C
     - 1 to Z
     - 100 MΩ
     - 50 fF
     - 685
     - 3.04
     - 3.33
     - -1.04
     - -0.606
   * - 0.4 V, -40 C
     - 1 to Z
     - 100 MΩ
     - 300 fF
     - 3322
     - 4.20
     - 4.00
     - -1.04
     - -0.607
   * - 0.4 V, -40 C
     - 1 to Z
     - 1 GΩ
     - 50 fF
     - 6711
     - 2.96
     - 3.40
     - 0.408
     - -0.606
   * - 0.4 V, -40 C
     - 1 to Z
     - 1 GΩ
     - 300 fF
     - 32900
     - 4.76
     - 5.01
     - 0.390
     - -0.607

The case holds. The plan's delay grows 9.2 to 9.9 times for one decade of
pull at every corner, edge and load, while the driver turns off in the same
time. The case's own estimate of 3.2 ns and 32 ns at 0.3 pF compares with
the measured 3.39 ns and 33.0 ns.

The fix as filed, a fall of the driver's output current, does not hold
when that current is read at the pin or on the output-side transistor. The
pin current keeps the share of the pull current that charges the cell's
own output capacitance, and the output-side transistor keeps charging the
stack's internal node, so both depend on pull and load and some never fall
to 10%. The rail-side current changes sign for a moment when the enable edge
couples into the stack node, which gives -0.004 ns at 1 MΩ, and at 0.4 V it
still varies from 9.7 ns to 15.5 ns with the pull. The conductance of the
enable-gated transistor is the figure that stays put. It spreads by 0.4% at
1.2 V on the 0 to Z edge and by 4.8% on the 1 to Z edge, and by 0.2% at
0.4 V, across pulls a decade apart and loads six times apart. The solver
already holds this figure, since its channel tables store ln(ids/(Vd − Vs)).

Two points remain open with this rule. At 0.4 V and -40 C the 1 to Z edge
gives -0.61 ns, because XP2 takes TE_B on its own gate and its subthreshold
conductance falls tenfold before TE_B reaches half the supply. A fall to 1%
still gives -0.21 ns. The Liberty would then carry a negative disable
delay, which the sign-off command has not been run on.

The runs used a step of 1/2000 of the run for the move and 1/4000 for the
currents, with reltol set to 1e-5. Halving the step moved no move figure
by more than 0.05% and no conductance figure by more than 0.1%. At
ngspice's default reltol the 1 to Z edge with 10 MΩ and 50 fF gave
64.8 ns against 67.2 ns, and halving the step moved it by 2%. The step
check of the plan's reference decks would flag this case, but the error
comes from the tolerance and not from the step.

3.2 S2, Mismatch Terms Left Out of Sigma
----------------------------------------

The case states that the LVF sigma and its reference leave out three of
the kit's four mismatch terms. The kit's mos_tt_mismatch section applies a
threshold shift delvto (3.9 mV·µm/sqrt(W·L·m) for NMOS, 2.2 mV·µm for
PMOS), a mobility factor factuo (0.5% and 0.33% over the same root), and
width and length offsets dw and dl (4 nm and 2 nm, not scaled by area) to
every transistor. sg13g2_nor3_2 A to Y fall was run with B and C low, a
20% to 80% input ramp of 0.0966 ns at 1.2 V (1.263 ns at 0.4 V) and 10 fF.
Each set below is one ngspice run of 128 samples from seed 11, drawn by
mc_source in a control loop, with the spreads of the terms not kept set to
zero after the kit section is loaded. The threshold-only set keeps delvto
alone at the kit's spread.

The sigma of the delay for each set of terms is given below with its 95%
chi-square interval (0.891 to 1.140 of the estimate for 128 samples).

.. list-table:: Delay sigma of sg13g2_nor3_2 A to Y fall, 10 fF
   :header-rows: 1

   * - Terms kept
     - 1.2 V, 25 C sigma (ps)
     - Interval (ps)
     - 0.4 V, -40 C sigma (ns)
     - Interval (ns)
   * - all four (kit)
     - 1.295
     - 1.153 to 1.476
     - 9.89
     - 8.81 to 11.27
   * - delvto only
     - 1.239
     - 1.103 to 1.412
     - 9.59
     - 8.54 to 10.94
   * - factuo only
     - 0.356
     - 0.317 to 0.406
     - 0.348
     - 0.310 to 0.396
   * - dw only
     - 0.094
     - 0.083 to 0.107
     - 0.102
     - 0.091 to 0.116
   * - dl only
     - 0.137
     - 0.122 to 0.157
     - 1.75
     - 1.56 to 2.00

The nominal delay is 67.86 ps at 1.2 V and 29.66 ns at 0.4 V. The ratio of
the kit sigma to the threshold-only sigma is 1.045 at 1.2 V, with a 95%
interval of 0.878 to 1.245 from the F distribution with 127 and 127 degrees
of freedom. At 0.4 V it is 1.031, with 0.866 to 1.228. The two sets are
independent draws (correlation of the delays -0.07 and -0.05), so this
interval applies as it stands.

The ratio of two 128-sample runs cannot resolve the effect. The single-term
sets can, because their variances add up to the kit set's within 1% at
1.2 V and 3% at 0.4 V. From them the three other terms raise sigma by 4.9%
at 1.2 V and by 1.7% at 0.4 V. Taking each single-term sigma at the ends of
its interval bounds this at 3.0% to 7.9% and 1.1% to 2.8%. The mobility
factor carries most of it at 1.2 V and the length offset at 0.4 V. The case
holds, with a low bias of a few percent that the sigma check cannot see,
since its reference shares the threshold-only model and its class bound is
14%.

One draw set shows a weakness of the planned deck audit. In the
threshold-only set at 1.2 V, the spread of XP0's delvto over 128 samples
is 3.55 mV against the kit's 4.08 mV, a ratio of 0.870, below the
interval's 0.891. A 95% interval applied to every transistor of every cell
fails about one transistor in twenty on correct draws, so the audit's
limit has to allow for the number of transistors it tests.

3.3 S3, Early Sigma and Moments Unchecked
-----------------------------------------

The case states that no check covers the early sigma, mean shift or
skewness that the Liberty ships. The lognormal figures for a sigma of
ln(delay) of 0.29, in units of the nominal delay taken as the median, were
computed in closed form and from one million samples drawn with seed 2024.
They are given below.

.. list-table:: Lognormal figures for sigma of ln(delay) 0.29
   :header-rows: 1

   * - Figure
     - Closed form
     - One million samples
   * - late 3-sigma quantile
     - 2.387
     - 2.390
   * - early 3-sigma quantile
     - 0.419
     - 0.417
   * - late sigma
     - 0.462
     - (from the quantile)
   * - early sigma
     - 0.194
     - (from the quantile)
   * - mean shift
     - 0.0429
     - 0.0433
   * - standard deviation
     - 0.309
     - 0.309
   * - skewness
     - 0.915
     - 0.914

The case's arithmetic holds. The plan's sigma check compares the sample
standard deviation of the solver and ngspice on the same draws, and its
tail check compares nominal plus three late sigma with the 0.99865
quantile of a 4096-sample run. Neither reads the early table or the moment
tables. A library with the early sigma halved to 0.097, or with the sign of
mean shift or skewness flipped, gives both checks the same figures as the
correct one and passes both. The faults are large against the sampling
spread of a 128-sample lognormal fit, taken over 4000 repeated fits. The
halved early sigma lies 11.5 spreads off, the flipped skewness 29 spreads
off and the flipped mean shift 3.1 spreads off. The mean shift therefore
has to be compared with the ngspice fit of the same draws, because against
an independent run a flipped sign is not reliably separated from sampling.

The plan does not say which shipped figure its sigma check reads. At this
spread the late sigma is 0.462 and the early 0.194 against a standard
deviation of 0.309, so a check that read either sigma table against the
ngspice standard deviation would fail a correct library by more than the
14% class bound. The check has to name ocv_std_dev or the sample standard
deviation.

The repeated fits also show that the tail check fails correct libraries.
The 0.99865 quantile of 4096 samples has a spread of 3.6%, and nominal plus
three late sigma from a 128-sample fit has 6.0%. Against the 5% limit a
correct library passes in 53% of the repeats, and in 84% when the late
sigma is fitted on the tail run itself. The same limit on the early tail
passes 54%.

4. Running the Cases
====================

Each script takes a scratch folder outside the repository, writes one run
folder per deck there with a copy of the kit's .spiceinit, and prints its
tables. The ngspice scripts need PDK_ROOT set and run at most three
ngspice processes at once. The scripts are listed below with the wall
time of their last run, taken while other builds shared the machine.

.. list-table:: Review case scripts
   :header-rows: 1

   * - Case
     - Script
     - Decks
     - Command
     - Wall time
   * - S1
     - disable_delay.py
     - ebufn2_pull.sp, ebufn2_disable.sp
     - ``python3 disable_delay.py SCRATCH``
     - 77 s
   * - S2
     - mismatch_sigma.py
     - nor3_mismatch.sp
     - ``python3 mismatch_sigma.py SCRATCH`` and
       ``--corner tt_0p40V_m40C``, and for OperandArcs Mismatch, Section 4,
       ``--load 46.74 --slew 0.0771``
     - 86 s and 71 s, the run at 46.74 fF not timed
   * - S3
     - lognormal_moments.py
     - none
     - ``python3 lognormal_moments.py``
     - 8 s
   * - W1
     - diagonal_band.py
     - pmos_band.sp
     - ``python3 diagonal_band.py SCRATCH`` and ``--temp 25``
     - 2 s each

spice_case.py holds the template filling and the ngspice runner that the
two simulation scripts share. A template key without a value, a value that
no key uses, a non-zero ngspice exit or a figure that ngspice did not print
is an error.

5. Restructuring Without Moved Figures
======================================

The restructuring of rows P1 to P10 must move no figure. Two runs of
``.ci/run`` were compared, each on a fresh clone of main with an empty HOME
and pinned to two cores, one at f127243 before the change and one at
e491e72 after it. The comparison is summarised below.

.. list-table:: Before and after the restructuring
   :header-rows: 1

   * - Compared
     - Result
   * - Liberty written for tt_1p20V_25C
     - equal byte for byte
   * - Device tables in build/device/ (seven files)
     - equal byte for byte
   * - The 87 reference, path and pin-charge decks in build/runs/, matched
       by name with the worker folder left out
     - equal byte for byte
   * - Printed output of characterise, the tables, unseen, paths and
       capacitance checks and the sign-off, with lines that give run times
       left out
     - equal line for line
   * - Test command
     - 8 checks passed and SIGNOFF OPEN on the same open items in both

The device sweep decks were not compared by name, because each worker's run
folder keeps only the last geometry that the worker swept.

