===========================
Scaddle Design Review Table
===========================

Scaddle is an arithmetic add-on library for the IHP SG13G2 process, as
planned in Scaddle Architecture. Its ten first-release cells (xor2_2, xor2_4,
xnor2_2, xor3_1, ha_1, maj3_1, maji3_1, fa_1, fa_2 and cmpr42_1) are static
CMOS on the kit's low-voltage devices at 1.2 V and abut sg13g2_stdcell in its
3.78 um rows on the 0.48 um site. Each cell is drawn from an xschem schematic
and a Magic Tcl script, extracted with ``signoff extract`` and characterised
by the project's own ngspice drivers at 27 C typical and 125 C slow in CI,
with the other corners run through ``make corners``. A test block of an 8-bit
ripple adder and a 4 by 4 multiplier is synthesised with Yosys, placed and
routed with OpenROAD and run at gate level in Icarus. The first review of
this plan came before any design work, and Scaddle Architecture now carries
each of its fixes. The second review gave four more cases and the rules
adopted for them. The steps named here are those of the order of work in
Scaddle Architecture, section 9.


1. Findings of the first review
===============================

The first review worked concrete cases with ngspice, Magic, signoff and ORFS
runs on this machine. The table below gives each finding of Scaddle Design
Review, section 1, with its failing case, severity, fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 27 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Running every side state over the full 7 by 7 grid takes about 10,000
       transients per corner. cmpr42_1 alone needs 6,174 transients at 0.8 s
       (82 minutes), and the whole library about 96 minutes on 2 cores, which
       breaks the 60-minute CI limit of Scaddle Specification.
     - serious
     - Side states are screened at the four corner points of the grid, and
       only the slowest state of each arc and edge (with any state within
       5%) gets the full grid. That is about 4,900 transients per corner in a
       budget of 25 minutes on 2 cores, and CI prints the time of each step.
     - char/characterise.tcl, whose screening feeds the default arc of each
       pin and output, and the time of each corner that CI prints from
       build/char/CORNER/timing.txt. In the run of ``.ci/run`` under
       ``taskset -c 0,1`` for step 7's first landing, the six cells took
       2,332 transients per corner and 8.2 minutes for both corners. Every
       sensitising state also has a conditional arc of its own, so screening
       saves no transient for these cells, and the ten-cell budget is open
       (see T2).
   * - R2
     - One ngspice session for cmpr42_1 at one corner runs 82 minutes, however
       many cores the machine has.
     - serious
     - A job is one cell at one corner for one related pin, in its own
       single-thread session. The worker pool starts the longest jobs first.
     - char/pool.tcl runs one ngspice session with one thread for each
       cell, corner and related pin, longest first, and tests/pool.test
       holds its order and worker limit. Fixed.
   * - R3
     - With maj3 at the even bits of the alternating chain, a = 2, b = 0 and
       cin = 0 give a sum of 6. The carry-out is wrong on 52,224 of the
       131,072 vectors of the 8-bit adder.
     - serious
     - maji3_1 sits at every bit of that chain, with inverted operands at the
       odd bits. maj3_1 is used in the multiplier instead.
     - The gate-level Icarus run of ``make block`` (block/simulate.tcl with
       block/block_tb.v) over all 2^17 adder vectors, on the synthesised and
       the routed netlists, whose adder holds the maji3_1 chain in its lower
       four bits. The ripple form of yosys/scaddle_map.v builds the same
       chain, and tests/scaddle_map.test proves it equal to Yosys's own map
       by SAT. Fixed.
   * - R4
     - Once the remaining cells land, the block instantiates cells whose GDS
       is built only after the block step, so the routed check fails on every
       landing.
     - serious
     - CI builds every cell before the block, central cells first. The block is
       routed from the committed LEF and Liberty while characterisation runs,
       and ``[[rebuilt]]`` holds those views to the fresh ones.
     - .ci/run, which builds every cell from source with the central cells
       first, then runs ``make block``, which routes the block from
       lef/scaddle.lef and the committed Liberty with the fresh GDS, and the
       routed and rebuilt checks of ``signoff run``. The block holds the four
       central cells today, and each later cell joins it as it lands.
   * - R5
     - The extracted netlist of the kit's inv_1 holds 0.83 fF of wiring on A
       and Y, against 2.87 fF of pin capacitance in the kit's Liberty. The
       stage-delay estimate of its fall came out at 1.8 ps against 24.0 ps in
       transient, 8 times short.
     - serious
     - C(V) is the total node capacitance found by simulating the extracted
       netlist. Its input share is checked against the Liberty pin
       capacitance.
     - study/stage_delay.tcl finds C(V) from a 5 ns ramp on the extracted
       netlist with the driving stage held off. Test hand-8.1 of
       tests/stage_delay.test holds the ramp's capacitance of the fa_1 carry
       input C within 20% of the Liberty pin capacitance (9.59 fF against
       9.11 fF in its last run), and hand-8.2 holds the estimate of the fa_1
       CO inverter within 15% of a trapezoid sum written out in the test. The
       report Stage Delay of the Carry Chains sets every bit's estimate beside
       its transient delay, 0.97 to 1.26 times it in the run of ``make study``
       for the study's landing, and run-7.4 fails a factor of two.
   * - R6
     - The same behavioural RTL came to 1,058 um2 under ``abc -liberty`` and
       2,016 um2 under the stock ORFS speed script, a factor of 1.91. ABC also
       chose a lookahead adder about 1 ns faster than a ripple chain, for
       reasons unrelated to the cells.
     - serious
     - The same structural netlist is mapped a second time with kit-only
       modules of the same functions, under the same script and SDC. Both
       scripts are reported, and the behavioural run is reported apart.
     - block/compare.tcl in ``make block``, which sets the structural block
       against the same netlist on block/kit_equivalents.v under both
       scripts and reports the behavioural RTL apart, with tests/compare.test.
       Scaddle Cell Library Datasheet, section 12.5, gives the tables.
   * - R7
     - Step 1 held the record, the row template, four layouts of about 66
       transistors in 55 sites, the LEF writer, the Makefile, the signoff
       configuration, CI and a fault. fa_1 alone is the size of the kit's
       mux4_1.
     - serious
     - Step 1 is split into three issues (record, template and xor2_2, then
       ha_1 and maj3_1, then fa_1 with its fault). The remaining cells land
       one or two at a time, with cmpr42_1 last.
     - The order of work itself. The measured record, the row template and
       scaddle_xor2_2 landed first, scaddle_ha_1 and scaddle_maj3_1 second,
       and scaddle_fa_1 with its fault third.
   * - R8
     - With lib/\*.lib compared against build/lib/\*.lib, signoff counted 2
       committed files against 1 built and failed. With the files named one
       by one, the other corners were never compared or re-simulated.
     - serious
     - ``[[rebuilt]]`` names the two CI Liberty files. scaddle_corners.toml
       checks the other corners, whose Liberty lies in lib/corners/.
     - ``make corners`` on scaddle_corners.toml. Not built yet. It lands with
       the corners step (step 8).
   * - R9
     - A load of 50 pF in a 5 ns window made ngspice print "meas failed" with
       an empty value and still exit with status 0. A slowest-state pick
       would then take the next state without notice.
     - serious
     - The driver counts every value it expects and fails the job, naming
       the cell, corner, grid point and side state. A test with too short a
       window must fail.
     - char/deck.tcl counts every value and char/characterise.tcl also
       fails an output that has not settled within 2% of its rail when its
       window closes. Test job-4.1 of tests/characterise.test runs a window
       too short for the inverter case at 2.5 ns and 300 fF and requires the
       failure to name the cell, corner, grid point and side state. Fixed.
   * - R10
     - The kit's .spiceinit builds its OSDI paths from $PDK, which is sky130A
       on this machine, so a run in a fresh folder stopped with no definition
       of sg13g2_lv_nmos_psp.
     - serious
     - Every run folder gets a .spiceinit that loads the OSDI modules by
       absolute paths under $PDK_ROOT/ihp-sg13g2. A test runs a driver with
       PDK=nokit and an empty HOME.
     - Test job-4.5 of tests/characterise.test runs a leakage job in a
       child tclsh with PDK=nokit and an empty HOME and requires it to pass.
       Fixed.
   * - R11
     - xor3_1 as first planned chained two XNOR cores and an inverter. Two
       XNOR cores already give XOR3, so the cell computed XNOR3 and was wrong
       on all 8 vectors.
     - minor
     - An XNOR core is followed by an XOR-output core.
     - The logic check of ``signoff run signoff/scaddle.toml``, which runs
       the extracted xor3_1 in ngspice against X = A ^ B ^ C of its Verilog
       model and Liberty at both CI corners, and the block's vectors, whose
       adder takes its lower four sums from xor3_1. Fixed.
   * - R12
     - The extracted kit inv_1 has its lowest noise margins at sf and fs (474
       and 478 mV at 125 C), corners that the plan never ran.
     - minor
     - scaddle_corners.toml carries the noise rows at ff, sf and fs.
     - The noise-margin benches of the study at tt and ss (step 6) and at ff,
       sf and fs through ``make corners`` (step 8). Not built yet.
   * - R13
     - Magic's GDS input keeps no pSD extent of the kit's cells, so the
       measured record would hold wrong numbers or none.
     - minor
     - layout/measure_kit.tcl reads the kit's GDS records in plain Tcl.
     - Every ``make`` measures the kit into build/kit_edges.tcl, and the
       ``[[rebuilt]]`` check of signoff holds layout/kit_edges.tcl equal to
       it. tests/measure_kit.test checks that a fresh measurement gives the
       inv_1 values of Scaddle Architecture, section 2, and that each least
       or greatest pick of the measurement keeps the right candidate in
       small GDS cases, written in either order. Fixed now.
   * - R14
     - boothenc_1 and the 150 C corner stay in signoff/pending, and no release
       is cut while that list holds a row, so the first release would wait on
       the second.
     - minor
     - The first tagged release is cut after step 9.
     - signoff/pending holds the second-release rows, so no release is cut
       before step 9.
   * - R15
     - At ss and 1.08 V with an input slew of 2.5 ns, the mirror adder's A to
       S delay at 1 fF is 1.07 ns at -40 C and 0.79 ns at 125 C. The cold
       corner is 36% slower.
     - minor
     - slow_1p08V_m40C is a required corner of ``make corners``, and the
       datasheet states the inversion.
     - ``make corners``. Not built yet. It lands with the corners step
       (step 8).
   * - R16
     - Four-bit chains at ss, 1.08 V and 125 C took 911 and 948 ps with maji3
       at every bit, and 910 and 949 ps with the inverter of maj3 on every
       other bit. Dropping the carry inverter gains nothing at drive 1.
     - minor
     - The study reports the maji3_1, maj3_1 and fa_1 chains side by side,
       and maji3_1 is sized for its real load.
     - The stage-delay report of the study, section 14.3 of Scaddle Cell
       Library Datasheet, which runs the maji3_1 chain with a sum load on
       every carry beside the maj3_1 and fa_1 chains. With every device of
       maji3_1 doubled, a middle bit takes 90.8 and 89.3 ps (rise, fall)
       against 97.5 and 107.8 ps for maj3_1 at typ_1p20V_27C and 27 C, and
       143.5 and 142.7 ps against 158.4 and 172.6 ps at slow_1p08V_125C
       and 125 C. The carry table of section 12.7 of the datasheet gives the
       same order in the block, and tests second-6.1 and second-6.2 of
       tests/carry.test hold the two readings within 20% of each other.
       Fixed.


2. Cases from the second review
===============================

The second review found its cases by reading the plan, and nothing was
simulated for it. The table below gives each case with the rule now adopted
and its status in this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The A to S path of fa_1 is two stages with B = C = 0 and three stages
       with B = 1 and C = 0. A table that holds only the slowest state gives
       OpenSTA the slow value as the minimum delay too, so a hold violation
       through the short path stays hidden.
     - serious
     - Arcs whose side states take different internal paths get separate
       Liberty arcs with ``when`` conditions, each holding its own slowest
       state. The minimum A to S delay of fa_1 is checked against a
       simulation with B = C. B = C = 0 and B = C = 1 also differ by about
       20% in the typical Liberty, because the one conducts through the
       two-high stacks and the other through the three-high stacks, so every
       sensitising side state gets its own conditional arc.
     - tests/hold.test, which reads the committed typical Liberty, requires
       the least A to S delay at 18.6 ps and 23.4 fF to come from an arc
       with B = C and to lie within 5% of its own ngspice deck at B = C, and
       the arcs check of ``signoff run``.
     - Fixed.
   * - S2
     - Nothing exercises yosys/scaddle_map.v. A map that joined the carry
       output X of ``$fa`` to S and its sum output Y to CO would pass every
       check.
     - serious
     - CI also synthesises a behavioural adder and multiplier through the
       map, requires every targeted cell to appear in the netlist, and runs
       the exhaustive vectors on that netlist.
     - The mapped synthesis of ``make block``, where block/map_check.tcl
       requires every cell of the map in the netlist and the exhaustive
       vectors must pass, and tests/scaddle_map.test, which applies
       tests/faults/scaddle_map_swap.patch to a copy of the map and requires
       the vectors to fail.
     - Fixed.
   * - S3
     - Only the two CI Liberty files are compared as rebuilt, so the
       committed corner Liberty can go stale after a cell changes while CI
       still passes.
     - serious
     - Each corner Liberty file stores a digest of the extracted netlist of
       each cell, and CI fails when it differs from the fresh netlist. A
       passing ``make corners`` is required before each release tag.
     - The digest check in CI and ``make corners``.
     - Not built yet. It lands with the corners step (step 8), listed in
       signoff/pending.
   * - S4
     - No step compares each extracted cell with its nearest kit cell, as
       Scaddle Specification asks.
     - minor
     - The study gets a report for each cell that compares area, rise and
       fall delay and energy at equal slew and load with the nearest kit cell
       or its kit mapping, extracted the same way.
     - The datasheet and the comparison report of the study.
     - study/nearest_kit.tcl extracts the kit cells with ``signoff extract
       signoff/kit_cells.toml`` and runs both sides through the
       characterisation decks at equal slew and load at both CI corners. Its
       report Scaddle Cells against the Nearest Kit Cells and section 14.5 of
       Scaddle Cell Library Datasheet name all four central cells slower and
       hungrier than their kit side at some arc and load, and none larger.
       Test kit-9.2 of tests/nearest_kit.test, which holds the bench's
       sg13g2_xor2_1 delays within 15% of the kit's Liberty, fails at 18.6 ps
       and 1 fF and stands in tests/misses and signoff/pending.


3. Route probe of the central cells
===================================

A routed probe of the four central cells came before characterisation,
because a layout change after it would repeat the characterisation. The
table below gives its finding, from Scaddle Design Review, section 6, with
the fix and the runs that cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - P1
     - In a block with the central cells in all four orientations at 73%
       utilisation, the router landed Via1 on fa_1 CO (R0, beside
       sg13g2_and2_1) and on fa_1 S (R180, beside ha_1 S in MX) with landings
       that overhung the 0.21 um output bars toward the cell side. 0.170 and
       0.165 um were left against M1.b of 0.18 um, and detailed routing
       stalled at both places.
     - serious
     - The closest Metal1 that any kit row cell draws near its side is
       measured from the kit's GDS (0.105 um) into the row record. Each
       output pin now stands at least 0.235 um from its side, so a landing
       that overhangs it by 0.145 um keeps 0.090 um and two such landings
       keep 0.180 um. fa_1 and maj3_1 keep their widths, and ha_1 grew from
       11 to 12 sites.
     - ``layout/pin_access.tcl``, which every ``make`` runs and which fails
       on a pin that breaks the rule at any track phase or mirror state,
       with its table in the datasheet held by the rebuilt check, and its
       tests. A routed probe outside the repository of 60 fa_1, 30 ha_1,
       30 maj3_1 and 60 xor2_2 among kit cells at 77.5% utilisation, with
       44 MY and 46 R180 instances in the final DEF, ended detailed routing
       with 0 violations and passed the routed check of ``signoff run``.
     - Fixed. The routed check runs in CI on the block of ``make block``
       (step 5), where every Scaddle instance stands in R0 or MX, so the
       mirrored states rest on the probe and the pin table.


4. Review of steps 4 to 6
=========================

One reviewer read the work orders for characterisation, the block and the
study, and ran one transient, one arcs run of signoff on a kit cell, one
bench probe and Icarus with OpenSTA on a kit-only stand-in block. The table
below gives its findings, from Scaddle Design Review, section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Icarus stops with 68 errors on a kit-only adder and multiplier netlist
       with sg13g2_stdcell.v, under every -g option, because the kit's
       models use ifnone with edge-sensitive paths. Without those paths the
       netlist also needs sg13g2_udp.v.
     - serious
     - The block build writes a copy of the kit's models without those
       ifnone paths, and a test holds every other line to the kit's. The
       Scaddle Verilog writer emits no ifnone path.
     - tests/verilog.test, which compiles the written models in Icarus with
       -gspecify and runs every input vector of its test cells, the logic
       check of ``signoff run`` on verilog/scaddle.v, and
       tests/kit_models.test, which holds the block's copy
       build/block/models/sg13g2_stdcell.v to the kit's file in every other
       line.
     - Fixed. Icarus 13.0 on this machine printed 68 lines of "sorry: ifnone
       with an edge-sensitive path is not supported" for the kit's file and
       went on, rather than stopping, and block/simulate.tcl fails on any
       such line.
   * - T2
     - 4,900 transients for each of two corners at 0.1 to 0.8 s on 2 cores
       is 8 to 65 minutes against a budget of 25. One RC-extracted xor2_2
       transient at ss, 2.507 ns and 300 fF took 5.6 s with a fixed 2 ps
       step.
     - serious
     - The step is set from the edge under measurement as in the sign-off's
       own arc decks, the mean seconds per transient are measured here, and
       the ten-cell budget is recomputed before step 7.
     - char/deck.tcl with a maximum step of a twentieth of the window and
       the solver settings of the sign-off's arc decks, and the time of each
       corner that CI prints. In the run of ``.ci/run`` under
       ``taskset -c 0,1`` for step 7's first landing, the mean at 27 C
       typical was 0.10 to 0.16 s a transient for xor2_2, ha_1, maj3_1 and
       maji3_1, 0.23 s for xor3_1 and 0.34 s for fa_1.
     - Open. The recomputed budget, 29 to 53 minutes for both corners on 2
       cores with cmpr42_1 at the plan's estimate, does not close, listed
       in signoff/pending.



5. Review of step 7 and the map repair
======================================

One reviewer read the changed parts of the plan for step 7 and the map
repair, and probed the adder map on three open arithmetic designs that are
not part of the project. The table below gives that probe's failing case
as M1 and the findings of Scaddle Design Review, section 7, as U1 to U5.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - M1
     - Under the speed script, an 8-bit and a 16 by 16 multiply-accumulate
       synthesised through the adder map came out 0.767x and 0.731x the
       area of kit cells alone, and 0.582 and 1.271 ns short of their
       clocks where the kit-only netlists had 0.571 and 1.242 ns of slack.
       The map had turned each accumulator ($alu) into a ripple of
       scaddle_fa_1 at 170 to 190 ps a bit.
     - serious
     - The default form of yosys/scaddle_map.v maps only the carry-save
       $fa cells and leaves every $alu to Yosys and ABC. The ripple form
       (SYNTH_MAP_FORM=ripple) keeps the old map for designs bound by
       area. The user's script is yosys/synth.tcl, and the README gives
       the recipe and says what the flow's ADDER_MAP_FILE does.
     - tests/scaddle_map.test (SAT proofs of both forms on 16 cases with
       their cell counts, both forms of the block on every vector, and a
       deliberate swap in each part of the map), tests/recipe.test (the
       README's recipe on the block) and ``make bench``, whose table in
       Scaddle Cell Library Datasheet, section 13, sets both forms beside
       kit cells alone on four kernels.
     - Partly fixed. The accumulators no longer ripple, but under the
       speed script the carry-save form is still 1.11x to 1.21x the
       kit-only delay on every kernel that multiplies, because of the
       scaddle_fa_1 sum path in the tree. Each missed target is a row of
       signoff/pending for fa_2 and cmpr42_1 (step 7).
   * - U1
     - 1,100 to 2,700 transients a corner at 0.9 s on 2 cores is 16.5 to
       40.5 minutes for both corners, and the whole CI 52 to 76 minutes
       against the 55 minutes at which .ci/run stops.
     - serious
     - The figures were corrected, and the issue of cmpr42_1 starts with a
       measured projection of the whole CI on 2 cores.
     - The projection of the cmpr42_1 issue. Not made yet (step 7).
     - Open, listed in signoff/pending as the ten-cell budget.
   * - U2
     - With only the fastest S-rise and S-fall arcs of fa_1, both positive
       unate, OpenSTA took the default arc for A rise to S fall, 141 ps
       optimistic for hold on two fa_1 in series.
     - serious
     - A wide cell gets the fastest state of each pin, output, output edge
       and sense, up to four arcs on a non-unate pair.
     - The characterisation of cmpr42_1. Not built yet (step 7).
     - Open. Today every sensitising state has its own arc.
   * - U3
     - A specify block with only ``if (B == 1'b0) (A => Y)`` let Icarus
       switch Y at B = 1 with no delay.
     - serious
     - The Verilog writer writes the default arc as an ifnone path where
       the conditions leave a state uncovered.
     - The Verilog writer, once a cell has uncovered states (cmpr42_1,
       step 7).
     - Open. No cell of this landing leaves a state uncovered.
   * - U4
     - A pending row cannot stand in for the 60-minute limit, because
       .ci/run stops at 55 minutes whatever the list holds.
     - serious
     - The projection must come under 55 minutes before cmpr42_1 is drawn,
       with three named cuts in order.
     - The projection of the cmpr42_1 issue (step 7).
     - Open.
   * - U5
     - A 16 by 16 multiply-accumulate through the carry-save form holds 224
       fa_1 and 75 ha_1 and no maj3_1 or xor2_2, so the library's routed
       check, which wants every row cell in its block, cannot pass it.
     - minor
     - The routed kernel is judged by a configuration of its own,
       signoff/mac16x16.toml, that lists only the cells it holds.
     - ``make bench-route``, which routes mac16x16 by the README's recipe
       and runs the routed check of signoff/mac16x16.toml on it. CI leaves
       it out for its time.
     - Fixed. In the run of ``make -j2 bench-route`` for this landing the
       kernel routed with 0 violations, and the routed check of
       signoff/mac16x16.toml passed it with 13,098 devices matched in LVS
       and no DRC violation.


6. Findings of the study
========================

The study of step 6 read the characterisation code and the plan while its
benches were built, and ran its benches against the kit's Liberty. The
table below gives what it found as N1 to N5, and N6, which came when
scaddle_maji3_1 joined the study in step 7.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 25 18 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - N1
     - ``deck::read_values`` took a printed nan or inf for a value, because
       Tcl's ``string is double`` accepts both, so a measure over a broken
       waveform would have passed the count of expected values.
     - serious
     - A value must be a finite number in plain or exponent form.
     - Test log-6.6 of tests/characterise.test.
     - Fixed.
   * - N2
     - ``extracted::variant`` refused a new port that equals a node name,
       but compared names case by case while ngspice folds them to lower
       case, so a net named Sweep would have merged with the port sweep.
     - minor
     - Names are compared in lower case.
     - Test cut-3.5 of tests/noise.test.
     - Fixed.
   * - N3
     - Scaddle Architecture, section 6, reports that a bench of the
       nearest-kit kind came within 15% of the kit's Liberty for
       sg13g2_xor2_1 at all 48 points tried. The bench of
       study/nearest_kit.tcl comes out 15.2% and 16.5% below the Liberty
       for the rise of A and B at 18.6 ps and 1 fF, and 3 of 392 points of
       the whole grid, all at 1 fF, fall 15% to 16.5% below it, with a mean
       error of 2.9%.
     - minor
     - None yet. A smaller time step changed nothing.
     - Test kit-9.2 of tests/nearest_kit.test, a listed miss in
       tests/misses.
     - Open, a row of signoff/pending.
   * - N4
     - The characterisation pool wrote ngspice's standard output and error
       into one run.log, and characterisation read its values there, so a
       warning printed in the middle of a value line turned into a missing
       value. The stage-delay decks hit this with singular-matrix warnings.
       Characterisation, the nearest-kit study and the stage-delay study
       each had a runner of their own.
     - minor
     - One runner, ``deck::run_jobs``, serves characterisation and every
       study. Each ngspice session writes its own log with ``-o``, and the
       values are read there, while run.log keeps the rest.
     - Test job-4.6 of tests/characterise.test, whose stand-in ngspice
       breaks a value line on its output and writes it whole to its log.
     - Fixed.
   * - N5
     - ``characterise::lef_areas`` takes the line ``MACRO CatenaDesignType
       STRING ;`` of the kit's LEF property definitions for a macro and
       gives it the site's size.
     - minor
     - A MACRO line counts only with the macro's name alone after it, and a
       SIZE line inside a SITE is passed over.
     - Test area-3.9 of tests/characterise.test.
     - Fixed.
   * - N6
     - The nearest-kit study compared the switching energy of each output
       edge. scaddle_maji3_1 is one stage driven straight from its pins, and
       on a falling output its rising input returns more charge to VDD
       through the gates than the supply gives, so its A to Y fall at 1 fF
       came out at -2.59 fJ at typ_1p20V_27C against 8.63 fJ for the kit
       mapping, and the study refused the ratio and stopped.
     - minor
     - Energy is compared over one cycle of the output, the sum of its
       rising and falling edges, for every cell.
     - Tests cycle-3.10 to cycle-3.13 of tests/nearest_kit.test.
     - Fixed.
