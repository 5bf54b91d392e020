Design review
=============

This table carries the findings of the design review of the LESFA plan into
the project. The review read the architecture and the locked specification
before any circuit existed. Each row names the case that fails, its severity,
the change that answers it, and the test or run that must show the change
holds. Where that test is not built yet, the row says so and signoff/pending
holds a row of the same name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 1
     - A search that weakens the larger path steps uphill below
       R = 1/(4 g1), about 21 ohm at 0.75 mA, where more degeneration raises
       the common-source product.
     - high
     - The R1 unit count is bisected on the sign of the total product
       projected on the common-gate phasor.
     - The stand-in cases of tests/search.test whose common-source product
       falls with the unit count (standin-falling) and rises with it
       (standin-rising), each reaching the stand-in's own null brackets from
       every corner and face of the grid. On the stage the product rises
       with the count (row 23).
   * - 2
     - The IM3 null is a valley. A four-axis grid is too large to sweep, it
       has many local optima, and a typical-only objective picks the point
       with the least corner margin.
     - high
     - The first cut fixes all but ICS and the R1 unit count. The objective is
       the worst IIP3 over tt 27 C, ss -40 C, fs -40 C and ff 85 C, with the
       same constraints and tie order in search and sweep.
     - ``bin/lesfa accept`` on the committed search and sweep records, run
       by test search-accept-committed (doc/method.rst, section IM3 search),
       and the stand-in case of two nulls for one ICS (standin-two-nulls).
   * - 3
     - The search and sweep are tuned on the schematic but signed off on the
       extraction, and one ohm of wiring in half of R1 costs 3.4 to 3.8 dB.
     - high
     - R1 paths stay under 0.2 ohm, extracted wiring offsets are written back
       to the sizing, and two units either side are scanned on the extracted
       netlist.
     - twotone100 at tt_27 on schematic and extraction with n1 plus and minus
       one. Not built yet (pending row lesfa:sizer:wiring_offsets).
   * - 4
     - In the VGA unit an off PMOS switch with its gate at VDD conducts when
       the outputs swing above VDD.
     - high
     - Split load legs with the switch at the virtual-ground midpoint, and the
       gate and n-well of an off switch tied to its own node.
     - twotone100 at 1000 and 2500 ohm at ff_85 printing each off switch's
       peak current. Not built yet (pending rows lesfa_vga_unit:spec:iip3 and
       lesfa:vga:off_switch). The second review showed that this change alone
       is not enough; see case 1 below.
   * - 5
     - The VGA unit's minimum gain is unbudgeted, and switch resistance moves
       it from -10.24 dB to -9.42 dB at ff_m40.
     - medium
     - The unit's Gm is held between 8 mS at ss 85 C and 25 mS at ff -40 C,
       switch included.
     - smallsig at load_ohm 25 and ff_m40. Not built yet (pending row
       lesfa_vga_unit:spec:gain_min).
   * - 6
     - M5 at the paper's 30 um needs Vgs = 0.83 V at 1.5 mA and leaves too
       little room for the VC generator at 1.35 V.
     - medium
     - W5 and W6 are at least W1 + W4, and VDD - VC is printed.
     - The first cut sets W5 = W6 = W1 + W4, 150 um, tested in
       tests/first.test (first-budgets-hold). smallsig prints VDD - VC from
       .op at every corner (doc/results.rst), and
       benches/studies/crossings.tcl prints it at tt 27 C and 1.35 V
       (doc/stage.rst, section Crossings).
   * - 7
     - Halving M3 may not fail iip3_100, since an analytic model left the
       worst corner at +4.6 dBm.
     - high
     - The fault is planted on the first sized schematic at all corners
       before anything relies on it, and listed as a miss if it is not caught.
       The design is not made weaker to catch it.
     - benches/studies/m3_halved.tcl applies tests/faults/m3_halved.patch to
       a copy of the first-cut sizing and runs twotone100 on the schematic at
       all 15 corners. The patch changes M3 alone, since the bias generator
       takes its common-gate replicas from M4 (test stage-m3-alone). On
       commit dd22732 no corner falls below 0 dBm: the IIP3 drops by 0.06 to
       0.64 dB, to +3.63 dBm at ff -40 C at the least (doc/stage.rst).
       spec:iip3_100 will not catch the fault, which stays a listed miss. Its
       [[fault]] entries wait for the layout and the report (pending row
       lesfa:fault:m3_halved).
   * - 8
     - The search has no rule at grid edges and budget limits, no step cap,
       and from some starts the inverted phase test follows the same path.
     - high
     - Infeasible neighbours, a visited set, a cap at a third of the grid, a
       status at every end, and a fault start point where the two branches
       differ.
     - Every stand-in case of tests/search.test starts at each grid corner,
       each face and the centre, and test search-measure-refused refuses a
       point off the grid on each side. The fault phase_inverted of
       signoff/lesfa_amp.toml runs the stand-in cases on a copy whose phase
       test is inverted.
   * - 9
     - A floor measured on a linear stand-in always passes, the normalised
       fourier columns are meaningless with an empty 1 MHz bin, and RB x CC
       falls to 0.66 us at ff_85.
     - medium
     - The floor is the change of the products between two tolerance settings
       on the real deck, only raw columns are read, RB x CC is at least
       1.4 us nominal, and the 10 MHz pair settles for three time constants.
     - Test bench-fourier-normalised, which holds the cubic's IIP3 more than
       1 dB off when a patch makes the decks read the normalised column, and
       the floor of twotone100 on the stage with CC and RB at tt_27 and
       ss_m40, with a third run of doubled settling time (``make floor``,
       doc/stage.rst). The test bench-floor-stage judges the record that
       ``make floor`` writes, designs/lesfa_amp/floor_stage.json, and fails
       when its digest is not that of the present netlist, decks and models.
       Every two-tone deck settles for 7 us, over three times RB x CC at
       ss -40 C.
   * - 10
     - CI does not fit 60 minutes on two cores once the phase fault runs the
       search twice.
     - high
     - Search and sweep run outside CI with digested records. CI runs the
       search on stand-ins and replays it on the committed sweep record, runs
       the stage's evaluator once at the sweep's optimum, the mismatch row at
       tt_27 only, and the rows that gate nothing at five corners.
     - The first extracted signoff run is timed and kept in the README. Not
       built yet (pending row lesfa:ci:extracted_timing). The README gives the
       time of the present CI run.
   * - 11
     - Opening one of several parallel R3 units may pass LVS, since resistor
       bodies are not compared after merging.
     - medium
     - The R3 units are joined by one strap at each end, the fault cuts a
       strap, and the layout check counts the units of R1 and R3.
     - The r3_open fault on lvs and a planted missing unit for the layout
       check. Not built yet (pending rows lesfa:fault:r3_open and
       lesfa:check:resistor_units).
   * - 12
     - A plain diode replica at L = 0.15 um gives M1 only 80 to 89% of its
       mirror ratio.
     - medium
     - Replicas run at the Vds of the device they copy, and every signal
       current stays within 5% of its ratio at every corner.
     - smallsig prints each current's ratio to IBIAS and its error at every
       corner (doc/results.rst).
   * - 13
     - A mismatch row with no corners runs at the first typical corner, tt at
       -40 C, where the 1.35 V cascode margin shrinks to about 0.1 V.
     - medium
     - The locked row names tt_27.
     - The signoff report of iip3_mc names tt_27 at 1.35 V, and the row is
       met on the schematic (doc/results.rst).
   * - 14
     - Without DC blocks on the bench's sources INN falls to about 0.12 V and
       M4 draws about 3.2 mA per side.
     - low
     - Both limits files state DC blocks in their test conditions.
     - Every bench feeds the inputs through 1 uF DC blocks, and smallsig
       prints the input common mode at every corner (doc/results.rst).
   * - 15
     - The source power of the IIP3 rows could be read three ways that differ
       by up to 6 dB in drive.
     - medium
     - The limits file defines it once as the available power per tone of
       the 2 x 50 ohm source, -25 dBm being 25.1 mV peak per side.
     - Test bench-iip3-cubic runs twotone100 on a behavioural cubic and holds
       both its IIP3 and its fundamental to the drive that the limits file
       defines.

Cases of the second review
--------------------------

A second review read the plan and the specification and raised two cases.
Each was tested with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - Case
     - Failing case
     - Result of the run
     - State
   * - 1
     - In the VGA unit at 1000 ohm and -25 dBm per tone, the off 25 ohm leg
       carries no current, so the switch's terminals swing 0.3 V peak in
       antiphase about VDD. Cgs and Cgd hold a gate that is tied to its node
       through a large resistor near VDD, so the high terminal drives the
       channel on. A small resistor is worse, since the gate then follows
       one terminal and the other rises above it.
     - benches/studies/vga_off_switch.sp, one off leg of 500 um of
       pfet_01v8 at 100 MHz, run at tt_27 and ff_85 by
       ``tclsh benches/studies/vga_off_switch.tcl`` on commit a8f7236. The
       channel current peaks at 2.35 uA at tt 27 C and
       51.9 uA at ff 85 C with 100 kohm, and at 0.915 mA and 4.47 mA with
       1 kohm. The suggested pair of 1000 um devices in series, each gate
       and n-well tied to its own outer node through 100 kohm, gives
       0.120 uA and 8.75 uA. The deck draws the on load of the 2500 ohm
       setting across the same nodes, and 1% of its 240 uA peak puts the
       limit at 2.40 uA. At tt 27 C the single switch with 100 kohm and the
       pair stay under it, and at ff 85 C no variant does. The case holds in
       kind, though the single switch is 5 to 60 times below the milliamp
       figures of the case, and the suggested fix does not meet the limit at
       ff 85 C, because 100 kohm cannot make a gate follow its node at
       100 MHz.
     - Open. The VGA unit is not built. Its load must keep each off switch's
       channel current under 1% of the load's signal current at ff 85 C,
       which neither the single switch nor the series pair does. Pending row
       lesfa:vga:off_switch.
   * - 2
     - Where the common-source product rises and then falls over the R1 unit
       range, one bias current can have two nulls. Both ends of the range
       then read the same sign, bisection has no bracket, and the search
       returns an edge or one null without comparing the other over corners.
     - benches/studies/two_nulls.tcl with a product of R g1 / (1 + R g1)^5,
       g1 = 10 mS and 200 ohm units: 0.0082 at 1 unit, a peak of 0.0819 at
       8 units and 0.0694 at 16. It crosses 0.075 at 5.1 and 13.1 units,
       and both ends lie below 0.075. The case holds.
     - Closed. Each row's walk reads the far end of the side where the
       common-source product rises from its first null and bisects a second
       bracket there, both nulls are compared by the objective, and each ICS
       starts from the previous one's null. Test standin-two-nulls, whose
       better null lies beyond the peak, and search-standin-two-nulls-far.

Review of the first cells
-------------------------

The pocket array, its leaf cells, the Tcl package and the tests were read and
run once after the first cells landed. The array was rendered, its rc
extraction was read, and 31 small code changes were applied to a copy to see
which the tests catch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 16
     - ABCD over DCBA gives every device one centroid, but M1 and M4 take
       the outer columns and M2 and M3 the inner ones, and the source stubs
       alternate sides by row, so the source routes of a pair differ by up
       to 1.8 ohm. One or three pockets were drawn without a word.
     - high
     - ACDB over BDCA, each pair a mirror image about the centre line in its
       pockets, stubs, lane spans, vias and verticals, with lanes and ports
       placed so that the two routes of a pair are equal. Odd pocket counts
       are refused with the device named. R1 and R3 units beside each pocket
       wait for the resistor arrays.
     - bin/lesfa wiring lesfa_pair_array, run by make after signoff, fails
       on a pair difference over 0.05 ohm. On commit dac9e0c the worst is
       0.0124 ohm, on the sources of M3 and M4 (doc/layout.rst, section
       Route table). tests/layout.test refuses one and three pockets and
       checks the pattern and the mirrored pockets and verticals.
   * - 17
     - The gate routes have one via2 and one via3 cut each, and the fingers
       are contacted at one end. The extracted port-to-gate resistance is 40
       to 45 ohm, a noise source at the common-source input.
     - medium
     - Gate lanes and stubs 1.0 um wide, so that every via holds at least
       two cuts. The one-end contact is kept and its resistance is named in
       the noise figure.
     - make check-cuts counts at least 2 cuts in every via of the array
       (tests/cuts.test). benches/studies/gate_resistance.tcl puts the hand
       figure of 22.4 ohm and the extracted figure of 36.5 ohm in series
       with the gates of M1 and M2 and finds the noise figure at most
       8.07 dB, at ff_85, against 10 dB (doc/layout.rst, section Gate
       resistance).
   * - 18
     - 17 of 31 code changes passed every test: unequal units per pocket, a
       W of "3.125garbage", a finger of another device or kit, counts of 0,
       a missing r1_units, unknown or repeated keys, a wrong unit that still
       left its netlist behind, a segment check that compares only the number
       of ports, and a sizing file of `while 1 {}`.
     - high
     - A test for each change. The tiler refuses a pair whose devices differ
       in units per pocket. The unit reader refuses values that do not parse
       whole and any device that is not an lvt finger. The sizing reader
       refuses unknown and repeated keys and runs under a command-count limit
       of 5000, and it hides every command but set, because a command limit
       does not stop `while 1 {}` in Tcl 8.6. The netlist writer deletes its
       output before it checks.
     - Each change was applied once to a copy, and at least one test failed
       on it. The tests are layout-unequal-pair, layout-units-per-pocket,
       netlist-unit-width-garbled, netlist-unit-other-device,
       netlist-unit-unknown-kit, netlist-write-five-fingers,
       sizing-zero-counts, sizing-missing-keys, sizing-unknown-key,
       sizing-repeated-key, sizing-past-command-limit, segment-renamed-port,
       segment-other-name and the tests of tests/command.test.
   * - 19
     - The off-switch figures at ff 85 C came from a committed deck only
       after two lines were edited by hand, and the bound of about 3 uA came
       from no run.
     - low
     - benches/studies/vga_off_switch.tcl runs the deck at tt_27 and ff_85
       of the VGA unit's limits file, and the deck computes its bound as 1%
       of the peak current of the 2500 ohm load.
     - The study as committed on commit a8f7236: a bound of 2.40 uA, and at
       ff 85 C 51.9 uA for the single switch and 8.75 uA for the series
       pair (second review, case 1, above).

Workshop simulation of the stage's output common mode
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 20
     - With the bench's ideal inductor feeds the outputs have no
       common-mode termination at the tone spacing, and both paths'
       second-order currents are common mode. A workshop prototype with
       ideal bias and 1 H feeds showed the two paths' products at 169 and
       174 degrees and no null.
     - high
     - RCM from each output to VDD inside the cell, chosen by the first cut
       (4 units, 744 ohm at tt 27 C in doc/method.rst), feeds of 1 H in every bench, and the R1 grid
       centred on the first cut's estimate.
     - benches/studies/rcm_study.tcl on commit dd22732 (doc/stage.rst,
       section Output common mode). Without RCM the paths' products stand
       at 176.1 and 179.8 degrees and IIP3 is -2.8 dBm. With RCM they stand
       at -3.5 and -176.7 degrees, 7 degrees from opposition, and IIP3 is
       +5.7 dBm. smallsig prints the output common-mode impedance at 1 MHz,
       270 to 409 ohm over the corners (doc/results.rst). The products do
       not cancel over 20 to 48 units of R1, so the first cut's null
       estimate does not hold at 100 MHz (pending row
       lesfa:sizer:null_estimate).

Review of the plan's changes after the first stage
--------------------------------------------------

The sizing method, the stage's two cells and the CI budget were changed after
the first-cut stage was measured, and one review read the changed plan with
the limits file and the built stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 21
     - At the null the products are small, and doubling the decks' settling
       time from 3 us moved them by 23 dB under the least product, short of
       the 30 dB that the floor requires.
     - high
     - The coupling study chose RB x CC from measured runs, the decks settle
       for 7 us with steps of 50 ps at 100 MHz, and the floor and settling
       are measured at the scan's centre and at the searched sizing.
     - benches/studies/coupling.tcl, ``bin/lesfa floor -centre lesfa_amp``
       and ``bin/lesfa floor`` on the searched stage (doc/stage.rst, sections
       Coupling time constant and Numerical floor).
   * - 22
     - smallsig reads the operating point of named schematic devices, which
       an extracted netlist renames, so signoff would void gain, IDD, NF and
       S11 at every corner.
     - high
     - The device prints leave the judged bench for a run on the schematic
       alone.
     - smallsig through signoff on the first extracted stage. Not built yet
       (pending row lesfa:bench:operating_extracted).
   * - 23
     - The phase test's direction rule does not hold on the stage, where the
       common-source product rises with the unit count, and a search that
       only brackets the sign change finds the same bracket with the sign
       inverted, after which a climb repairs it and the fault passes.
     - high
     - The direction at each ICS comes from the products at two neighbouring
       counts, and the stand-in tests check each row's null brackets before
       the climb, the status and the climb's bound.
     - The fault phase_inverted of signoff/lesfa_amp.toml, which runs the
       stand-in cases on the inverted copy and expects the message of a row
       whose null brackets differ from the stand-in's.
   * - 24
     - Along a flat valley a correct search misses "within one grid step",
       since the deck's error exceeds the valley's slope.
     - medium
     - Search and sweep share one tie rule, with the error fixed from the
       floor at the scan's centre before the sweep. The climb judges ties
       against the best objective measured so far, so that it does not walk
       down a slope of less than the error a step.
     - Stand-in cases standin-valley, standin-valley-ripple (0.25 dB of
       fixed ripple) and standin-valley-steeper, and tests search-best-tie-units,
       search-best-tie-current and search-best-past-error.
   * - 25
     - A merged extraction that writes m without mult gives a group of
       fingers the threshold spread of one finger.
     - medium
     - Merged groups carry m and mult, as the schematic writer does.
     - mc100 samples on signoff's and the project's extraction. Not built yet
       (pending row lesfa:amp:extraction).

Review of the searched sizing
-----------------------------

The plan's review of the searched sizing read the search and sweep records
of commit 6d5c55b, replayed the search's rules on the sweep's table, ran the
committed sizing and the sweep's optimum again at every corner, and ran the
whole CI on two cores in a clean environment. Its rows keep the plan's
numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 26
     - The objective's four corners leave out ff -40 C, the least of the 15
       corners at the searched sizing (+9.10 dBm) and at the sweep's optimum
       (+9.02 dBm), so the sweep's optimum is worse over the specification's
       corners than the point it beat.
     - high
     - ``bin/lesfa screen`` fixes the objective's corners before the search
       and the sweep, from a run of all 15 corners at the scan's centre and
       at the better end of every null bracket. Both commands run their
       optimum at all 15 corners, and a least corner outside the set gives
       the status corners open, which fails the acceptance. The screen then
       grows by that optimum, with its check's figures.
     - Tests search-screen-within, search-screen-phase, standin-lobes-screen,
       search-screen-grow, search-screen-grow-within, search-check-least,
       search-check-tie and search-accept-corners-open. On the stage the
       screen gave tt 27 C and ff -40 C, the sweep on that set opened the
       corners at ss -40 C, and on tt 27 C, ss -40 C and ff -40 C the search
       and the sweep closed at 0.30 mA and 29 units with +9.10 dBm at
       ff -40 C over all 15 corners (doc/method.rst, section Search against
       sweep).
   * - 27
     - The valley has two lobes, and the climb from the best null stops on
       the lower one, 7 R1 steps from the sweep's optimum.
     - high
     - From both ends of every null bracket a line search steps along R1
       while the objective rises by more than the tie error, each next count
       run corner by corner with the worst corner first, and the climb
       starts from the best point the lines reached.
     - Tests standin-lobes-hand, standin-lobes and standin-lobes-sweep on a
       stand-in of two lobes whose better lobe is not the best null's,
       search-lazy-one-run, search-lazy-worst-moves, search-lazy-at-error,
       search-lazy-edge and search-lazy-contenders with their runs counted by
       hand, and search-replay on the committed records.
   * - 28
     - The sweep's optimum lies on the R1 edge of the grid at 50 units, where
       ff 85 C is still rising.
     - medium
     - The targets extend the R1 axis by three steps to 59 units
       (grid_extension). Each record names the limit at every edge, and a
       sweep optimum on an open edge fails the acceptance.
     - Tests search-edges, search-edges-axis-end, search-grid-extension,
       search-accept-open-edge and search-accept-budget-edge, and the edges
       of the committed sweep record.
   * - 29
     - The sweep record's path products read 0.0, so the sweep alone cannot
       be replayed.
     - medium
     - The sweep ran again with the present writer, which keeps six digits.
     - Test search-replay reads only the committed sweep record, and
       search-replay-missing and search-replay-corner stop on a point or a
       corner that it lacks.
   * - 30
     - With PYTHONUNBUFFERED unset the via counter's summary on stdout came
       after its error on stderr, so test cuts-one failed in a clean
       environment.
     - high
     - layout/count_cuts.py sets its stdout to line buffering.
     - ``bash .ci/run`` under ``env -i`` with PATH, HOME, PDK_ROOT and
       PYTHON_EXE only, as the README gives it.
   * - 31
     - The acceptance's listed miss was skipped by a constraint, so CI never
       ran it, and ``bin/lesfa accept`` exiting 0 on a failed verdict passed
       every test.
     - medium
     - A listed miss runs. Its test passes only while the check fails with
       the failure that its pending row quotes, and fails once the check
       passes and the row stands.
     - Tests search-listed-miss, search-listed-miss-unquoted,
       search-accept-committed and search-accept-command-fails.
   * - 32
     - At the null the products rise at 2.80 to 3.20 dB per dB, so IIP3
       moves by up to 0.7 dB with the level.
     - medium
     - The report and the datasheet give IIP3 at -30, -25 and -20 dBm and
       the slope.
     - Not built yet. The report is the work of a later issue (pending row
       lesfa:sizer:report).
   * - 33
     - CI took 54 min 41 s on two cores in a clean environment, 91% of the
       budget before any extracted run.
     - high
     - The tests read committed records where a run checked logic alone:
       the first cut's scan (designs/lesfa_amp/scan.json, test
       first-committed) and the floor of twotone100 on the stage
       (designs/lesfa_amp/floor_stage.json, test bench-floor-stage). Each
       record carries a digest of its decks and models and is refused when
       stale. The search's logic is checked on stand-ins and by the replay
       of the committed sweep record, in place of a short search of six
       runs. The real runs that stay check the plumbing: the first cut's
       null runs, one smallsig run of the scan (first-scan-run) and a search
       of two twotone100 points of the committed grid, which must repeat
       the sweep record within its tie error (stage-search-short and the
       stage-evaluator tests). The digest hashes the inputs with sha256sum,
       and tests/all.tcl prints each suite's time.
     - The README's run times, section Run times, with each suite's time on
       two cores.
   * - 34
     - 33 of 73 code changes in the search passed every suite that was run:
       the walk's steps, the cap and the move bound at their limits, the
       1 dB rule at exactly 1 dB, the capped and infeasible endings, record
       fields written but never read back, the floor record, and the size,
       sweep and accept handling of ``bin/lesfa``. The stand-ins' reference
       optimum was computed by the code under test.
     - high
     - A test for each change, named in the table below. Each stand-in case
       names its optimum, found by a brute force over its formulas written
       apart from the project, and standin::optimum applies the tie rule on
       its own. The record readers check every field that the writers give.
       The climb is a procedure of its own, and the screen, the search, the
       sweep and the floor at the start are procedures of lesfa/sizer.tcl
       that take the stage as command prefixes, so that tests/sizer.test
       runs them on the stand-in. The writing of the scan's keys is
       lesfa::first::with_scan. The weak tests beside the changes now match
       their messages (search-record-garbled-objective and
       search-tie-error-garbled), search-standin-sweep reads the status, and
       search-records-current leaves no failure of the acceptance out.
     - Each change was applied once to a copy of commit ddf7bbd and fails the
       tests that the table names. No change passed, so none stands as a
       listed miss.

A reading of the climb for these tests found one fault that no committed
run met. On a grid of one corner the phase-test stage measures points in
full that no line reaches, and where every point about the climb lay more
than the tie error under such a point, the tie rule picked nothing and the
climb stopped with an error. It now takes the best point about it under
its own tie rule (test search-climb-under-top).

.. list-table:: Changes of the probe of the search and the tests that fail on them, on commit ddf7bbd
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Failing tests
   * - the phase test's sign ``> 0`` made ``>= 0``
     - search-sign-zero
   * - the walk's step started from the other end of the pair
     - search-walk-path-one, -two and -rows, search-standin-paths,
       search-screen-grow, search-replay
   * - the stride of 2 made 4
     - search-walk-path-one, -two and -rows, search-standin-paths,
       search-screen-grow, search-replay
   * - the bisection's middle rounded up
     - search-walk-path-two, search-standin-paths
   * - the start column set to the middle of the axis
     - search-start, search-start-off-axis, search-replay
   * - the start row farthest from the crossing
     - search-start, search-replay, sizer-floor-centre
   * - the cap's ``>`` made ``>=``
     - search-measure-cap-exact, search-cap-exact
   * - the climb's ``move <= moves`` made ``<``
     - search-climb-bound
   * - the 1 dB rule's ``>`` made ``>=``
     - search-accept-under
   * - the no-crossing rule's ``<`` made ``<=``
     - first-crossing-none-tie
   * - a capped search that keeps its start in place of its best point
       measured at every corner
     - search-cap-best-measured
   * - a sweep with nothing feasible that says converged
     - search-standin-sweep, search-sweep-infeasible
   * - a cap of a half in place of a third, now in lesfa::search::begin
     - search-cap-feasible, search-record-round-trip, search-progress
   * - the climb's top taken from the local set
     - search-climb-top
   * - the record's wall time in ms
     - search-record-round-trip, sizer-wall-time
   * - a point's objective_dbm not written
     - search-record-round-trip, search-record-fields,
       search-record-sweep-fields and six tests of tests/sizer.test
   * - the nulls written without their brackets
     - search-record-round-trip, search-record-fields and four tests of
       tests/sizer.test
   * - the climb written empty
     - search-record-round-trip
   * - the optimum's objective taken from the phase corner alone
     - search-record-round-trip, search-record-fields,
       search-record-sweep-fields and five tests of tests/sizer.test
   * - a missing input of the digest not refused by name
     - search-digest-missing
   * - read_record no longer needing runs
     - search-record-fields
   * - the grid check ignoring the ICS axis
     - search-accept-grid
   * - the grid check ignoring the corners
     - search-accept-grid
   * - search_crossed always 1, now in lesfa::first::with_scan
     - first-with-scan
   * - a negative tie error accepted by read_floor
     - sizer-floor-record-limits
   * - the centre's floor taken at tt_27 alone
     - sizer-floor-centre
   * - the centre's floor run at grid point 0 0
     - sizer-floor-centre
   * - the size writer keeping the first cut's R1 count, now in
       lesfa/sizer.tcl
     - sizer-size-sizing
   * - the generator named as ``bin/lesfa size --first``
     - sizer-size-sizing
   * - the sizer's wall time in ms
     - sizer-wall-time
   * - a stale floor record accepted
     - sizer-stale-floor
   * - ``bin/lesfa accept`` exiting 0 on a failed verdict
     - search-accept-command-fails, sizer-accept-command
   * - size and sweep writing each other's record
     - sizer-size, sizer-size-sizing, sizer-sweep and four more tests of
       tests/sizer.test

Review of the first cut, the guard check and the benches
--------------------------------------------------------

After the first cut and the stage's benches landed, 41 small code changes
were applied one at a time to a copy of the project to see which the tests
catch. This review is the project's own, so its row is numbered apart from
the plan's, as is the row of the next section.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - P1
     - 26 of 41 code changes passed every test. They reached the failure
       lines of the ngspice runner, the capacitor files of a passive corner,
       a temperature that is not a number, the Gm judge at its limit and the
       divisor of its error, the R1 units of the Gm deck, the headroom of
       M5, the count at which the R1 drop is taken, the null of more units,
       the settling of the null deck, the sign of the input level's offset,
       the least headroom, the floor and settling figures and the fine
       step, the worse floor row, the phase reference of the products, the
       common-mode drive of the outputs, the worse product of csonly, the
       edges of the guard check's window and boxes, the deep n-well, a
       count of zero, the columns of doc/results.tcl and the order of the
       limits of two commands. Several tests passed for the wrong reason,
       with their input missing or their figures tied.
     - high
     - A test for each change, with tests/null.test, tests/floor.test and
       tests/results.test new. The null deck now moves the sources onto the
       pins until the two stand within 1 uV and refuses a run left more
       than 10 uV off. Its six fixed passes, run again on a copy of commit
       6e8e6a2, leave the pins 1.4 mV off from a start 50 mV under them. A fault patch that no longer applies stops
       with an error of its own. doc/results.tcl takes a run folder and an
       output file.
     - Each change was applied once to a copy of commit 6e8e6a2, and at
       least one of the new or changed tests failed on it, except two
       variants of the window change. A p+ ring check whose window alone
       loses its right or top margin passes every test, because the cells
       past a cut window edge are the hole's own n-well and the flood finds
       the same opening there. Only a layout with p+ drawn on the n-well at
       the hole's edge tells them apart, and that layout breaks the kit's
       tap spacing rule.

Signoff run of the completed search
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - P2
     - The search's budgets were those of the tables alone. With the screen
       and the line search in place, the search and the sweep agreed on
       0.25 mA and 20 units, and the signoff run of that sizing broke the
       plan's mirror budget, M1 7.25% under its ratio to IBIAS at sf -40 C,
       because the M1 replica's degeneration is rounded to whole units.
     - high
     - Each point of the grid runs smallsig at every corner with its own
       operating-point prints before it counts as feasible, and fails on the
       headroom and mirror budgets of the targets as ``bin/lesfa budgets``
       does. The rounding of the replica is not changed, so no ICS under
       0.30 mA is feasible on this generator.
     - Test budgets-search-point, and the committed records, which refuse 72
       of the grid's 150 points (doc/method.rst, section Before the run
       budgets).

Probe of the repaired readers and benches
-----------------------------------------

After the repairs of the third review, 51 small changes were applied one at a
time to a copy of commit 6d5c55b in the ngspice runner, the limits reader,
the eq. (1) judge, the first cut, the stage writer, the floor, the two-tone
block, the guard check, the route table, the sizing reader, the results
script and the via counter. The row keeps the plan's number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - No.
     - Failing case
     - Severity
     - Change
     - Test or run
   * - 37
     - 21 of the 51 changes were caught, three of them only by accident. 4
       were equivalent and 3 unreachable on the committed design, and 23
       passed every suite that was run. The 23 are refusals of bad input,
       the rows and deck that the eq. (1) judge was given, the ratio keys of
       M2 and M3, the floor's fine run, and the phase wrap and stop time of
       the two-tone block.
     - high
     - A test for each of the 23 and for the two weak catches, named in the
       table below. Each procedure that the changes touch was read branch by
       branch, and each refusal or branch that no test reached got a case
       with its exact message. Reading them found refusals missing, which
       were added with their cases. The limits reader now refuses inf, nan
       and hex numbers, a header with unmatched brackets, two corners of
       one name and a key given twice. The log reader fails on a control
       command that ngspice does not know, and the table reader gives its
       own message for a row with a brace. The sizing reader refuses inf
       and nan. The eq. (1) judge needs each path at tt 27 C, ss -40 C and
       ff 85 C exactly once, and refuses a limit that is not a positive
       number. The route table refuses a resistor or pocket corner that is
       not finite, and the results script refuses a figure given twice,
       missing or not a number.
     - Each change was applied once to a copy of the repaired tree, and each
       fails the tests that the table names.

.. list-table:: Changes of the probe of the readers and benches, and the tests that fail on them
   :header-rows: 1
   :widths: 45 55

   * - Change
     - Failing tests
   * - the log reader taking ``gm_ac = inf``
     - ngspice-value-inf, ngspice-value--inf, ngspice-value-Inf
   * - the table reader taking a table of only its names
     - ngspice-table-names-only
   * - an indented error line not seen as a failure
     - ngspice-failure-indented-error, ngspice-failure-indented-fatal
   * - a corner with res and cap of mid taken
     - limits-unknown-res, limits-unknown-cap
   * - a spec row whose least bound is a word taken as a bound
     - limits-bound-word, limits-bound-inf, limits-bound-nan,
       limits-bound-hex
   * - a limits file with no corner taken
     - limits-no-corner
   * - the eq. (1) corners with ss 85 C in place of ss -40 C
     - gm-acceptance, gm-row-other-corner and 14 more cases of the judge
   * - the Gm deck run at 10 MHz
     - gm-deck-frequency
   * - the common-source path's source not ICS times the unit over R1
     - gm-bias-common-source
   * - M1's room taken with the unit of tt 27 C in place of the largest
     - first-room-largest-unit, first-room-negative, first-room-outside
   * - the first cut's final headroom check removed
     - first-room-largest-unit, first-room-negative
   * - the stage's headroom without abs()
     - stage-operating-magnitudes
   * - the ratio keys of M2 and M3 swapped
     - stage-operating-ratios
   * - the floor's smallest product taken from the coarse run only
     - bench-floor-smallest-fine
   * - a zero product refused in the coarse run only
     - bench-floor-zero-fine, bench-floor-zero-upper
   * - the upper product's phase wrapped into 0 to 360 degrees
     - bench-im3-phase-quadrature
   * - the two-tone stop time one period of the spacing after settling
     - bench-iip3-settling
   * - a second device line inside one finger of the guard check
     - guard-attach-twice
   * - pocket 0 taken by the route table
     - wiring-pockets-zero
   * - a device and pocket named twice taken by the route table
     - wiring-pockets-twice
   * - a resistor of 0 ohm taken by the route table
     - wiring-resistor-zero
   * - a values.csv row judged on the layout taken by the results script
     - results-values-layout
   * - input_cm_v at 0 or as a word taken by the sizing reader
     - sizing-zero-numbers
   * - the R1 replica count truncated, at 35 units
     - stage-r1-replica-rounded
   * - the core bias with M4's Vds at the summing node
     - first-core-bias-drains

Of the seven changes that no test could catch, four are equivalent.

- The failed measure pattern has two alternatives, and ngspice prints two
  lines for each failed measure, so either alternative alone names it. The
  cases ngspice-measure-error, ngspice-measure-card and
  ngspice-measure-control now give one line each.
- The section reader's header without its end anchor still finds the
  plain section, since the kit's combined library lists tt, sf, ff, ss and
  fs before their _mm twins. ngspice-section now reads a small library that
  lists tt_mm first, and fails without the anchor.
- The via counter's two cut-count semantics, merged or not, differ only
  where two cuts touch or overlap, which the kit's fixed cut size and
  spacing rules forbid and DRC would refuse. Both pass cuts.test.

Three are unreachable on the committed design.

- The trig and to words of a measure's tail follow targ and from in every
  ngspice 45 line, and the design has no trig and targ measure.
  ngspice-measure-tails reaches the at, from and targ tails from a log
  fixture, and dropping trig or to still passes it.
- The first cut's count of grid points over the supply budget is 0 on the
  committed targets under either comparison. By hand from
  designs/lesfa_amp/targets.tcl and the first cut, the grid's top point of
  0.600 mA draws 3.0 mA against the targets' 3.3 mA.
- The route table's finger centre exactly on a pocket edge cannot occur on
  the drawn array, where every finger centre lies inside its pocket by
  more than a micrometre. wiring-pocket-edges calls the locator directly on each edge.
