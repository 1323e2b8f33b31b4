# Dicorel

Dicorel shows where sky130 Liberty tables, and the LVF sigma added to them,
part from transistor-level truth on sequential paths at a hot and a cold
corner. It is a Tcl package that runs inside OpenSTA (`sta`) and drives
ngspice 45 in batch mode. The characteriser writes our own Liberty for the
sequential cells of a small test design from ngspice runs on the kit's
C-extracted cell netlists; the correlator times that design with the kit's
Liberty and with ours and compares arc by arc and path by path.

Today the characteriser covers sky130_fd_sc_hd__dfxtp_1 at both corners:
CLK to Q delay and slew on the kit's 7x7 indices, setup and hold of D on the
kit's 3x3 indices, minimum pulse width of CLK, pin capacitances and leakage
in the kit's listed states, and LVF sigma of the CLK to Q, setup and hold
tables from mismatch Monte Carlo. sky130_fd_sc_hd__nand2_1, the gate of
c17, is in our Liberty too with nominal tables only: A to Y and B to Y on
the kit's 7x7 indices, pin capacitance by edge and leakage in the kit's
four states. sky130_fd_sc_hd__dfrtp_4 is in our hot Liberty: CLK to Q,
RESET_B to Q (`clear`), setup and hold of D, recovery and removal of
RESET_B, minimum pulse width of CLK and of RESET_B, pin capacitances,
leakage, and LVF sigma of every delay and constraint table. It is left out
of the cold Liberty, where its tables sit 13.4% from the kit's at the
median. The scan flop sky130_fd_sc_hd__sdfxtp_1 and the enable flop
sky130_fd_sc_hd__edfxtp_1 are in our Liberty at both corners with nominal
tables only: CLK to Q, setup and hold of D, SCD and SCE (sdfxtp_1) or of D
and DE (edfxtp_1), minimum pulse width of CLK, pin capacitances and
leakage. Everything else of the plan stands in `signoff/pending`.

| corner | kit Liberty | models | VDD (V) | temperature (C) |
|---|---|---|---|---|
| hot | sky130_fd_sc_hd__tt_100C_1v80 | tt | 1.80 | 100 |
| cold | sky130_fd_sc_hd__ss_n40C_1v60 | ss | 1.60 | -40 |

## Commands

```
make          # main job: dfxtp_1, nand2_1, dfrtp_4, sdfxtp_1 and edfxtp_1 into build/lib
make test     # unit tests, main job, path gate, report fingerprints, sigma checks, signoff on build/lib
```

Both commands first run `scripts/setup`, which installs the Debian packages
that are missing (make, tcllib, gnuplot-nox) and stops with a message if
`sta`, ngspice, `signoff`, Magic, Netgen, Yosys or the kit under
`$PDK_ROOT` is not there. `.ci/run` calls the same script and prints the
time of the set-up, and `make test` prints that of each of its stages (unit
tests, nominal build, unit tests after the build, path gate, report
fingerprints, sigma checks, signoff) as `stage NAME: N s`. `make`, `make lib`, `make settle` and `make check-sigma`
print a line to stderr as runs finish, once 30 s or 5% of the runs have
passed since the last one, and a last line for each batch: runs done, cache
hits, the time so far and an estimate of the time left.

`make` starts each constraint search from the value in the committed
library `lib/` and confirms it with two transients on the same 1 ps lattice
that `make lib` searches (both side vectors of an SCE or DE table at once,
and both Q directions of a pulse width), searching only where that fails, and writes the LVF tables from the committed
statistics `lib/*.sigma.tsv`, so `build/lib` equals `lib/`. `make test`
also checks every written sigma table against those statistics
(`make check-lvf`) and runs the CI Monte Carlo against them
(`make check-sigma`).

The full Monte Carlo runs outside CI, one cell and one corner at a time,
because it is long (about an hour on 7 workers for dfxtp_1 at both corners
from an empty run cache):

```
make lib CELLS=sky130_fd_sc_hd__dfxtp_1 CORNERS=hot
```

This replaces the cell's rows in that corner's `lib/*.sigma.tsv`, its
fingerprint in `lib/fingerprints.tsv` and its row in `lib/full_builds.tsv`
(run, wall time, workers, sample decks and ngspice time), and writes its
report to `reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md`. Every other row
is kept as it is, and the files stay sorted by cell. Without CORNERS the
named cells run at both corners, and without CELLS every cell runs at every
corner where it carries LVF. `tcl/dicorel/config.tcl` lists those corners
(`lvf_corners`). A corner must be listed there before its full build, and
every written cell and corner without LVF stands in `signoff/pending` as
`plan:lvf:CELL/CORNER`. A cell
without LVF, such as nand2_1, can be named too: `make lib
CELLS=sky130_fd_sc_hd__nand2_1` rebuilds the library and runs no cell's
full Monte Carlo.

Every `make lib`, with or without CELLS, then re-runs the cheaper steps
for all cells. It rebuilds the nominal tables of every built cell with full
searches, runs the CI Monte Carlo and the seed rule of every other sigma
table for every cell with LVF whose fingerprint holds, rewrites the
`sigma:` and `fingerprint:` rows of `signoff/pending`, decides again on
every settlement in `lib/settled.tsv`, and writes `lib/` and
`reports/lib_build.md`. `make`,
`make lib` and `make check-sigma` also compute each cell's fingerprint
again, which takes no simulation. A cell whose fingerprint no longer
matches the tree has its sigma left out and listed in `signoff/pending`
until it is built again by name (`doc/method.rst`, "Fingerprint").

`make reference CELLS=... CORNERS=...` runs the full build's reference
set alone (1000 samples at each reference point) for cells whose
statistics were made under the tree's fingerprint, replaces the rows of
those points and records its run in `lib/reference_builds.tsv`, then
goes on as `make lib`.

Other targets: `make settle` runs one settlement for each listed sigma
miss, after which `make lib` writes the settled tables back;
`make fresh-sigma` runs 1000 fresh samples at dfxtp_1's hot CLK to Q
reference point and judges them with the interval of their own count
(`reports/fresh_sigma.md`);
`make second-source` runs the second simulation of constraint sigma;
`make report` writes `reports/between_points.md`,
`make signoff-report` runs signoff and writes its arcs figures to
`reports/signoff_arcs.md`, `make path-gate` simulates the paths of our
Liberty in `build/lib` whose arrival runs only through our cells and fails
on a path gate miss (the CI stage), `make correlate` writes the c17 per-arc
and per-path tables of both Liberties with `build/lib` to `build/per_arc.md`
and `build/per_path.md`, `make per-arc` and `make per-path` write them with
`lib/` to `reports/`, and `make bench` times one 7x7 grid. Inside
`sta`, the same work is `dicorel_write_lib` (see `help dicorel_write_lib`
after `package require dicorel`).

`reports/per_arc.md` and `reports/per_path.md` are findings, made outside
CI, and each carries a fingerprint line of what its runs read: the package
and the script with comments left out, the deck templates, the netlist
copies of the design's cells, each corner's model section followed through
its includes, the kit's Liberty and ours, the Verilog and SDC of
`tests/cases/c17/`, and the ngspice and OpenSTA versions.
`make check-reports` computes each fingerprint again without simulating and
fails on a stale, missing or garbled line, naming the target that renews
the report (Characterisation method, "Fingerprints of the finding reports").

## Unit tests

`make unit` runs `bin/dicorel tests/all.tcl`, which starts every
`tests/*.test` file in an `sta` of its own (`bin/dicorel tests/one.tcl`).
As many files run at once as the process has cores (`nproc`, so `taskset`
is honoured), or `DICOREL_JOBS` when it is set. The longest files start
first, by the seconds that `tests/seconds.tsv` holds for each, and a file
missing from that table starts ahead of all of them. The output of each file
is held until it ends and is printed whole, in name order, under a line
`== FILE (S s): passed P, failed F`.

The last line, `tests: P passed, F failed`, counts the tests of every file.
A file that fails while it is sourced, or stops before it writes its own
count (a crash, a kill or an `exit`), adds one failure and is named on a
`failed file` line above it, next to the `listed miss` lines of every file.
The exit status is 1 when anything failed or no test ran.

| setting | effect |
|---|---|
| `DICOREL_TESTS` | glob of the test files to run, `*.test` when unset |
| `DICOREL_MATCH` | tcltest `-match` pattern of the tests to run |
| `DICOREL_JOBS` | test files run at once |
| `-only before_nominal` | only the files that `tests/after_nominal.txt` does not list |
| `-only after_nominal` | only the files that it lists |

Each file runs in a build folder of its own, `build/unit/FILE/`, so that
two files never share a run folder. Its `cache` and `extracted` are links
to `build/cache` and `build/extracted`, so every file and the main job use
one run cache. The files in `tests/after_nominal.txt` simulate decks that
the main job simulates too. After `make`, they take those runs from the
cache, so CI can run `make unit-before-nominal`, `make` and
`make unit-after-nominal` in that order.

## Required tools

- OpenSTA 3.1.0 (`sta`), ngspice 45, tcllib, Magic and Netgen.
- The sky130A kit under `$PDK_ROOT`.
- `signoff`, the sign-off command. It judges what we build: `make test` runs
  `signoff run signoff/dicorel.toml` on the fresh `build/lib`, and its
  `[[rebuilt]]` check holds the committed `lib/` equal to it. Only a last
  line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
  stands in `signoff/pending`, which CI prints.

## Results

Committed library `lib/` made by `make lib`. The medians are signoff's,
over every delay and slew entry of the library at that corner; the other
rows are by cell.

| figure | hot | cold | run |
|---|---|---|---|
| median error against the kit's delay and slew tables, every cell of the corner | 4.55% | 7.44% | `make signoff-report`, `reports/signoff_arcs.md` |
| dfxtp_1, worst grid-point error, delay and slew | 0.43% (0.10 ps) | -0.25% (-3.52 ps) | same |
| dfxtp_1, worst between-point error, signoff's point | -1.43% (-6.96 ps) | -1.35% (-13.98 ps) | same |
| dfxtp_1, worst between-point error in size, all 36 midpoints | 1.53% (7.29 ps) | 1.97% (26.80 ps) | `make report`, `reports/between_points.md` |
| nand2_1, worst grid-point error, delay and slew | -0.41% (-0.27 ps) | -0.45% (-8.33 ps) | `make signoff-report`, `reports/signoff_arcs.md` |
| nand2_1, worst between-point error, signoff's points | -3.73% (-12.07 ps) | -3.78% (-22.19 ps) | same |
| nand2_1, worst between-point error in size, all 36 midpoints of both arcs | 5.49% (17.63 ps), cell_fall of A to Y | 7.17% (24.02 ps), cell_fall of A to Y | `make report`, `reports/between_points.md` |
| dfrtp_4 (hot only), median error against the kit's delay and slew tables | 2.87% | left out at 13.4% | signoff's `models/reference.CORNER.csv` of the same run |
| dfrtp_4, worst grid-point error, delay and slew | 2.18% (1.20 ps), slew of RESET_B to Q | | `make signoff-report`, `reports/signoff_arcs.md` |
| dfrtp_4, worst between-point error, signoff's points | 3.54% (6.59 ps), slew of RESET_B to Q | | same |
| sdfxtp_1, median error against the kit's delay and slew tables | 3.61% | 7.32% | signoff's `models/reference.CORNER.csv` of the `make signoff-report` run |
| sdfxtp_1, worst grid-point error, delay and slew | 0.56% (0.13 ps), slew of CLK to Q fall | -0.83% (-13.49 ps), CLK to Q fall | `make signoff-report`, `reports/signoff_arcs.md` |
| sdfxtp_1, worst between-point error, signoff's points | 0.14% (0.31 ps) | -1.04% (-7.70 ps) | same |
| edfxtp_1, median error against the kit's delay and slew tables | 4.62% | 9.81% | signoff's `models/reference.CORNER.csv` of the `make signoff-report` run |
| edfxtp_1, worst grid-point error, delay and slew | -0.41% (-0.14 ps), slew of CLK to Q rise | -0.49% (-3.37 ps), CLK to Q fall | `make signoff-report`, `reports/signoff_arcs.md` |
| edfxtp_1, worst between-point error, signoff's points | -1.34% (-6.73 ps) | -1.15% (-12.93 ps) | same |
| full build of dfxtp_1 by name, 7 workers, empty run cache | 3662 s wall, 2220 runs, 24,680 s of ngspice at both corners together, of which the full Monte Carlo 3366 s wall, 2000 runs, 22,886 s of ngspice | | `make lib CELLS=sky130_fd_sc_hd__dfxtp_1` at commit 2a20534, `reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md`, and `reports/lib_build.md` as committed at 1b7901c (later builds rewrite it) |

Errors are the table's value less ngspice's. The arcs limit is 5% or 2 ps,
whichever is larger. signoff's points pass, so no index point was added to
the kit's grids. Our own midpoints find nand2_1 past that limit between the
two slowest input slews and, at cold, between 0.63 and 1.78 ns as well
(cell_fall of A to Y 5.49% at hot, 7.17% at cold),
where the kit's 7x7 grid is kept as the plan asks.

Setup, hold, recovery, removal and pulse width are 12% (hot) and 15% (cold)
from the kit's at the median (same signoff run), which signoff reports and
does not judge, because definitions differ (ours allow 10% clock to Q
push-out, and the SCE and DE tables take the worse of both stored levels).
signoff's arcs check passes every setup and hold item of sdfxtp_1 and
edfxtp_1 at both corners. dfrtp_4's hot removal lies 1 to 11% below the
kit's and its recovery within 35 ps of the kit's. Minimum pulse width at
slews of 0.5 ns and above is the clock ramp time rounded up to the next ps,
because the search starts at the shortest pulse that reaches the rail and
that pulse already works, as in the kit's tables. Between index points
these tables were seen failing the 5% or 2 ps bound at both corners, in the
first interval of both slews, and hold there is optimistic (at cold
edfxtp_1 fails to capture D falling at its table's hold value).

Our leakage is the DC operating point in each of the kit's states, solved
at gmin 1e-15 and 1e-16 and a decade lower each time, down to 1e-19, until
two readings agree within 5%. The lower gmin's reading is written. Every
flop state, and every nand2_1 state at hot, agrees at 1e-15 and 1e-16, so
those values are the ones written before at 1e-16. At cold nand2_1's !A&B
is written at 1e-18 (0.000144 pW) and A&!B at 1e-19 (0.000122 pW), and
!A&!B never settles (0.0000666 and 0.0000555 pW at 1e-18 and 1e-19). It is
left out of our cold Liberty and listed in `signoff/pending` with its
readings (`make lib CELLS=sky130_fd_sc_hd__nand2_1` at 25d9732,
`doc/method.rst`, "Combinational cells"). signoff cannot resolve A&!B below
its lowest gmin, 1e-15, so that state is a `tool:` row with a check of our
own. The kit's leakage of dfxtp_1 is about 27 times ours at the hot corner
(24 to 31 times by state) and 2 to 3 times lower than ours at the cold
corner (0.32 to 0.75 of ours by state). signoff's arcs check, which
simulates three states of each cell itself, passes every other state it
picks at both corners (`reports/signoff_arcs.md`).

### Sigma of dfxtp_1

Sigma at the reference points from `lib/*.sigma.tsv` (ps, samples in
parentheses; constraint sigma is early below the sample mean and late
above it), made by `make reference CELLS=sky130_fd_sc_hd__dfxtp_1` at
f5839ab on the statistics of `make lib` at 2a20534. The reference points
are index positions, so their values differ by corner:

| figure | hot point | hot | cold point | cold |
|---|---|---|---|---|
| CLK to Q cell_rise | CLK 0.0531 ns, 3.50 fF | 9.02 (1000) | CLK 0.0794 ns, 4.04 fF | 23.75 (1000) |
| CLK to Q cell_fall | same | 7.18 (1000) | same | 18.98 (1000) |
| CLK to Q rise_transition | same | 0.76 (1000) | same | 4.40 (1000) |
| CLK to Q fall_transition | same | 0.78 (1000) | same | 1.36 (1000) |
| setup of D rising, early | CLK 0.01 ns, D 0.5 ns | 27.18 (499) | CLK 0.01 ns, D 2.5 ns | 150.94 (496) |
| setup of D rising, late | same | 27.71 (501) | same | 151.03 (504) |
| hold of D rising, early | same | 27.06 (493) | same | 150.62 (501) |
| hold of D rising, late | same | 25.96 (507) | same | 149.21 (499) |

The constraint searches load Q with 0.5 fF, the first load index of the
kit's CLK to Q table, at both corners.

A Monte Carlo sample of a cell is one deck with one instance of the cell.
In the full build that deck holds one table, in CI every CI figure of the
cell at that corner: for dfxtp_1 CLK to Q at the reference and the
off-grid point and the setup and hold searches of D rising at the
reference point. A search inside a sample is a short search from the
committed value, with probes one and two committed late sigmas out and
guesses from the clock to Q growth (`doc/method.rst`, "Short search").

The committed sigma of each reference point, and of the four grid points
around the off-grid CI point, comes from 1000 samples (seed base 1000),
and that of every other grid point from 50. The reference set alone took
5000 point decks a corner, 7025 s of ngspice at hot
(`lib/reference_builds.tsv`). With 200 samples the committed CLK to Q
cell_rise had been 8.54 ps at hot and 23.24 ps at cold, and the CI
Monte Carlo (50 samples a corner, seed base 5000) found it 20 to 22% high
at both corners and both CI points. Against the values from 1000 samples
every CI figure of dfxtp_1 passes at both corners (10.39 ps at the hot
reference point, interval 7.24 to 10.80 ps), and `make lib`'s second seed
of setup and hold of D falling passes as well
(`reports/lib_build.md`).

`make fresh-sigma` runs 1000 fresh samples (seed base 9000) at the hot
reference point and judges each CLK to Q table with the interval of 1000
samples (`reports/fresh_sigma.md`). cell_rise gives 9.22 ps against 9.02
ps committed, inside 8.62 to 9.41 ps. cell_fall gives 7.55 ps against
7.18 ps, outside 6.86 to 7.49 ps and passing by the 0.5 ps of the seed
rule. Against the earlier 200-sample values both tables missed (8.54 and
6.81 ps).

The committed early and late sigma of setup and hold at the cold
reference point differ by about 10%. 1000 fresh samples there give a
symmetric spread (early to late 0.973 for setup and 1.026 for hold,
`reports/early_late_cold_1000.md`), so that difference is the scatter of
a 200-sample split. The sample mean of every constraint point is checked
against the committed nominal value, which catches samples of the wrong
sign, and `make second-source` checks early and late at both reference
points with a deck and a bisection of its own
(`reports/second_constraint_hot.md`, `reports/second_constraint_cold.md`).

In CI (`make check-sigma`, 8 workers, `.ci/run` on a fresh clone) the
sample decks took 87 s, 5.1 s of ngspice a deck at the hot corner and
7.6 s at the cold, and a short search took 6.1 transients on average for
setup and 8.4 for hold at the hot reference point, 7.7 and 10.4 at the
cold one. Under `taskset -c 0,1` the CI Monte Carlo took 261 s and the
whole `.ci/run` 1194 s (570 s on 8 cores).
Every sigma table of dfxtp_1 is in `lib/`. signoff's own 50 mismatch samples
give 8.91 ps (rise) and 6.93 ps (fall) at the hot reference point, inside
the seed rule's bounds around ours (`signoff run`, spec check).

### Sigma of dfrtp_4

dfrtp_4 has LVF at hot only, as it is left out of the cold Liberty. Sigma
at the reference points from `lib/dicorel_tt_100C_1v80.sigma.tsv` (ps,
samples in parentheses). The reference set (1000 samples at each
reference point) was made by `make reference
CELLS="sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" CORNERS=hot`
at 9ea95c3, and the rest of the tables by `make lib
CELLS=sky130_fd_sc_hd__dfrtp_4 CORNERS=hot` at 7653b37. The clear arc's
samples are the slower of the two CLK levels, as its nominal table is
(`doc/method.rst`, "Flip-flops with a clear pin"):

| figure | point | early | late |
|---|---|---|---|
| CLK to Q cell_rise | CLK 0.0531 ns, 5.26 fF | 16.07 (1000) | same |
| CLK to Q cell_fall | same | 10.78 (1000) | same |
| CLK to Q rise_transition | same | 1.82 (1000) | same |
| CLK to Q fall_transition | same | 1.43 (1000) | same |
| RESET_B to Q cell_fall | RESET_B 0.0531 ns, 5.26 fF | 9.02 (1000) | same |
| RESET_B to Q fall_transition | same | 1.76 (1000) | same |
| recovery of RESET_B rising | CLK 0.01 ns, RESET_B 0.5 ns | 25.83 (490) | 24.98 (510) |
| removal of RESET_B rising | same | 13.95 (487) | 13.73 (513) |
| setup of D rising | CLK 0.01 ns, D 0.5 ns | 27.52 (506) | 28.75 (494) |
| setup of D falling | same | 11.67 (500) | 11.49 (500) |
| hold of D rising | same | 27.95 (497) | 26.82 (503) |
| hold of D falling | same | 9.16 (510) | 9.77 (490) |

The full build ran 1600 sample decks at hot (50 samples of every table and
200 at the reference points, as the rule was then), all simulated from an
empty run cache, in 2057 s of wall time on 6 workers and 12119 s of
ngspice, 7.6 s a deck on average and 79.8 s at most (a 7x7 RESET_B to Q
table at both CLK levels). The whole `make lib` took 2405 s. Its
reference set then took 8000 point decks, of which 1200 came from that
build's run cache, in 10896 s of ngspice (`lib/reference_builds.tsv`).
No constraint sample mean was off its nominal value (0.57 of the
tolerance at most).

The CI check runs dfrtp_4's CI figures in one deck a sample: CLK to Q at
the reference point, both edges, delay and transition, RESET_B to Q
(Q falling) and the recovery search of RESET_B rising, early and late. In
that `make lib` and in the `make reference` run all eight passed the seed
rule (50 samples, seed base 5000), and the seed rule's second seed of the
other ten tables (setup and hold of D, both edges, and removal) passed as
well (`reports/lib_build/sky130_fd_sc_hd__dfrtp_4.md`,
`reports/lib_build.md`). No dfrtp_4 figure missed, so none was settled.

With both cells the CI Monte Carlo (`make check-sigma` in `.ci/run` on a
fresh clone of 430e2bf, 8 workers) took 115 s: 150 sample decks, 6.2 s of
ngspice each for dfxtp_1 at hot, 7.0 s at cold and 3.6 s for dfrtp_4 at
hot, whose recovery search took 5.42 transients on average. The whole
`.ci/run` took 1083 s there. Under `taskset -c 0,1` (fresh clone of
387b822) the CI Monte Carlo took 369 s and the whole `.ci/run` 1538 s.
With sdfxtp_1 and edfxtp_1 in the nominal build (fresh clone of 3af6437),
`.ci/run` took 1426 s under `taskset -c 2-7` and 2848 s under
`taskset -c 0,1`, of which the nominal build stage took 452 s and 1165 s.

The planted fault `rise_fall_swap` swaps the writer's cell_rise and
cell_fall sigma of dfrtp_4's CLK to Q arc. The committed values at the
reference point, 16.07 and 10.78 ps, each lie outside the other's seed-rule
interval (12.90 to 19.24 ps and 8.65 to 12.90 ps; test reset-5.6), so the
swap is no sampling scatter. `make check-lvf` fails on it; the seed rule
does not, as it judges fresh samples against `lib/*.sigma.tsv`, which the
swap leaves as it is (design review R-49).

### Sigma of sdfxtp_1

sdfxtp_1 has LVF at hot. Its cold full build has not run yet and stands in
`signoff/pending` as `plan:lvf:sky130_fd_sc_hd__sdfxtp_1/cold`. Sigma at
the reference points from `lib/dicorel_tt_100C_1v80.sigma.tsv` (ps,
samples in parentheses). The reference set was made by `make reference
CELLS="sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" CORNERS=hot`
at 9ea95c3, and the rest of the tables by `make lib
CELLS=sky130_fd_sc_hd__sdfxtp_1 CORNERS=hot JOBS=6` at 93c3d10. Every
constraint point is CLK 0.01 ns and the constrained pin 0.5 ns, and the
CLK to Q point is CLK 0.0531 ns and 3.50 fF.

| figure | early | late |
|---|---|---|
| CLK to Q cell_rise | 8.92 (1000) | same |
| CLK to Q cell_fall | 7.34 (1000) | same |
| CLK to Q rise_transition | 0.75 (1000) | same |
| CLK to Q fall_transition | 0.78 (1000) | same |
| setup of D rising | 27.46 (510) | 27.58 (490) |
| setup of D falling | 11.41 (489) | 11.07 (511) |
| hold of D rising | 26.10 (504) | 26.81 (496) |
| hold of D falling | 7.55 (514) | 7.88 (486) |
| setup of SCD rising | 29.40 (505) | 29.92 (495) |
| setup of SCD falling | 12.93 (483) | 12.31 (517) |
| hold of SCD rising | 28.81 (500) | 28.44 (500) |
| hold of SCD falling | 7.26 (495) | 7.17 (505) |
| setup of SCE rising | 27.75 (493) | 27.15 (507) |
| setup of SCE falling | 12.79 (501) | 13.35 (499) |
| hold of SCE rising | 27.23 (497) | 25.57 (503) |
| hold of SCE falling | 7.42 (508) | 7.42 (492) |

The full build ran 2750 sample decks at hot (50 samples of the CLK to Q
grid and of every constraint table, 200 at the reference points as the
rule was then), all simulated, in 5978 s of wall time on 6 workers and
35011 s of ngspice (`lib/full_builds.tsv`). The whole `make lib` took
7516 s. The reference set took 13000 point decks and 22945 s of ngspice;
with dfrtp_4's 8000 the `make reference` run took 4848 s of wall time on
8 workers and 5092 s in all (`lib/reference_builds.tsv`). No constraint
sample mean was off its nominal value.

Its four CI figures (CLK to Q at the reference point, both edges, delay
and transition) and all 24 constraint figures that the seed rule seeds a
second time pass (`reports/lib_build.md`). With 200 samples the early
sigma of hold of SCE falling had been 8.39 ps, and the seed rule's 5.55
ps from 26 samples missed it. Its settlement (7.21 ps from 504 samples,
seed base 9000) fails against 8.39 ps with the interval of its own count,
7.87 to 8.91 ps. Against the 7.42 ps from 1000 samples the seed rule
passes (interval 5.37 to 9.46 ps), so no settlement is needed and
`lib/settled.tsv` holds none.

### CI time

CI keeps the gates and the rebuild (`make test`, stage by stage), and the
findings are made outside it. `.ci/run` on fresh clones with an empty
HOME: of 2f1710d, two runs side by side, one under `taskset -c 0,1` and
one under `taskset -c 2-7`, and of 7c19e4b, which differs from it in
documents only, alone on all 8 cores:

| stage | 2 cores | 6 cores | 8 cores |
|---|---|---|---|
| unit tests (pool) | 365 s | 174 s | 167 s |
| nominal build | 836 s | 295 s | 314 s |
| unit tests after the build | 107 s | 91 s | 113 s |
| path gate | 184 s | 78 s | 73 s |
| report fingerprints | 3 s | 3 s | 2 s |
| sigma checks | 414 s | 136 s | 123 s |
| signoff | 160 s | 106 s | 110 s |
| whole `.ci/run` | 2070 s | 883 s | 903 s |

On 8 cores the longest single decks (a CLK to Q grid of about 80 s, the
longest unit test files) set the time of each stage, so it is no shorter
than on 6.

The same run under `taskset -c 0,1` took 3342 s at 8b76bb2, with the
kit's per-arc and per-path correlation in CI, the unit tests one file
after another and the second vector of every SCE and DE table searched in
full: unit tests 714 s, nominal build 1518 s, correlation 378 s, sigma
checks 468 s and signoff 248 s.

The nominal build of 2f1710d ran 131 decks with 1617 s of ngspice on 2
workers: CLK to Q grids 448 s (7 decks), two-vector tables 430 s (32 decks,
both vectors confirmed), one-vector constraint tables 406 s (38 decks),
pulse widths 144 s (15 decks), the clear arc 61 s, leakage 60 s,
capacitance 38 s and nand2_1's arcs 30 s. The CI Monte Carlo ran 199
sample decks in 409 s on 2 workers: dfxtp_1 5.2 s a deck at hot and 6.7 s
at cold, dfrtp_4 3.2 s and sdfxtp_1 0.9 s (CLK to Q alone).

With seven cells we expect about 48 minutes on 2 cores: dlxtp_1 and
dlclkp_2 add about 300 s to the nominal build, the CI Monte Carlo of
sdfxtp_1 at cold, edfxtp_1, dlxtp_1 and dlclkp_2 about 400 s (dlclkp_2's
deck holds a clock gating search), and the path gate and signoff about
60 s each. Path sigma adds about 10 minutes, so it does not yet fit under
the 45 minutes it waits for.

### Per-arc correlation of c17

The test design in `tests/cases/c17/` puts c17 between launch, latch, clock
gate and capture registers. Its 56 arcs and edges are measured in 36 decks a
corner (28 from `write_path_spice`, 8 of our own template), which took 243 s
of ngspice at hot and 227 s at cold in an earlier `make per-arc`, nearly all
simulated in that run (33 and 34 decks) on 6 workers.
Errors are report_dcalc less ngspice, medians and worst over each class
and edge (`reports/per_arc.md`, made again with dfrtp_4 in our hot Liberty
and sdfxtp_1 and edfxtp_1 in ours at both corners):

| class | hot, kit | cold, kit | hot, ours | cold, ours |
|---|---|---|---|---|
| combinational, rise | -14.6%, worst -21.2% | -4.8%, worst -12.8% | -4.9%, worst -9.5% | -5.9%, worst -12.2% |
| combinational, fall | -6.2%, worst -12.8% | 15.7%, worst 24.2% | -0.4%, worst -4.9% | -1.1%, worst -6.1% |
| clock to Q, rise | -1.4%, worst -5.2% | 18.7%, worst 21.8% | 0.1%, worst -1.8% | 0.1%, worst -1.3% |
| clock to Q, fall | -3.8%, worst -5.6% | -1.2%, worst 18.4% | 0.1%, worst -2.0% | -0.1%, worst -2.3% |
| reset, fall | 0.4%, worst 0.7% | 28.3%, worst 28.6% | 0.6%, worst 1.0% | (kit's) |

With our Liberty the CLK to Q rows of the capture registers are -1.79%
(rise) and -1.98% (fall) for u_n22 and u_direct_capture (sdfxtp_1) and
-0.20% and -0.66% for u_latch_capture (edfxtp_1) at hot, and -1.34%,
-2.25%, -0.10% and -1.03% at cold. With the kit's Liberty the same rows are
up to -5.59% at hot and 18.70% at cold.

The kit's misses are findings and stand in the report. Ours holds dfxtp_1,
nand2_1, sdfxtp_1, edfxtp_1 and, at hot, dfrtp_4. Its misses are rising
outputs of nand2_1 in the circuit, up to -9.5% at hot and -12.2% at cold,
where ngspice is slower than our table. The input of such a gate in the
circuit is another gate's output, not the straight ramp of
characterisation.

### Per-path results of c17

`make per-path` writes `reports/per_path.md`: every register-to-register
path chosen (the worst three of each launch edge and check, the direct path
and, with our Liberty, every path that runs only through our cells) with
STA's arrival, required time and slack beside ngspice's, and the error on
the path delay. With our Liberty, 76 rows run only through our cells (48 at
hot, where dfrtp_4 is ours, and 28 at cold). The worst is -3.18% (cold,
hold, u_n3 to u_latch/D), within the 10% path gate, so the normalised
driver waveform was not needed. Since sdfxtp_1 and edfxtp_1 are ours, the
required times of paths into u_n22, u_direct_capture and u_latch_capture
take their setup and hold from our tables; the worst of those paths is
10.40% (cold, hold, u_latch to u_latch_capture/D), launched by the kit's
latch and so not gated. The kit's worst is 21.65% (cold, u_direct_launch
to u_direct_latch/D rising, the kit's dfxtp_1). A first full run with
an empty cache simulated 40 path decks and 14 capture clock decks in 297 s
of ngspice on 6 workers.

## Layout

| path | contents |
|---|---|
| `bin/dicorel` | runs a Tcl script in `sta` with the package on `auto_path` |
| `tcl/dicorel/` | the package, one file per part |
| `decks/` | ngspice deck templates, parameters written `%{name}` |
| `scripts/` | entry scripts for `make`, and `setup` |
| `tests/` | tcltest files; `cases/` holds inputs we write, `cases/c17/` the test design |
| `lib/` | committed Liberty, one file a corner, with its statistics, settlements and fingerprints |
| `reports/` | short committed reports, each naming the command that made it; `lib_build/` holds one a cell's full build; `per_arc.md` and `per_path.md` carry a fingerprint line |
| `signoff/` | `dicorel.toml`, the locked limits, `pending` |
| `doc/` | method notes and `design_review.rst` |
