Sizing method
=============

The sizer takes lesfa_amp from device tables to a sizing in steps. It builds
the tables, checks the Gm prediction of eq. (1) of Lim and Long, "A
Feedforward Compensated High-Linearity Amplifier", against ngspice, makes the
first cut that fixes everything but the two axes of the IM3 search, and
searches those two axes for the best worst-corner IIP3. The report and the
wiring step are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``bin/lesfa tables``
     - gm/ID and resistor tables of every corner in build/tables
   * - ``bin/lesfa gm``
     - eq. (1) against .ac of each path alone at tt 27 C, ss -40 C and ff 85 C
   * - ``bin/lesfa size --first``
     - designs/lesfa_amp/first_cut.tcl, from designs/lesfa_amp/targets.tcl and the tables,
       and designs/lesfa_amp/scan.json, the figures of the scan's runs
   * - ``bin/lesfa floor -centre lesfa_amp``
     - designs/lesfa_amp/floor.json, the decks' error at the search's start
   * - ``bin/lesfa screen``
     - designs/lesfa_amp/screen.json, the objective's corners from a run of all 15 corners
   * - ``bin/lesfa size``
     - designs/lesfa_amp/sizing.tcl and designs/lesfa_amp/search.json, the search's optimum and record
   * - ``bin/lesfa sweep``
     - designs/lesfa_amp/sweep.json, every point of the same grid
   * - ``bin/lesfa accept``
     - the search's record against the sweep's

``make tables``, ``make gm``, ``make size-first``, ``make floor-centre``,
``make screen``, ``make size``, ``make sweep`` and ``make accept`` run the
same commands, in that order, and ``make test`` builds the tables before the
tests. The screen, the search and the sweep run outside CI on all cores, and
each prints a line after every batch of runs with the runs so far, the stage,
the best point measured at every corner and the time. Their records and the
sizing are committed, and ``make test`` runs the acceptance on them and
replays the search on the sweep's record.

Running ngspice
---------------

Every simulation of the tool goes through one runner in lesfa/ngspice.tcl.
The runner writes each deck into a run folder of its own with a .spiceinit
that sets num_threads=1, runs ``ngspice -b`` there and reads the values that
the deck prints as "name = number". As many jobs run at once as ``nproc``
reports cores. The corner's models are the process section of the kit's
combined library, with the resistor and capacitor files of the corner's res
and cap swapped in, as the limits file pairs them.

A missing ngspice, a log with an error line, a failed measure, a model that
cannot be found, a value that is not a number and a missing log or table each
stop the step with the path of the log or table.

Tables and first cut
--------------------

Tables
~~~~~~

The transistor table is one DC sweep a corner of a single nfet_01v8_lvt finger
of the unit's width, with its source tied to the body. Each corner of
signoff/lesfa_amp.limits.toml gives one table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
   * - finger width
     - 3.125 um, read from cells/lesfa_lvt_unit.spice
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5 and 1.0 um
   * - VGS
     - 0 to 1.2 V in steps of 5 mV
   * - VDS
     - 0.05 to 1.5 V in steps of 50 mV
   * - columns
     - ID/W, gm/ID, gds/ID, Cgg/W and Vdsat

A lookup takes one known column, ID/W, gm/ID or VGS, and interpolates the
others linearly along the gate sweep, and then linearly between the two
neighbouring drain rows. gm/ID is read from its peak upward in VGS, where it
falls steadily. A length that was not swept, a drain voltage outside the sweep
and a value beyond the sweep's range fail.

The resistor table holds one lesfa_res_unit, res_high_po of w = 5.73 um and
l = 2.0 um with its heads, at 0.1 V in the same deck. In the run of
``make tables`` on commit aaf59af it reads 186.0 ohm at tt 27 C, 157.1 ohm at
ff -40 C and 215.5 ohm at ss 85 C.

The tests compare the tables twice. A point between two gate steps at ss
-40 C agrees with a direct .op of the same finger within 0.5% in ID/W and
gm/ID, and 0.75 mA in 75 um at L = 0.15 um, tt 27 C and VDS = 0.45 V needs
VGS = 0.690 V, the plan's hand figure of 0.69 V.

Gm of each path
~~~~~~~~~~~~~~~

eq. (1) gives the common-source path Gm = gm / (1 + R1 gm) and the
common-gate path Gm = 1 / (R3 + 1/gm), with gm from the tables at the path's
current and drain voltage and R from the resistor table and the unit count.
Each path is simulated alone with its real devices and resistor units and
ideal bias. A current sink fixes the drain current, the drain is held at the
summing node's voltage, and the .ac runs at 100 MHz.

.. list-table:: eq. (1) against .ac at 100 MHz, from test gm-acceptance of ``make test`` on commit aaf59af
   :header-rows: 1

   * - Corner
     - Path
     - eq. (1) (mS)
     - .ac (mS)
     - Error
   * - tt_27
     - common source
     - 11.334
     - 11.143
     - +1.7%
   * - tt_27
     - common gate
     - 9.467
     - 10.066
     - -6.0%
   * - ss_m40
     - common source
     - 12.886
     - 12.652
     - +1.9%
   * - ss_m40
     - common gate
     - 10.399
     - 10.814
     - -3.8%
   * - ff_85
     - common source
     - 10.088
     - 9.921
     - +1.7%
   * - ff_85
     - common gate
     - 8.657
     - 9.547
     - -9.3%

The prediction must lie within 15% of the simulation, and it does at all six
points. eq. (1) leaves out the output conductance gds of each device, which
adds to gm wherever the source moves while the drain is held. The
common-gate path's input conductance is then gm + gds, so that path reads
higher in simulation than in the prediction. The first cut therefore uses
Gm = gm / (1 + (gm + gds) R1) and Zin = R3 + 1/(gm + gds), and its Zin at
tt 27 C agrees with the reciprocal of the common-gate .ac within 2% (test
first-zin-second-simulation).

First cut
~~~~~~~~~

The first cut reads the budgets of the plan from designs/lesfa_amp/targets.tcl
and the gain and S11 limits from the limits file, and fixes the sizing in the
order below. Each step refuses a sizing that breaks its budget with a message
that names the budget.

.. list-table:: First-cut sizing, from ``bin/lesfa size --first`` on commit aaf59af
   :header-rows: 1

   * - Quantity
     - Rule
     - Result
   * - ICS and ICG
     - the largest mirror unit of 50 uA with 2 ICS + 2 ICG and six IBIAS
       branches within 3.3 mA, the six bounding the bias generator's
       0.26 mA with IBIAS
     - 0.75 mA each, 3.30 mA in all in the run of commit 4e085f3
   * - R3
     - the unit count nearest 20 ohm at tt 27 C
     - 9 units, 20.7 ohm
   * - RCM
     - the most units in series whose common-mode impedance RCM/2 stays within
       500 ohm at the highest unit value
     - 4 units, 744 ohm at tt 27 C and 862 ohm at ss 85 C
   * - W1 to W4
     - two pockets of equal units, the fewest units that keep Zin within 25 to
       122.9 ohm at every corner, which holds S11 1.5 dB under its limit
     - 3 units a pocket, 75 um
   * - W5 and W6
     - W1 + W4
     - 150 um
   * - input common mode
     - the least value in 10 mV steps that keeps the common-gate sinks
       (100 um at L = 0.5 um) 50 mV over Vdsat
     - 0.24 V
   * - summing node
     - midway between the least value that keeps M1 and M4 50 mV over Vdsat
       and the most that keeps M5 50 mV over Vdsat and the cascode gate
       150 mV under VDD
     - 0.49 V, between 0.431 and 0.540 V
   * - R1
     - the unit count midway between the least and the greatest quasi-static
       IM3 null of the four objective corners, rounded
     - 35 units, from nulls of 26.2 to 43.4 units
   * - search grid
     - 10 values of ICS in mirror units about the scan's crossing, and 12 R1
       counts in steps of 3 units about the first cut's count (section IM3
       search)
     - ICS 0.15 to 0.60 mA, R1 17 to 50 units

Headroom is held at every corner of the limits file at 1.5 V and at tt 27 C at
1.35 V, not only at the plan's ss -40 C and tt 27 C 1.35 V, because the sinks'
Vdsat rises with temperature. In the same run the sinks keep 82 mV at tt 27 C
and 54 mV at tt 85 C. The 150 mV above the cascode gate is left for the
PMOS leg that feeds the VC generator from VDD (doc/stage.rst). The headroom
table of the first cut takes the R1 drop of the grid's greatest ICS through
its fewest units.

50 um was refused because Zin reaches 128.2 ohm at ss 85 C, and 25 um because
M5 and the cascode gate leave no room for the summing node. At 75 um, the
width of the plan, the first cut predicts the figures below.

.. list-table:: First-cut prediction, from ``bin/lesfa size --first`` on commit aaf59af
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - Gm of the common-source path
     - 9.73 mS at ss 85 C
     - 13.61 mS at ff -40 C
   * - Gm of the common-gate path
     - 8.67 mS at ss 85 C
     - 12.55 mS at ff -40 C
   * - gain, 1 kohm beside 2 x RCM
     - 14.94 dB at ff 85 C
     - 17.40 dB at fs -40 C
   * - Zin per side
     - 79.7 ohm at ff -40 C
     - 115.4 ohm at ss 85 C
   * - headroom of a signal device or sink
     - 51 mV, the sinks at ss 85 C
     - 929 mV, M5 at fs -40 C
   * - VDD - VC
     - 200 mV at tt 27 C and 1.35 V
     - 470 mV at ff 85 C

R1 count of the null
~~~~~~~~~~~~~~~~~~~~

The first cut estimates the R1 count of the IM3 null from a quasi-static model
of the stage and centres the search grid on it. The model is the stage's two
paths and cascodes with real devices and resistor units, ideal bias, the
bench's 50 ohm sources, the 1 kohm load and RCM. The bench's inductor feeds
are open at the tone spacing and at the tones, so they are drawn as current
sources that carry each cascode's quiescent current. A DC sweep of the
differential source of plus and minus 20 mV gives the output's odd part,
whose third-order coefficient over the first changes sign at the null.
Before the sweep, the sources' common mode is moved onto the pins' own level
pass by pass until the two stand within 1 uV, in at most 40 passes, and a
run whose pins still stand more than 10 uV off is refused. Each pass leaves
about half of the error, since the pins load the 50 ohm sources, and the
prototype study below shows that some 57 uV left at the pins moves the null
by 0.1 to 0.2 units. The sign is found at 1, 2, 4, 8, 16, 32 and 64 units and bisected on whole counts
between any two of opposite sign. Where a corner has two nulls, the one with
more units is kept. The objective of the search is the worst IIP3 over the
four corners, so the grid is centred midway between the least and the
greatest of their nulls.

.. list-table:: Quasi-static null, from ``bin/lesfa size --first`` on commit aaf59af, and the same on commit 6e8e6a2 with the pins settled to 1 uV
   :header-rows: 1

   * - Corner
     - Null (units of R1)
   * - tt_27
     - 26.2
   * - ss_m40
     - 43.4
   * - fs_m40
     - 37.0
   * - ff_85
     - 38.0

The R1 axis of the search runs from 17 to 50 units and holds all four
estimates. The estimate sets only the centre of that axis, since the
two-tone scan of section IM3 search places the null on the ICS axis.

The model leaves out every capacitance, so it cannot show the phase of each
path's product at 100 MHz. benches/studies/null_prototype.tcl runs it on
the workshop prototype that the LESFA architecture describes in its sections
The stage and Sizing method: 75 um devices, 0.75 mA each, R3 of 9 units,
VB_CG = 0.99 V and VC = 1.2 V, at tt 27 C. On commit 6e8e6a2 it puts the null
at 29.6 units with RCM of 5 units (930 ohm) and at 22.8 units with 4 units
(744 ohm). The earlier settling of six fixed passes, run again on commit
1900906 with the pins' offset printed, leaves the pins 56 to 58 uV off and
gives 29.8 and 22.9 units, the figures of the run on commit aaf59af. The
architecture places the prototype's null between 24 and 32 units with
RCM = 1 kohm, from two-tone runs that are not part of this project. The
estimate at 930 ohm falls inside that range, and the one at 744 ohm just
below it. The study also shows how strongly the null depends
on the output load, since the output swing reaches M1 and M4 through the
output conductance of the cascodes. twotone100 on the first-cut stage does
not bear the estimate out: doc/stage.rst, section Output common mode, finds
no R1 count between 20 and 48 units where the two paths' products cancel at
tt 27 C.

IM3 search
----------

The search chooses ICS and the R1 unit count, the two axes that the first cut
leaves open, for the best worst-corner IIP3 at 100/101 MHz. It runs on its
own copy of the stage's netlist with a zero-volt source in the drain of each
of M1 to M4, so that twotone100 at tt 27 C also reads the lower product of
each path as a phasor from the drain currents of M1 and M4. The search and
the brute-force sweep run outside CI, on all cores with one ngspice thread a
run, and write their records to designs/lesfa_amp as JSON.

Coupling and decks
~~~~~~~~~~~~~~~~~~

RB x CC sets how long every two-tone deck must settle. benches/studies/coupling.tcl
measured four lengths of RB at the search's expected null, and the stage
keeps RB of 44 um, 1.52 us with CC by hand, because the shorter lengths cost
up to 3.1 dB of the 100 MHz IIP3 through the second-order current at the
tone spacing. The decks therefore settle for 7 us with steps of 50 ps at
100 MHz. doc/stage.rst, section Coupling time constant, gives the study and
the choice.

Grid and scan
~~~~~~~~~~~~~

At the first cut's 0.75 mA the common-gate product is about twice the
common-source one, and R1 hardly moves either, so no R1 count nulls them.
The common-source product grows as the pair's current density falls, so ICS
is the axis that finds the null. The first cut therefore ends with a scan of
both paths' lower products at tt 27 C on the probed stage, at the first cut's
R1 count, from the highest ICS that the current budget allows down in steps
of two mirror units to the lowest that holds the gain budget at every corner
by the tables. smallsig at tt 27 C drops any point whose noise figure breaks
the limit less noise_margin_db (1.5 dB). The 10-point ICS axis, in steps of
one mirror unit, is centred where the ratio of the products crosses one,
interpolated on its logarithm, and where the ratio crosses more than once the
crossing of highest ICS is taken. A scan in which the ratio never crosses one
centres the axis on the point nearest one and writes search_crossed 0 into
the first cut. The 12-point R1 axis runs in steps of 3 units about the first
cut's count.

The scan's 16 runs took 7 min 10 s of CPU in the run that wrote the
committed record, on the tree of commit ddf7bbd, so ``bin/lesfa size --first``
writes their figures to designs/lesfa_amp/scan.json with a digest of their
decks and of the tt 27 C model files. The test first-committed makes the
first cut again with the scan's runs read back from that record, its null
runs run as they are, and compares the result with the committed first cut
line by line. A record whose decks differ from those that the present
targets, tables and stage give is refused as stale. The test first-scan-run
runs one smallsig deck of the scan again and must read the record's noise
figure within 0.01 dB.

.. list-table:: Scan of the first cut at tt 27 C and 35 units of R1, from the run that wrote the committed designs/lesfa_amp/first_cut.tcl
   :header-rows: 1

   * - ICS (mA)
     - Common-source product (uA)
     - Common-gate product (uA)
     - Ratio
   * - 0.75
     - 0.2528
     - 0.5270
     - 0.480
   * - 0.65
     - 0.3097
     - 0.5281
     - 0.586
   * - 0.55
     - 0.3750
     - 0.5272
     - 0.711
   * - 0.45
     - 0.4464
     - 0.5212
     - 0.856
   * - 0.35
     - 0.5150
     - 0.5121
     - 1.006
   * - 0.25
     - 0.5609
     - 0.4943
     - 1.135
   * - 0.15
     - 0.5324
     - 0.4601
     - 1.157
   * - 0.05
     - 0.2978
     - 0.3929
     - 0.758

Every point holds the gain budget and the noise budget, the least noise
figure being 8.32 dB at 0.05 mA. The ratio crosses one near 0.354 mA and again
between 0.05 and 0.15 mA, where the common-source product falls with the
device's gm. The axis runs from 0.15 to 0.60 mA and the R1 axis from 17 to 50
units. The quasi-static estimate of section R1 count of the null stays in the
first cut only to centre the R1 axis.

Objective and budgets
~~~~~~~~~~~~~~~~~~~~~

The objective is the worst IIP3 of twotone100 over a set of corners that
``bin/lesfa screen`` fixes before the search and the sweep run. The screen
runs the search's phase-test stage at tt 27 C, the phase corner, and then runs
all 15 corners of the limits file at the search's start, which is the scan's
centre, and at the better end of every null bracket that the stage found. The
set holds the phase corner and every corner that is least at one of those
points, or within the tie error of its least, in the order of the limits
file. designs/lesfa_amp/screen.json keeps the points, their figures and the
set, and the search and sweep records copy them.

After the search, and after the sweep, the optimum runs at all 15 corners.
Where the least of them lies outside the set, the record's status is corners
open and the acceptance fails, because the objective missed the corner that
binds there. ``bin/lesfa screen`` run again then grows the screen by that
optimum, with the figures of its check and no new run, and takes the set again
over all its points, so that the search and the sweep run again on the larger
set.

A point is infeasible when it breaks a budget. The budgets of the first cut
come from the tables without a run: the supply current, the gain with its
margin at every corner, and the headroom of every signal device and sink at
every headroom corner with the point's R1 drop. A point that keeps them then
runs smallsig at every corner with its own operating-point prints, about a
second in all, and is infeasible where a device keeps less than headroom_mv
over Vdsat or a signal current stands more than mirror_error_pct from its
ratio to IBIAS, the check that ``bin/lesfa budgets`` makes of the signed-off
stage. These runs go to build/operating and are not counted among the
search's. A point off the grid or of zero units is never asked for.

The grid is the first cut's, with each axis extended by the grid_extension of
the targets in whole steps, one mirror unit of ICS or r1_step_units of R1.
Every record names the limit at each edge of the grid, the table budget that
every point one step past the edge breaks, or open where a point there keeps
them all. The run budgets of smallsig are not run past the edges, so an edge
that only they would close reads open, and a sweep optimum on it fails the
acceptance rather than passes. A sweep whose optimum lies on an open edge fails the acceptance, since
the axis must then be extended further.

Search and sweep share one tie rule. Points whose objectives lie within the
decks' error of the best are ties, and fewer R1 units and then lower ICS
decide among them. ``bin/lesfa floor -centre lesfa_amp`` fixes the error
before either runs, from the floor and settling of twotone100 at the
search's start, as -10 log10(1 - d) with d the larger change over the least
product. Both records carry it.

Search
~~~~~~

The search starts at the ICS nearest the scan's crossing and the first cut's
R1 count. Its phase-test stage walks each ICS in turn, from the start outward
in both directions, and each ICS starts at the null of the one before it.

* The walk reads two neighbouring counts. The phase test, the sign of the
  total product projected on the common-gate phasor, says which path's
  product is the larger, and the two counts' common-source products say which
  way that product moves with the count. The walk steps two counts at a time
  toward the sign change and bisects the bracket down to two neighbouring
  counts.
* The common-source product can peak inside the grid and give a second null
  beyond the peak, on the side where the product rises from the first. The
  walk reads the far end of that side and bisects it too when its sign
  differs. Both nulls are kept.
* A row with no sign change gives the count of least total product that it
  read as its candidate.

The valley of the objective has more than one lobe, and the best null need
not lie on the better one, so the search then works on the objective itself.
Both ends of every null bracket run at every corner of the set. Each row
without a bracket gives its candidate, which runs corner by corner and is
dropped once it falls more than the tie error under the best objective so
far. From every point kept, a line search steps along R1 in both directions
while the objective rises by more than the tie error. The next count runs
corner by corner, the current point's worst corner first, and the line ends
as soon as one corner there lies no more than the tie error over the current
objective, so that a line that ends mostly costs one run. The lines run in
lockstep and share the cores.

The best point that the lines reached starts a climb, which moves to the
best of the eight neighbours until none is better. Ties are judged against
the best objective measured so far, and each neighbour runs corner by corner,
its worst corner first, and is dropped once it falls more than the tie error
under that best. On a grid of one corner the phase-test stage measures
points in full that no line reached, and where every point about the climb
lies more than the tie error under such a point, the climb takes the best
point about it instead. The climb is bounded to 12 moves, and the whole search is
capped at a third of the grid's runs at the set's corners. The screen and the
check at all 15 corners are counted apart. The search ends with a point and a
status of converged, capped, infeasible or corners open. Its record keeps
every request in the order it ran, the line starts, the points the lines
reached and the climb.

``bin/lesfa sweep`` runs every feasible point of the grid at the set's
corners, one ICS row a batch, and takes the best under the same tie rule.
``bin/lesfa accept`` and the test search-accept-committed pass when both
records carry the digest of the present inputs (the targets, the first cut,
lesfa/stage.tcl, the decks and every model file of the 15 corners), the same
grid, set and tie error, both ended converged with the least corner of their
check inside the set, the sweep's optimum lies on no open edge, and the
search's optimum lies within one grid step of the sweep's on each axis and
within 1 dB of its objective after at most a third of its runs. The test
search-replay runs the search again on an evaluator that answers every
request from the committed sweep record alone and must run the committed
search's requests in the same order and end at its optimum.

A record is read back only when every field that the writer gives is
present and of its kind: the status, the runs, the grid, every point's
figures, the objective of each point measured at every corner as the least
of its figures, the optimum as such a point with the same objective, the
edges, the screen, the check at the optimum and, in a search record, the
nulls, the line starts, the points reached, the climb and the sequence. A
missing or garbled field is refused with a message that names it. The
digest hashes each input with sha256sum, which took 0.1 s for the 184
model files of the 15 corners on the tree of commit ddf7bbd, where tcllib's
own hash took 11.6 s. The test
search-digest-second checks it against tcllib's hash of two files.

The screen, the search, the sweep and the floor at the start are procedures
of lesfa/sizer.tcl, which take the stage's evaluator and budgets as command
prefixes. ``bin/lesfa`` hands them the probed stage and its run budgets, and
tests/sizer.test hands them the stand-in of tests/cases/search_standin.tcl
on a copy of the first cut in tests/cases/sizer_design, so that the files
that each command writes, the sizing's header and values, the stale records
and the exit code of ``bin/lesfa accept`` are checked without a run of the
stage. ``bin/lesfa floor -centre`` takes ``-deck`` and ``-out``, and the test
sizer-floor-centre runs it on an operating-point deck whose floor and
settling are known.

Search against sweep
~~~~~~~~~~~~~~~~~~~~

The committed records were made on the inputs of commit 2cc9e5a with a tie
error of 0.081 dB from designs/lesfa_amp/floor.json. The targets extend the
first cut's R1 axis of 17 to 50 units by three steps to 59 units, because the
sweep of commit 6d5c55b found its optimum on the 50-unit edge, so the grid
holds 10 ICS by 15 counts. Of its 150 points 78 keep every budget. The run
budgets refuse the other 72, among them every point under 0.30 mA, where the
M1 replica's degeneration, rounded to whole units, leaves M1 more than 5%
off its ratio to IBIAS at the sf corners.

The screen under these budgets ran 23 runs of the phase-test stage and 28 at
the 15 corners, in 410 s on 8 cores with runs read back from earlier rounds.
It found null brackets at 0.35 mA, between 29 and 35 units, and at 0.40 mA,
between 53 and 56 units. At the scan's centre and at the better end of each
bracket ff -40 C was the least corner, at +8.18 and +7.76 dBm, so the set was
tt 27 C and ff -40 C. The search on that set ended converged at 0.30 mA and
29 units, with ff -40 C least of all 15 corners at +9.10 dBm, after 38 runs
and 13 at the check. The sweep on the same set opened the corners. Its
optimum lay on the open R1 edge at 0.35 mA and 59 units, +9.38 dBm at
ff -40 C, where ss -40 C stood at +9.14 dBm. ``bin/lesfa screen`` then grew
the screen by that point, and the set became tt 27 C, ss -40 C and ff -40 C.

.. list-table:: Committed search and sweep records on the screen's three corners
   :header-rows: 1

   * - Record
     - ICS (mA)
     - R1 (units)
     - Worst IIP3 (dBm)
     - Least of 15 corners (dBm)
     - Runs
     - Read back
     - Wall time
   * - search.json, status converged
     - 0.30
     - 29
     - +9.10
     - +9.10 at ff -40 C
     - 45 of the cap of 78, and 12 at the check
     - 56
     - 67 s
   * - sweep.json, status converged
     - 0.30
     - 29
     - +9.10
     - +9.10 at ff -40 C
     - 234, and 12 at the check
     - 235
     - 123 s

``bin/lesfa accept`` passes. The search lands on the sweep's optimum after
45 of its 234 runs, under the cap of a third and the goal of a quarter. Both
runs read back the runs whose decks had not changed since the earlier rounds,
so their wall times are those of the new runs alone. The optimum is set by the
tie rule. 0.35 mA stands at +9.14 dBm at 59 units and +9.13 dBm at 53 units,
within the tie error of the +9.10 dBm at 0.30 mA and 29 units, and the point
of fewer units wins. Every edge of the grid is open, and the optimum lies
inside it on both axes. The line searches started from both ends of the two
brackets and from 0.30 mA and 29 units, the one feasible count of its row,
and reached 0.35 mA and 41 units, and the climb made no move. The test
search-replay runs the search again on the committed sweep record alone and
runs the same 45 requests in the same order to the same optimum.

The sizing is the one that commit 6d5c55b committed, so the signoff figures of
doc/results.rst and the studies of doc/stage.rst on the searched sizing stand
for it. Its least IIP3 over the 15 corners is +9.10 dBm at ff -40 C.

Before the run budgets
~~~~~~~~~~~~~~~~~~~~~~

The first rounds ran on the inputs of commit 68faa98, when a point's budgets
were those of the tables alone. The first screen ran 36 runs of the
phase-test stage and 70 at the 15 corners, in 1117 s on 8 cores, found null
brackets at 0.25, 0.30, 0.35 and 0.40 mA, and gave the set tt 27 C and
ff -40 C. The searches opened the corners twice, and the screen grew by each
optimum.

.. list-table:: Rounds of the screen and the search before the run budgets, each search from ``bin/lesfa size``
   :header-rows: 1

   * - Objective's corners
     - Search optimum
     - Objective (dBm)
     - Least of 15 corners (dBm)
     - Status
     - Runs and check
     - Wall time
   * - tt 27 C, ff -40 C
     - 0.15 mA, 17 units
     - +11.25
     - +6.98 at ss -40 C
     - corners open
     - 85 and 13
     - 1639 s on 8 cores
   * - tt 27 C, ss -40 C, ff -40 C
     - 0.25 mA, 20 units
     - +9.43
     - +9.29 at ff 85 C
     - corners open
     - 98 and 12
     - 2884 s on 2 cores
   * - tt 27 C, ss -40 C, ff -40 C, ff 85 C
     - 0.25 mA, 20 units
     - +9.29
     - +9.29 at ff 85 C
     - converged
     - 119 and 11
     - 819 s on 2 cores

The sweep on the four corners also ended at 0.25 mA and 20 units after 600
runs, and the acceptance passed. The signoff run of that sizing then failed
``bin/lesfa budgets``: M1 stood 7.25% under its ratio to IBIAS at sf -40 C,
6.47% at sf 27 C and 5.99% at sf 85 C. The plan makes every budget a hard
constraint of the search, and the mirror budget can only be read from a run,
so the search now runs smallsig at every corner at each point before it is
feasible, about a second a point. The test budgets-search-point holds the
refusal of 0.25 mA and 20 units and the acceptance of 0.30 mA and 29 units.
The records of these rounds were written over by the rounds above.
