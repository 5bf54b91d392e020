# LESFA

LESFA sizes a feedforward-compensated IF gain stage on SKY130 and proves each sizing on a real layout. The stage follows Lim and Long, "A Feedforward Compensated High-Linearity Amplifier", section II: a degenerated common-source pair and a degenerated common-gate pair drive the same summing nodes, so that their third-order products cancel. The tool is written in Tcl. It writes the netlist of each cell from the sizing in `designs/NAME/sizing.tcl`, tiles the layout in Magic from the same file, and hands both to `signoff`.

The first cells stand now: the three leaf cells and the M1 to M4 pocket array, tiled from the first cut of the sizer as two mirrored rows in the pattern ACDB over BDCA. The sizer builds gm/ID and resistor tables from the kit's models, checks the Gm of each path against ngspice, writes the first cut, and searches its bias current and R1 unit count for the IM3 null with the best worst-corner IIP3, against a brute-force sweep of the same grid, as `doc/method.rst` describes. The whole stage, lesfa_amp, is written at schematic level with its bias generator from the searched sizing, and the six benches of the limits file judge every row on that schematic (`doc/stage.rst`, `doc/results.rst`). The rest of the stage's layout, the IM3 report and the VGA unit are not built yet. Everything that is not built or not met is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | the main job on the default design, lesfa_amp: writes the netlists of the pocket array and the stage, tiles the array's layout and runs `signoff run signoff/lesfa_amp.toml` |
| `make test` | every test of the project, with a closing line of passed and failed counts |

`make netlist` and `make layout` run the two build steps alone. `make netlist` writes `build/lesfa_amp.spice`, the stage without its common-gate path in `build/lesfa_amp_cs.spice`, and the operating-point prints of smallsig in `build/lesfa_amp_operating.spice`. `make floor` runs `bin/lesfa floor`, which measures the numerical floor and the settling of twotone100 on the stage at tt_27 and ss_m40, and records them in `designs/lesfa_amp/floor_stage.json`. That record is committed, and a test judges it in place of the runs and fails when it is stale. `make` runs `bin/lesfa budgets` after signoff, which fails when smallsig's operating point breaks the headroom or mirror budget of the targets at any corner. `make tables` runs `bin/lesfa tables`, which sweeps nfet_01v8_lvt and the resistor unit at the 15 corners of the limits file into `build/tables/`. `make gm` compares the Gm of eq. (1) with ngspice at three corners, and `make size-first` writes the first cut, `designs/lesfa_amp/first_cut.tcl`, anew from `designs/lesfa_amp/targets.tcl`, the tables and a two-tone scan, whose runs it records in `designs/lesfa_amp/scan.json`. `make floor-centre` fixes the decks' error at the search's start in `designs/lesfa_amp/floor.json`. `make screen` runs all 15 corners at the scan's centre and at the null brackets of the search's phase test, and writes the objective's corners to `designs/lesfa_amp/screen.json`. `make size` then runs the IM3 search and writes `designs/lesfa_amp/sizing.tcl` with its record `search.json`, and `make sweep` runs every point of the same grid into `sweep.json`. The three run outside CI on all cores and print a line after every batch of runs. `make accept` compares the two records. The first cut, the sizing and the records are generated and committed, and tests fail when the first cut differs from what `make size-first` writes from the tables and the scan record, when the sizing is not the search record's optimum, or when the records are stale or fail the acceptance. `make check-guard` fails when a unit of the pair array lacks a dummy finger at either end or a pocket's p+ ring or n-well ring is open, and `make check-cuts` fails when a via of the array holds fewer than two cuts. `make` runs both before signoff. After signoff it runs `bin/lesfa wiring lesfa_pair_array` (also `make wiring`), which prints the resistance from each port of M1 to M4 to each of its pockets from signoff's rc extraction and fails when the two halves of a pair differ by more than 0.05 ohm. `make check-segment` compares the guard segment's extracted ports with its schematic. `bin/lesfa netlist pair_array` writes the same netlist as `make netlist`. Built files go to `build/`, which is never committed.

## Tools

The project needs these on the PATH: ngspice, Magic, Netgen, KLayout, xschem, OpenVAF, tclsh with tcllib, and `signoff`, and `PYTHON_EXE` must name a Python that has the klayout module. `PDK_ROOT` must point at a folder that holds sky130A. `.ci/run` installs the Debian packages it uses and stops with the name of any tool that is missing.

CI runs `bash .ci/run` in a fresh clone with a clean environment. The same run on a user's machine is

    env -i PATH="$PATH" HOME="$(mktemp -d)" PDK_ROOT="$PDK_ROOT" PYTHON_EXE="$PYTHON_EXE" bash .ci/run

which passes only the four variables that the project reads, so that nothing of the caller's shell, such as PYTHONUNBUFFERED, decides a result.

`signoff` is the project's sign-off. It runs DRC in Magic and KLayout, LVS in Netgen, extraction and the specification's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It is not a sign-off, and no release is cut while `signoff/pending` holds a row.

## Layout of the repository

| Path | Content |
|---|---|
| `lesfa/` | the Tcl package: ngspice runner, tables, first cut, IM3 search and the sizer's commands, sizing reader, netlist writer, the geometry of the guard and dummy check, and the route table of an rc extraction |
| `bin/lesfa` | the command |
| `designs/lesfa_amp/` | the design targets, the first cut, the searched sizing that the netlist writer and the tiler read, and the records of the scan, the floors, the screen, the search and the sweep |
| `cells/` | the leaf cells, drawn in Magic, with their schematics |
| `layout/` | the tiler, which builds the pocket array from the sizing in Magic Tcl, the guard and dummy check, and the via cut count in KLayout Python |
| `signoff/` | the configuration, the locked limits copies and the pending list |
| `tests/` | tcltest suites, with inputs written here in `tests/cases/` and planted faults in `tests/faults/` |
| `benches/lesfa_amp/` | the benches that signoff runs on lesfa_amp, and the test conditions they share |
| `benches/studies/` | short studies of the design review's cases, of the first cut's null estimate and of the stage's output common mode, the M3-halved fault, the crossings of the corners, the off load switch of the VGA unit at two corners, the gate resistance of M1 and M2 and the coupling RB x CC against the 100 MHz and 10 MHz IIP3 and the decks' settling |
| `doc/` | the design review table, the sizing method, the stage and its measured results, and the layout reference |

## Run times

The times below were measured on commit db3d785 in a fresh clone, started as the env -i command above with an empty home folder, on a machine with 8 cores and with the run held to two of them by `taskset -c 0,1` while the other cores ran other work. The signoff run simulates each row's bench on the stage's schematic at the corners that the limits file gives the row, 40 mismatch samples included. The run ended with 782 passed and 0 failed.

| Command | Wall time |
|---|---|
| `bash .ci/run` | 38 min 55 s |
| `make`, as `.ci/run` printed it | 34 min 13 s |
| `make test`, the rest of the run, tables included | 4 min 42 s |

`tests/all.tcl` prints the time of each suite after its totals. In the same run they were these.

| Suite | Time | Suite | Time |
|---|---|---|---|
| benches.test | 26.2 s | null.test | 5.8 s |
| budgets.test | 7.0 s | results.test | 3.4 s |
| command.test | 0.4 s | search.test | 3.1 s |
| cuts.test | 4.1 s | segment.test | 2.7 s |
| first.test | 75.0 s | sizer.test | 11.5 s |
| floor.test | 29.6 s | sizing.test | 0.2 s |
| gm.test | 5.5 s | stage.test | 1.5 s |
| guard.test | 9.2 s | stage_search.test | 58.8 s |
| layout.test | 12.8 s | tables.test | 6.7 s |
| netlist.test | 0.2 s | wiring.test | 0.2 s |
| ngspice.test | 0.3 s | | |

first.test spends most of its time in the first cut's null runs, and stage_search.test in its two twotone100 runs of the stage. The first signoff run on an extracted stage will take far longer, and its time will be added here when it exists.
