Design review
=============

The table keeps every finding against the plan with the case that showed it,
how it was met and what covers it now. Findings DR-1 to DR-9 came from the
first review of the plan, DR-10 to DR-21 from its second and third rounds,
DR-22 to DR-26 from its fourth, on one deck a sample and short searches,
DR-27 to DR-30 from its fifth, on early and late sigma, second seeds and
settlements, DR-31 to DR-36 from its sixth, on the full build cell by
cell, and DR-37 to DR-41 from its seventh, on budgets, between points,
LVF by corner and the cache key.
SR-1 to SR-3 came from a second review, which was done by reading the plan
and was checked here by running the parts that exist. R-2 to R-9 came from
a review of the first cell, which measured dfxtp_1 again with decks of its
own. R-34 to R-38 came from the per-path results, which met no new OpenSTA
or ngspice defect, R-39 to R-46 from dfrtp_4's nominal tables, R-47
to R-49 from its LVF, R-50 to R-54 from the nominal tables of sdfxtp_1
and edfxtp_1, R-55 from the Monte Carlo of their two-vector tables and
R-56 to R-58 from leakage solved over gmin, R-59 to R-62 from the
cut of CI to its gates and sdfxtp_1's hot LVF, R-63 from dfrtp_4's
clear arc at either clock level, R-64 from sigma judged against fresh
samples and R-65 from what the documents said of misses between index
points. A
finding whose part is not built yet points at its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - dfxtp_1 CLK to Q on the C-extracted netlist sits 12.1% (ss_100C_1v60)
       and 17.3% (ff_n40C_1v95) from the kit's tables at the median, over a
       10% bound that can only be tightened.
     - serious
     - Corners chosen by measured median: hot is tt_100C_1v80, cold is
       ss_n40C_1v60. The 20% rule is gone.
     - signoff's reference check at both corners in every CI run (4.30% hot,
       6.17% cold on the committed library).
   * - DR-2
     - Path and gate decks built on the plain netlist run 37% faster than
       our Liberty on the first stage of the direct path.
     - serious
     - The scannable copy for ``write_path_spice`` and ``write_gate_spice``
       is made from the C-extracted netlist. Its comment lines carry the
       subckt name, because OpenSTA takes the line after each X statement
       as a subckt name.
     - ``tests/netlist.test``: devices, sizes and capacitors of the copy
       equal the extracted netlist; a changed width, a dropped capacitor and
       a changed model each fail; OpenSTA scans the copy and refuses the raw
       netlist.
   * - DR-5
     - dfxtp_1 hold_rising searched with the setup rule lands on the setup
       boundary.
     - serious
     - Each kind has its own pass rule. Setup moves D to the new level
       before the edge and Q must take it; hold moves D back after the edge
       and Q must keep the stored level; both allow 10% clock to Q push-out.
     - ``tests/simulate.test`` sim-2.1 and sim-2.2: plain waveforms 5 ps on
       the safe side of the committed setup and hold pass, 30 ps on the
       other side fail. sim-3.1: 2 ps past either end of a search's final
       bracket, a separate deck sees Q cross 50% within 1.1 clock to Q
       delays on the passing side and not on the other. signoff's arcs
       check also simulates each setup, hold and pulse width at one grid
       point.
   * - DR-6
     - Twelve halvings of an 8.33 ns bracket leave 2.03 ps, so every 5 ns
       point fails.
     - serious
     - Step count ceil(log2(W / 1 ps)); a search starting from a committed
       value confirms a 64 ps bracket and widens it at most three times.
     - ``tests/characterise.test`` char-1.1 to char-1.4: a bracket just over
       2^10 ps does not close in 10 halvings, one just under does, and the
       cold 5 ns bracket closes in its own count.
   * - DR-7
     - CI ran past 60 minutes on 2 cores.
     - serious
     - Constraint searches in CI start from the committed value, models load
       through the include list, and the CI Monte Carlo runs one deck a cell
       and sample with short searches (DR-22, DR-25).
     - CI timed on 8 cores and under ``taskset -c 0,1``, given in the closing
       note of each issue that adds simulations.
   * - DR-9
     - The full build was budgeted 3 to 11 times too low.
     - serious
     - Bracketed search, include-list load, 200 samples only at reference
       points.
     - ``reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md`` records
       dfxtp_1's full Monte Carlo with its sample counts and time, and
       ``reports/lib_build.md`` every ``make lib``.
   * - SR-1
     - The CI Monte Carlo holds all 38 constraint reference points of a
       corner, about 60 s a deck, so 50 samples at two corners take 50
       minutes on 2 cores.
     - serious
     - Not built yet. The rule is written into the pending row: the budget
       is set from a timed deck holding all six cells before build step 4,
       and each Monte Carlo constraint search is cut to about 5 transients.
       The nominal search that ``make`` runs now confirms a committed point
       with 3 transients (reference, the value, the step below). A 9-point
       dfxtp_1 table takes 6.3 to 8.1 s on one core, 0.7 to 0.9 s a point,
       in ``reports/rebuild.md`` (8 workers, empty cache, rerun in issue 13
       on the one-deck template). A Monte Carlo
       sample does not start on its own lattice point, so it needs more
       transients than that, and the case holds.
     - ``plan:lvf:ci_monte_carlo``.
   * - SR-2
     - With fixed seeds a correct sigma that misses the seed rule misses on
       every run, and the pending list can never empty.
     - serious
     - Not built yet. The rule is written into the pending row: a miss is
       settled once by a run fixed in advance (about 1000 fresh samples a
       side, judged by the unchanged 50-sample bound) whose result CI takes
       as final.
     - ``plan:lvf:miss_settlement_run``.
   * - SR-3
     - Pin capacitance, leakage, pulse width and nominal constraints had no
       second source, so a leakage written without VDD or a doubled
       capacitance would pass.
     - serious
     - signoff 1.6c simulates each of these again in its arcs check
       (capacitance and three leakage states within a factor of 1.35, setup,
       hold and pulse width works at the value and is disturbed 30% short
       of it). Our own conversions have hand calculations, and one setup and
       one hold point are checked with plain waveforms.
     - signoff arcs items ``capacitance``, ``leakage``, ``setup``, ``hold``
       and ``pulse`` at both corners; ``tests/characterise.test`` char-3.1
       to char-3.4; ``tests/simulate.test`` sim-2.1 and sim-2.2.
   * - R-1
     - Leakage averaged over 10 ns, 25 ns after the last edge, read 12 times
       signoff's DC value at the hot corner (1828 pW against 147 pW),
       because floating inner nodes take microseconds to settle.
     - serious
     - First a 1 ms transient, which R-3 showed had not settled either. Now
       the DC operating point of each state (R-3).
     - signoff arcs items ``leakage`` at both corners;
       ``tests/cell_figures.test`` figure-2.5.
   * - DR-11
     - The second clock edge of a constraint deck moved with the bracket
       width, so bracketed and full searches of dfxtp_1 differed by up to
       3 ps (cold hold, D fall), over ``[[rebuilt]]``'s 0.5 ps.
     - serious
     - Edges, stop time and time step of a grid point follow from its two
       slews alone, offsets lie on a lattice of whole ps, and a committed
       value is confirmed with two transients before any halving.
       ``make`` now writes ``build/lib`` equal to ``lib/`` past the first
       line, and the cold hold point that moved is 3 ps from its old value
       (-1.816 to -1.819 ns).
     - ``tests/simulate.test`` sim-4.1 (the cold hold table searched in
       full, from its answer and from 21 ps off it, gives the same lattice
       points, with 3 transients a point from the answer);
       ``tests/characterise.test`` char-1.5 (schedules do not depend on the
       start); signoff ``rebuilt`` in every CI run.
   * - DR-13
     - CI passes 60 minutes on 2 cores with six cells.
     - serious
     - Constraint points confirmed with two transients on the lattice,
       signoff run once on ``build/lib`` with ``[[rebuilt]]``. From an
       empty cache the nominal rebuild of dfxtp_1 takes 53 s and 182 s of
       ngspice on 8 workers (``reports/rebuild.md``, rerun in issue 13) and
       93 s on 2 (``taskset -c 0,1``, same command). The code before this change,
       run the same way on the same machine, took 59 s and 338 s of
       ngspice on 8 workers and 176 s on 2. The cold CLK to Q grid (46 s
       on one core) is now the longest run.
     - CI timed on 8 cores and under ``taskset -c 0,1`` in the closing note
       of this change. The six-cell budget is checked again when build
       step 4 lands.
   * - R-2
     - Rise and fall capacitance were equal by construction: the deck
       integrated the pin current over the whole ramp and 2 ns of settling,
       so the fall returned the charge of the rise (CLK at hot 0.002077033
       and 0.002077106 pF).
     - serious
     - Each edge's charge is read over its own 100 ps ramp. CLK at hot is
       now 0.001790 pF rise and 0.001671 pF fall.
     - ``tests/cell_figures.test`` figure-1.1 (a linear capacitor gives
       Q/V within 0.1% on both edges), figure-1.2 (a capacitor charged
       through a diode keeps rise and fall apart), figure-1.3 and 1.4
       (missing, garbled or zero charge fails); signoff arcs items
       ``capacitance``.
   * - R-3
     - Hot leakage of state ``!CLK&!D&Q`` was 17% high (0.1201 nW against
       0.1025 nW settled). The 1 ms trapezoidal transient had not settled
       and moved with its step.
     - serious
     - DC operating point of each state, seeded from the end of a 10 ns
       transient that stores it, with Q checked against the state. The
       state now reads 0.1025 nW.
     - ``tests/cell_figures.test`` figure-2.5 (a 10 ms gear transient in
       that state at hot agrees within 1%), figure-2.3 (Q 1 mV either side
       of the 10% limit); signoff arcs items ``leakage``.
   * - R-4
     - Bracketed and full searches differed by up to 3 ps.
     - serious
     - DR-11.
     - DR-11.
   * - R-5
     - Fall thresholds and table axes were assumed. The pulse width search
       timed a falling Q at ``output_threshold_pct_rise``, the ramp share
       checked only the rise slew thresholds, and index_1 and index_2 were
       taken in a fixed order without reading the templates.
     - serious
     - Q falling is timed at ``output_threshold_pct_fall``. The fall slew
       thresholds must give the waveform's share or the build stops
       naming them. Tables are oriented by their template's ``variable_1``
       and ``variable_2``, and a swapped template gives the table
       transposed.
     - ``tests/liberty.test`` liberty-1.1 to 1.4 (fall thresholds 0.061
       points off fail, 0.059 pass), liberty-2.1 to 2.11 (swapped
       templates give the usual table, unknown or unfitting variables
       fail).
   * - R-6
     - The step that assembles a cell from its runs had no unit test, so a
       swap of setup and hold, or Q's timing given to D, passed.
     - serious
     - Tests on synthetic results that tell every measure apart.
     - ``tests/assemble.test`` assemble-1.1 to 1.6. Each break was made in
       a copy of ``cell_result`` and caught.
   * - R-7
     - Claims that the files did not show: test char-1.3 named the cold
       5 ns bracket but used another width and never called the search
       code; SR-1 quoted ``build/lib/build.md``, which is not committed;
       every between-point report named ``make report`` whatever ran; the
       README's signoff figures stood only in signoff's output.
     - minor
     - char-1.3 takes the range from ``constraint_job`` on the cold
       corner. SR-1 quotes ``reports/rebuild.md``. Reports name the command
       that ran. ``make signoff-report`` writes ``reports/signoff_arcs.md``
       from signoff's ``report.json``, and the README cites it. The README
       and the method notes say that pulse width at slews of 0.5 ns and
       above is the ramp time.
     - ``tests/characterise.test`` char-1.3; ``tests/report.test``
       report-2.1 to 2.4 (row errors in both orders, the worst row in both
       orders, missing section, figure or file, truncated JSON).
   * - R-8
     - On a fresh machine ``make`` stopped when tcllib was missing, because
       only ``.ci/run`` installed it.
     - minor
     - ``scripts/setup`` installs what is missing and checks the tools, and
       ``make``, ``make test`` and ``.ci/run`` all call it.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - R-9
     - Two ngspice habits met while moving the schedules into Tcl.
       ``compose`` reads "5 -4" as the single value 1, which shortened a
       list of start values by one. A transient whose stop time was
       36.295 ns stopped with "Timestep too small" at its very end, where
       36.29 and 36.30 ns ran.
     - serious
     - Negative values reach ``compose`` in parentheses. Schedule times are
       whole ps and stop times whole 10 ps. The second is a workaround for
       one case seen, not a proof, and the parser still fails any run that
       prints that line.
     - ``tests/deck.test`` deck-2.1; ``tests/characterise.test`` char-1.6.
   * - DR-10
     - ``write_path_spice`` sets side pins from the output function and ties
       pins it cannot decide low, so GATE of dlclkp_2, D and DE of
       edfxtp_1, D of sdfxtp_1 and RESET_B of dfrtp_4 stop their stage.
     - serious
     - Side pins of sequential and clock-gating stages come from the cell's
       Liberty function (clock gate enabled, clear and preset inactive,
       next state equal to the data pin), and the launch data pin is a PWL
       that sets the state before the measured edge.
     - ``tests/paths.test`` paths-4.1 to 4.4: on dlclkp_2, edfxtp_1,
       sdfxtp_1 and dfrtp_4 decks the tied-off deck fails its measures and
       the fixed one runs; paths-2.1 (levels from the functions).
   * - DR-16
     - Ideal clocks leave out the dlclkp_2 delay and give the clock slew 0,
       while the deck's clock source takes the input transition.
     - serious
     - Propagated clocks, the clock ramp from ``set_input_transition`` on
       the clock port, and a deck check of the launch ramp against the slew
       ``report_checks`` shows at the path's first pin.
     - ``tests/design.test`` design-3.4; ``tests/paths.test`` paths-3.4
       (a ramp 20 ps off is rejected), paths-4.1 (the gated clock deck
       through dlclkp_2).
   * - DR-17
     - A SPEF capacitance on a load pin that no resistor reaches is dropped
       by STA and kept by the deck.
     - serious
     - Our SPEF writer puts each net's wire capacitance on its driver and a
       0.001 ohm resistor to every load pin. OpenSTA's warnings fail the
       read, and the deck check compares each net's capacitors with STA.
     - ``tests/design.test`` design-2.1 to 2.6 (every net's total at hot
       against the rule and the Liberty pins, warning 1656 on a bare net
       name, a load with no resistor caught); ``tests/paths.test``
       paths-3.3 and 3.4.
   * - DR-18
     - Off-path receivers are already transistor circuits in the deck, so
       Liberty pin capacitors count them twice and take truth from the
       Liberty under test.
     - serious
     - Capacitors only for ``set_load``. The capture cell and any receiver
       that ``write_path_spice`` leaves out are instantiated from the
       netlist copy, and each receiver must appear exactly once.
     - ``tests/paths.test`` paths-3.3 (every deck of the hot corner passes
       the check), paths-3.4 (a missing receiver, a doubled one and an
       extra capacitor are each rejected).
   * - R-10
     - OpenSTA 3.1.0 links a cell to the first library read that holds it
       but times it with the last, so reading ours and then the whole kit
       times our dfxtp_1 with the kit's tables.
     - serious
     - Ours is read with a copy of the kit's Liberty that lacks the cells
       ours holds, and a cell held by two libraries fails the run.
     - ``tests/design.test`` design-6.3 and 6.4.
   * - R-11
     - ``write_path_spice`` crashes on paths from an input port into
       RESET_B, SCD or DE, finds no path through a latch from D to Q, and
       reaches no path through the falling edges of the clock inverter and
       the clock gate or through RESET_B to Q.
     - serious
     - Each deck is written in an ``sta`` of its own, and these arcs are
       measured on decks of our own template with the same cell, slew and
       output net.
     - ``tests/paths.test`` paths-7.1 (the three crashes kept reproduced),
       paths-7.2, paths-3.1 and 3.2 (cover check, and the eight arcs of
       our own decks).
   * - R-12
     - OpenSTA defects met while building the test design: ``report_checks
       -unconstrained`` over the whole design leaves out unconstrained
       outputs, ``-format summary`` names the wrong cell for a startpoint,
       and ``get_property is_clock`` on a top-level port pin crashes.
     - minor
     - Endpoints are checked one at a time with ``check_setup -verbose``,
       cell names come from the netlist, and the property is not asked.
     - ``tests/design.test`` design-3.2, 3.3, 8.1 and 8.2.
   * - R-13
     - Two Monte Carlo samples of the full build failed at the cold
       corner: a CLK to Q grid whose D moved 0.3 ns ahead of the clock at
       the 10 ps point, inside the setup time of those samples, and
       samples whose initial operating point needed gmin stepping, whose
       notes the log parser did not know.
     - serious
     - The CLK to Q period has a 2 ns floor, so D leads each edge by at
       least 0.6 ns, and gmin stepping that ngspice reports complete is
       listed chatter. Neither run was given a value. The short lead had
       also pushed out the nominal cold CLK to Q at the 10 ps, 0.5 fF
       point: with the floor, cell_fall there is 5.0% lower and cell_rise
       2.2% lower, and no other point of either corner moved by more than
       1%.
     - the full build of ``make lib``; ``tests/measure.test`` measure-2.1.
   * - R-14
     - The test that keeps OpenSTA's crash on a switch of POCV mode from
       scalar to normal after a timing update reproduced passed in a CI
       run, where sta did not crash, after it had crashed in every local
       run.
     - minor
     - No fix in the product, which sets the mode before it reads a
       design. The case stays in ``tests/lvf.test`` as the listed miss
       lvf-4.3, which every test run runs in a child sta and prints with
       what the child gave, without failing the run.
     - ``tests/lvf.test`` lvf-4.1 (the mode set first reads our LVF with
       no warning); the listed miss in every test run's output.
   * - DR-3
     - Correct 50-sample sigmas fail a seed rule built from the first run
       17% of the time, a 200-sample interval 36 to 39%.
     - serious
     - The interval is the chi-square 95% interval for the CI run's own
       count, centred on the committed value, which comes from 200 samples
       at the reference points.
     - ``tests/sigma.test`` sigma-1.1 to 1.6 (quantiles at n = 50 and 200
       against the published values, values just inside and outside each
       end, 0.5 ps), sigma-4.1 (drawn samples: 7.25% false misses at a
       reference point, 5.65% off the grid, 2000 draws).
   * - DR-4
     - Early hold sigma written into the late table passes the seed rule in
       87 to 88% of seed pairs.
     - serious
     - Every written ``ocv_sigma`` table is compared with the statistics
       file it came from, by cell, pin, related pin, timing type, table
       and ``sigma_type``, in ``make test``.
     - ``tests/lvf.test`` lvf-2.1 (early and late differ by a factor of 2
       and read back unswapped), lvf-3.1 to 3.12, lvf-5.1; the
       ``early_into_late`` ``[[fault]]`` entry in every signoff run.
   * - DR-8
     - Both LVF writer faults patch the writer, which never runs on a clean
       clone.
     - serious
     - CI writes ``build/lib`` with the writer from its nominal rebuild and
       the committed statistics, so a fault's build on the copy is one
       ``make`` from the copied cache.
     - the ``early_into_late`` ``[[fault]]`` entry.
   * - DR-12
     - Off-grid figures judged against a table interpolated from 50-sample
       grid points miss twice as often.
     - serious
     - The four grid points around each off-grid CI figure are committed
       from 200 samples. With the grid points of one sample drawn in one
       deck their errors are shared, which is the case DR-12 worked; drawn
       independently, as in sigma-4.1, the rate is lower (5.65%).
     - the full build's sample counts in
       ``reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md``;
       ``tests/sigma.test`` sigma-4.1.
   * - DR-15
     - A clamped lookup is caught by the off-grid figure only where
       neighbours differ by a factor of 1.9 or more.
     - minor
     - Only the interpolation tests are credited.
     - ``tests/table.test`` table-1.2 and 1.3 (off the grid in both axes,
       last interval, all corners different); the ``clamped_lookup``
       ``[[fault]]`` entry runs them on the patched copy.
   * - DR-22
     - Six cells in one sample deck make each transient up to 6.8 times
       dearer, and the CI Monte Carlo about 104 min on 2 cores.
     - serious
     - One deck a cell and sample, ``decks/timing.sp``, with one instance of
       the cell and every CI figure of it: for dfxtp_1 the two CLK to Q
       points and the setup and hold searches. ``make check-sigma`` on a
       fresh clone with 8 workers took 114 s and 737 s of CPU, against
       214 s and 1231 s for the three decks a sample of 3df4dbf run the
       same way, and gave the same 24 CI values to the last digit.
     - ``tests/montecarlo.test`` mc-6.1 (one deck a sample, one X line,
       four entries); the CI times in the closing note of issue 12.
   * - DR-23
     - A shared deck couples the verdicts of the cells: a change in one
       cell's schedule draws every cell anew.
     - serious
     - One deck a cell (DR-22). Search starts and schedules are vectors in
       the ``.control`` section. A changed start list keeps the draw, so a
       new committed nominal value leaves samples and settlements as they
       are. Any change of a cell's netlist part is taken as a new draw.
     - mc-6.2 (CLK to Q first and last in one deck agree, 10 decks),
       mc-6.4 (20 ps moved starts give equal CLK to Q values).
   * - DR-24
     - Latch setup, latch hold and removal have no clock to Q growth.
     - serious
     - Not built: the cells come in build step 4. The timing deck's search
       has a pass-or-fail mode that brackets from the committed value
       (mode 1), and the short search is used only where a delay exists.
     - the pending rows of dfrtp_4, dlxtp_1 and dlclkp_2.
   * - DR-25
     - A five-transient search fails at the cold reference point, where a
       sample's boundary lies about 150 ps from the committed start.
     - serious
     - Probes one and two committed late sigmas out, then guesses from the
       clock to Q growth (extrapolated, interpolated, or one probe step and
       halving where growth is noise), at most eight, then halving within
       the full count. Measured a search at the reference points in the CI
       run, 50 searches each: setup 6.14 (5 to 9) hot and 7.70 (5 to 11)
       cold, hold 8.44 (6 to 12) hot and 10.44 (8 to 16) cold. Hold, and
       setup at the cold corner, grow only near
       the boundary, so the count stays above five there.
     - ``tests/search.test`` search-1.1 to 1.8 on a behavioural flop (listed
       miss search-1.9, a fail island at a probe); mc-6.3 (short search and
       whole-range bisection agree in the same deck, setup and hold, 5
       samples a corner); the full build with the short search
       (``make lib`` at commit 7dda261), which moved the cold
       statistics at five points by 0.05% at most (R-17).
   * - DR-26
     - CI reached 73 min on 2 cores with a setup and a hold table on six
       cells.
     - serious
     - The CI list of ``config.tcl`` holds dfxtp_1's CLK to Q at the
       reference and off-grid points and setup and hold of D at the
       reference point. Measured for dfxtp_1 under ``taskset -c 0,1`` in
       ``.ci/run``: a sample deck takes 4.4 s of ngspice at the hot corner
       and 5.4 s at the cold, and the CI Monte Carlo 252 s, where the plan
       budgets about 2 min for dfxtp_1's share. The whole CI took 1213 s on
       2 cores.
     - CI timed on 8 cores and under ``taskset -c 0,1`` (closing note of
       issue 12).
   * - DR-27
     - At the cold reference point of setup and hold of D rising (CLK
       0.01 ns, D 2.5 ns) an independent Monte Carlo of 200 samples leaned
       the other way from the committed statistics: setup early 145.7 ps and
       late 167.0 ps against the committed 161.50 and 145.58 ps, about 2.4
       standard errors of the early to late ratio apart.
     - minor
     - No fault in our method, and the statistics are kept. In one deck a
       sample on 200 fresh draws (seed base 17000), the short search, a
       whole-range bisection and a reference offset 2 ns further out gave
       the same value in 200 of 200 samples for setup and hold. A 3.5 fF Q
       load moved setup by -4.5 ps on average (6 ps at most) and hold by at
       most 1 ps, with sigma 153.13 against 153.09 ps. Those 200 samples
       lean like the independent run (setup early to late 0.904, hold
       1.045). 1000 samples give 0.973 (bootstrap 95% 0.900 to 1.053) and
       1.026 (0.945 to 1.105) with a skewness of 0.02 and -0.01, so the
       spread is symmetric and both leans are the scatter of a 200-sample
       split. The sample mean of every set lies within its tolerance of the
       nominal value, so no sample carries a sign error.
     - ``reports/early_late_cold_paired.md`` and
       ``reports/early_late_cold_1000.md``
       (``scripts/early_late_study.tcl``); ``tests/study.test``.
   * - DR-28
     - Nothing caught early and late swapped where the spread is near
       symmetric, as it is at both reference points (DR-27): the seed rule
       passes the swapped values and the read-back check only compares the
       writer with the statistics.
     - serious
     - The sample mean of every constraint point must lie within 3 standard
       errors plus 2 ps of the committed nominal value, in the full build,
       the CI check and the seed rule of ``make lib``. Negated samples,
       which swap early and late, fail it wherever the nominal value lies
       more than half the tolerance from zero. A second simulation of its
       own deck and whole-range bisection (``decks/second_constraint.sp``,
       ``make second-source``, 50 samples, seed base 21000) gives setup and
       hold of D rising at the reference point of both corners within the
       seed rule of the committed early and late, all 8 figures, and passes
       the mean check.
     - ``tests/sigma.test`` sigma-6.1 to 6.4, ``tests/montecarlo.test``
       mc-9.1 to 9.5 (committed early and late swapped miss, negated
       samples fail), ``tests/second.test`` second-1.2 and 1.3;
       ``reports/second_constraint_hot.md`` and ``_cold.md``; the mean
       lines of ``reports/lib_build/sky130_fd_sc_hd__dfxtp_1.md`` and of
       every CI run.
   * - DR-29
     - The sigma tables outside the CI list (dfxtp_1 setup and hold of D
       falling) went into the library on one seed.
     - serious
     - ``make lib`` runs the seed rule at the reference point of every
       table the CI list leaves out, 50 samples on CI's seed base, one deck
       a cell and sample, and lists a miss like a CI miss. All 8 figures
       pass. The nearest to an end of its interval is cold setup of D
       falling, late, 68.58 ps (n = 20) against 52.80 ps committed, with the
       interval ending at 69.43 ps.
     - ``tests/montecarlo.test`` mc-9.6 to 9.8 (a seed-rule miss is listed
       by name and its arc left out); ``reports/lib_build.md``.
   * - DR-30
     - Four CI figures missed the seed rule (CLK to Q cell_rise at the
       reference and off-grid points of both corners, 20 to 22% above the
       committed value, all from one set of 50 draws).
     - minor
     - Settled by ``make settle``, 1000 samples each on seed base 9000,
       judged by the interval of the CI run: hot reference 9.22 ps against
       8.54 ps committed (interval 6.85 to 10.22 ps), hot off-grid 9.81
       against 9.19 (7.38 to 11.01), cold reference 24.31 against 23.24
       (18.65 to 27.82), cold off-grid 25.41 against 24.61 (19.75 to
       29.47). The CLK to Q sigma tables are back in ``lib/`` at both
       corners. A failed settlement is kept in ``lib/settled.tsv`` too and
       its figure stays listed with all three values, and ``make lib``
       honours the settlements, so it and CI leave out the same arcs.
     - ``lib/settled.tsv``; ``make check-sigma`` in every CI run (settled
       figures printed as such); mc-9.9 (reopened by a change in the last
       written digit), mc-9.10 and 9.13 (a failed settlement stays listed).
   * - DR-31
     - nand2_1 joins our Liberty at build step 3 with nominal tables only,
       with its LVF due at step 5. A writer that fails on every built cell
       without statistics would fail CI from that landing on.
     - serious
     - ``lvf_cells`` in ``config.tcl`` lists the cells that carry LVF,
       beside ``built_cells`` (today dfxtp_1 only). A listed cell without
       rows in the statistics file stops the LVF writer by name
       (dicorel-1815). A built cell that is not listed is written with
       nominal tables only, and the cell table of ``reports/lib_build.md``
       says so. A listed cell that is not built stops every command
       (dicorel-5).
     - ``tests/build.test`` build-3.1 (the unlisted cell is written without
       ``ocv_sigma`` groups), build-3.2 (the listed cell without statistics
       fails by name), build-2.3, build-6.1.
   * - DR-32
     - The sdfxtp_1 item changes the shared deck template and runs
       ``make lib`` for sdfxtp_1 only. The older cells keep their pending and
       settled rows byte for byte while CI draws their samples anew, so
       settled misses reopen and a listed miss that now passes fails CI.
       Only a full Monte Carlo of every cell, about 9 h, rewrote those rows.
     - serious
     - ``make lib CELLS="..."`` runs the full Monte Carlo of the named
       cells only, replaces their rows in the statistics files and keeps
       every other cell's rows, sorted by cell and key. Every ``make lib``
       rebuilds the nominal tables of every built cell, runs the CI check
       and its seed rule for every cell with LVF whose fingerprint holds,
       rewrites every ``sigma:`` and ``fingerprint:`` row of
       ``signoff/pending`` and decides again on every settlement.
     - ``tests/build.test`` build-1.1 and 1.2 (a by-name build of the
       stand-in ``standin_flop`` leaves dfxtp_1's statistics lines and
       ``lib/settled.tsv`` byte for byte, removes the stand-in's old rows
       and rewrites or removes dfxtp_1's pending row), build-1.3 and 1.4
       (sort order), build-2.1 and 2.2 (CELLS errors 903, 917 and 919
       before any run).
   * - DR-33
     - The dlclkp_2 item changes the glitch rule that removal, latch hold
       and clock gating hold share, and rebuilds dlclkp_2 only. dfrtp_4's
       removal and dlxtp_1's latch hold get new nominal values and keep
       sigma measured under the old rule. No CI figure uses that rule, so
       CI passes.
     - serious
     - Each cell's statistics carry a fingerprint at each corner in
       ``lib/fingerprints.tsv``: the SHA-256 of its full-build decks of one
       sample without seed, search starts and comments, with every include
       replaced by its file's hash (``doc/method.rst``, "Fingerprint").
       ``make lib``, ``make`` and ``make check-sigma`` compute it again
       without simulating. A cell whose fingerprint differs has its sigma
       left out at that corner and its CI figures not judged, and
       ``make lib`` lists it with both fingerprints. ``make check-sigma``
       fails on a stale cell without a row and on a row whose fingerprint
       holds.
     - ``tests/build.test`` build-4.1 to 4.10, in particular build-4.3 (push-out
       1.1 to 1.12 in a copy of the package, in a child ``sta``, leaves
       dfxtp_1 stale at both corners with both fingerprints in its pending
       rows) and build-4.4 (a comment changed in the deck template of a
       copy changes nothing).
   * - DR-34
     - dfxtp_1's 33,620 s of ngspice split into about 3,550 s of CLK to Q
       and 7,500 s a constraint table. sdfxtp_1 has 12 of the 38
       constraint tables, so its build takes about 3.3 h on 8 cores, and
       all seven cells about 11 h. A first build has no committed late
       sigma for its short searches and costs more.
     - minor
     - The budget of the full build is set by constraint table. Each
       cell's first build is timed in its closing note and in its report
       ``reports/lib_build/CELL.md``.
     - The build times in ``reports/lib_build/CELL.md``. The cell issues of
       dfrtp_4, sdfxtp_1 and edfxtp_1, dlxtp_1 and dlclkp_2 meet it.
   * - DR-35
     - After a by-name build of another cell, dfxtp_1's nominal tables in
       ``lib/`` come from that run and its statistics from an earlier one,
       and its own report names only the earlier one.
     - minor
     - ``reports/lib_build.md``, written by every ``make lib``, says that
       every built cell's nominal tables come from that build, and gives
       for every built cell the run that made its statistics (from
       ``lib/fingerprints.tsv``) and where its LVF is written or left out.
     - ``tests/build.test`` build-6.1 (the cell table).
   * - DR-36
     - dfrtp_4's CLK to Q arc has four CI figures a corner, so a correct
       table loses its sigma to a false miss about 28% of the time, mostly
       at both corners together because seeds are shared. The swap patch
       then changes nothing and its ``[[fault]]`` entry fails.
     - minor
     - Not built yet. The swap fault on dfrtp_4 stands in
       ``signoff/pending`` as ``plan:fault:rise_fall_swap_dfrtp_4``, and
       the dfrtp_4 cell issue settles a miss on that arc before the fault
       lands.
     - The ``[[fault]]`` entry itself once it lands, which fails while its
       target tables are absent.
   * - DR-37
     - With seven cells and path sigma, CI on 2 cores comes to about 66 min
       against 60, and the fallback that shrank the gated path list would
       have eased a gate to save time.
     - serious
     - The budget rows are set from measured figures (57 min on 2 cores in
       all). Path sigma lands only once CI measures under 45 min on 2 cores
       with seven cells. Where a row runs over, its runs get cheaper and no
       check leaves CI.
     - CI times under ``taskset -c 0,1`` in each closing note, stage by
       stage. With findings outside CI, unit tests in a pool and two-vector
       tables and pulse widths confirmed, ``.ci/run`` on a fresh clone of
       2f1710d took 2070 s under ``taskset -c 0,1`` (unit tests 365 s,
       nominal build 836 s, unit tests after the build 107 s, path gate
       184 s, report fingerprints 3 s, sigma checks 414 s, signoff 160 s),
       against 3342 s at 8b76bb2. Seven cells are projected at about 48
       minutes, so path sigma still waits.
   * - DR-38
     - The between-point check covered delay and slew tables only. A setup
       table that bends in its last slew interval is never simulated there,
       and signoff checks constraints at one grid point. At cold, searches
       of our own at 0.5 ns slews put sdfxtp_1's SCE, SCD and D setup and
       edfxtp_1's DE setup 12 to 18% below our interpolated tables, and SCE
       rise at 0.01 and 1.5 ns 6% above.
     - serious
     - Not built yet. Setup, hold, recovery and removal tables are checked
       at their midpoints too, a full search each, to 5% or 2 ps.
     - The between-point gate issue, which builds the check inside
       ``make lib`` with a test on a stand-in table that bends in its last
       interval.
   * - DR-39
     - A table left out between points drops out of a report run on the
       written Liberty, the next ``make lib`` writes it back, and CI swings
       between a stale report and a library that holds a missing table.
     - serious
     - Not built yet. ``make lib`` runs the check on the tables it has just
       built, before the writer, and the writer takes its verdicts.
     - The between-point gate issue, with a build test in which a stand-in
       table misses, is left out and listed, and stays out on the next
       build.
   * - DR-40
     - Once path sigma lands, a cell whose LVF lands at one corner only
       would leave a gated path at the other corner through a cell without
       LVF, and the gate would either drop the path or fail on OpenSTA's
       near-zero sigma.
     - serious
     - LVF is listed by cell and corner in ``dicorel::lvf_corners``. A
       written cell and corner without LVF must stand in
       ``signoff/pending`` as ``plan:lvf:CELL/CORNER``, and a listed cell
       and corner without statistics fails the writer (dicorel-1815). The
       path gate's own rule (a cell on a gated path lands both corners
       together, a gated path through a cell without LVF fails by name) is
       not built yet (``plan:path_sigma``).
     - ``tests/build.test`` build-7.1 to 7.3 (corners of a full build),
       build-8.1 to 8.3 (the pending rows of corners without LVF, checked
       by ``make check-sigma``), build-3.2. The path sigma issue adds the
       stand-in gated path test.
   * - DR-41
     - The cache key left out the ``.measure`` parser, so a chatter pattern
       removed because it hid a truncated run never met the stored results.
     - serious
     - The key holds the parser's arguments and body with its chatter and
       warning lists, as they stand when the batch runs.
     - ``tests/run.test`` run-1.7 (an added pattern makes a cached deck run
       again, and a removed one fails it).
   * - R-15
     - ``dicorel_settle`` reused the loop variable of its settlement key in
       the loop over collected samples, so a settled miss kept its pending
       row.
     - minor
     - The samples' key has a name of its own.
     - ``make settle`` settled the four CLK to Q misses and took their rows
       out of ``signoff/pending`` (DR-30).
   * - R-16
     - The run cache keyed a deck by its text with absolute paths and by
       the paths of its includes, so signoff's copy of the project
       simulated the nominal library again for the early-into-late fault
       (86 s of the faults check on 3 workers).
     - minor
     - Each include path is replaced by the hash of its file before the
       deck is hashed. The faults check then took 5 s.
     - ``tests/run.test`` run-1.9 (one deck with its include in two folders
       gives one key), run-1.10; the faults check time in every signoff run.
   * - R-17
     - At the cold corner with slow data ramps the 10% rule changes sense
       more than once within a few ps: setup of D rising at CLK 0.01 ns,
       D 5 ns, full-build sample 24 passes at 1847 and 1849 ps and fails at
       1848. Searches that take other paths end on other crossings.
     - minor
     - None yet. The full build with the short search moved the cold
       statistics at five points, by 0.05% at most (hold of D falling at
       CLK 0.01 ns, D 5 ns, early sigma 0.100771 to 0.10082 ns); there the
       short search and the whole-range bisection differ in 5 of 250
       searches, by 2 to 5 ps, and the short search and the earlier
       build's bracketed search in 6. The row
       ``plan:lvf:short_search_equals_bisection`` stays until the rule is
       monotonic or the searches agree.
     - ``tests/search.test`` listed miss search-2.1 (two searches of
       sample 24 started 2 ps apart end on 1.847 and 1.849 ns);
       ``dicorel_compare_searches`` at the five points.
   * - R-18
     - The settlement decks of two figures of one cell at one corner had
       the same job names, so their runs shared a folder and one figure's
       results replaced the other's.
     - serious
     - Settlement decks are named by the figure's point, and equal decks
       (two tables of one point) run once.
     - mc-9.12.
   * - R-19
     - ``make lib`` listed every CI miss again whether or not it was
       settled, and a failed settlement left no record.
     - serious
     - ``make lib`` reads ``lib/settled.tsv``. Every settlement is kept
       there, and a failed one stays listed with its value.
     - mc-9.9, mc-9.10, mc-9.13.
   * - R-20
     - A settlement row off the grid carried the interval of the committed
       value before rounding, which the reader of ``lib/settled.tsv``
       rejects (seen on the first ``make lib`` after ``make settle``).
     - minor
     - The row's interval is taken around the committed value as written.
     - mc-9.14.
   * - R-21
     - ``dicorel::table::lookup`` divided as integers when the index values
       and the point were whole numbers (2 between 1 and 3 gave the lower
       value). Liberty indices are decimals, so no table was affected.
     - minor
     - The weight is computed in floating point.
     - ``tests/table.test`` table-1.10.
   * - R-22
     - Mutants that survived the tests: ``relative`` with ``!=``,
       the yrange, ytics and ``2>@1`` of ``plot_histogram``, the edge in
       error 1213's message, and ``>=`` in ``table::segment``.
     - minor
     - Tests added. The segment mutant cannot change a value: at an inner
       grid point both intervals give the whole table's value to the last
       bit.
     - ``tests/arcs.test`` arcs-2.6, 3.6, 4.5 to 4.7;
       ``tests/table.test`` table-1.9.
   * - R-23
     - Listed miss lvf-4.3 (sta crashes when ``sta_pocv_mode`` goes from
       scalar to normal after a timing update) never ran.
     - minor
     - It runs in a child ``sta`` on every test run and prints what it gave
       against the slack report it should give. The child has no time
       limit, so a hang would stop the test run.
     - ``tests/lvf.test`` lvf-4.3 (SIGSEGV in every run so far).
   * - R-24
     - The build report of ``make lib`` counted no run of the CI check or
       the seed rule.
     - minor
     - The report adds the counts and times of every batch, and says that
       runs from the cache are not timed again.
     - ``tests/run.test`` run-2.6; ``reports/lib_build.md``.
   * - R-25
     - lvf-3.12 let the verdict lines that
       ``dicorel::lvf::check_directory`` prints (``cold
       dicorel_ss_n40C_1v60: FAIL, dicorel-1807 ...``) reach CI's output,
       where they read like a failing check.
     - minor
     - The test captures the lines and matches them. No other test prints
       such lines. sigma-4.1 prints a false-miss rate line, which is not a
       verdict.
     - ``tests/lvf.test`` lvf-3.12.
   * - R-26
     - The mutant ``< 0`` to ``<= 0`` in the load check of
       ``tcl/dicorel/arcs.tcl`` survived, because no test read a row of
       0 fF.
     - minor
     - Test added. With the mutant in a copy of the package,
       ``tests/arcs.test`` gave 26 passed and 1 failed.
     - ``tests/arcs.test`` arcs-2.7 (the 0 fF rows of
       ``tests/cases/arcs/zero_load.tsv`` are read, and the negative load
       of ``negative_load.tsv`` fails with error 1214 naming line 3).
   * - R-27
     - The pending row ``listed:lvf-4.3`` named an issue number where it
       should name the test and what it gives.
     - minor
     - The row names ``tests/lvf.test`` lvf-4.3 and what it gives
       (dicorel-1403, a child ``sta`` killed by SIGSEGV, where the slack
       report is expected).
     - ``tests/lvf.test`` lvf-4.3, which prints what the child gave on
       every test run.
   * - R-28
     - A settlement held while its CI value was unchanged, whatever the
       committed value. A full build by name changes a cell's committed
       values but need not move its CI values, so the cell could keep a
       settlement judged against its old committed value.
     - serious
     - A settlement holds only while its CI value and the committed value
       it was judged against are both unchanged at ``%.6g``. CI prints a
       reopened one as reopened by a changed CI or committed value.
     - ``tests/build.test`` build-5.1 (a committed value moved in its sixth
       digit reopens the settlement, one moved in its seventh does not).
   * - R-29
     - The first by-name build (``make lib CELLS=sky130_fd_sc_hd__dfxtp_1``
       at 2a20534) read the state of the tree again when it wrote
       ``reports/lib_build.md``, after it had written ``lib/``, so the
       report says "at commit 2a20534 with uncommitted changes" where the
       run started on a clean tree. Its fingerprint rows and cell report
       took the state at the start and say "at commit 2a20534".
     - minor
     - ``dicorel_write_lib`` reads the state once, before it writes
       anything, and both reports take that. The report of that run is
       kept as it was written.
     - No test; the next ``make lib`` writes the corrected line.
   * - R-30
     - The first nand2_1 decks let ngspice take steps of up to ten time
       steps (and at least a fiftieth of the input ramp). Slews came out 15
       to 38% high at small loads, which signoff's arcs check found, and
       nand2_1 sat 13.1% from the kit's tables at the hot corner.
     - serious
     - The largest step is the point's time step, at least 5 ps. nand2_1
       then sits 8.60% (hot) and 7.52% (cold) from the kit's tables alone,
       and every arcs item of nand2_1 passes but the leakage row of R-32.
     - signoff's arcs and reference checks in every CI run;
       ``tests/combinational.test`` comb-3.2 and 3.3.
   * - R-31
     - With a 2 ps largest step, ngspice stopped with "Timestep too small"
       at the foot of the falling ramp of a 1.5 ns input after its long flat
       stretch (nand2_1 A to Y, hot, 0.5 fF). 5 ps and 10 ps runs passed;
       reltol, gmin, gear integration and a resistor in series with the
       side source did not help.
     - minor
     - The largest step has a floor of 5 ps, which moves the fall slew at
       23 ps and 3.51 fF from 45.39 ps (1 ps steps) to 45.52 ps.
     - ``tests/combinational.test`` comb-3.4 (a 2 ps step stops the deck,
       the deck's own step runs it); the nominal build of nand2_1 at both
       corners in every CI run.
   * - R-32
     - signoff's arcs check fails nand2_1's cold leakage with A and B low:
       our 0.00039 pW against its 0.00264 pW at gmin 1e-15, its lowest. That
       figure is the current of that gmin at 1.6 V; the state's own leakage
       lies below what ngspice resolves (0.000067 pW at gmin 1e-18).
     - minor
     - A tool row in ``signoff/pending``. Our own check compares the
       Liberty value with a separate operating-point deck at the same gmin
       within 1.35.
     - ``tests/combinational.test`` comb-4.5.
   * - R-33
     - The planned fault on the launch ramp of path decks had no patch, so
       nothing showed that the deck check of the launch ramp catches it.
     - minor
     - ``tests/faults/launch_ramp.patch`` drives every launch pin with a
       fixed 0.01 ns ramp, and its ``[[fault]]`` entry runs paths-3.4 alone
       through ``DICOREL_MATCH``, a test name pattern that ``tests/all.tcl``
       passes to tcltest.
     - signoff's faults check in every CI run (paths-3.4 gives 1 2 2 1 2 on
       the patched copy against 0 1 1 1 1).

   * - R-34
     - Nothing showed whether our Liberty times whole paths within 10%. In
       the circuit, rising nand2_1 outputs ran up to 12.2% slower in
       ngspice than our tables at cold, the input waveform risk of the
       plan.
     - serious
     - Per-path results and the path gate: every path of our Liberty whose
       arrival runs only through our cells (14 a corner, setup and hold)
       must be within 10% on the path delay, or ``make correlate`` fails.
       The worst is -2.33% at hot and -3.18% at cold, so the normalised
       driver waveform is not needed and is not built.
     - ``make correlate`` in every CI run; ``tests/perpath.test``
       perpath-3.1 (9.99% passes, 10.01% of either sign fails).
   * - R-35
     - An ngspice required time built from STA's clock arrival and STA's
       constraint would compare the Liberty with itself on the capture side.
     - serious
     - The capture clock gets a deck of its own (clock port, clock inverter
       or dlclkp_2 with GATE high, SPEF wire and every receiver), and the
       constraint is looked up in the Liberty under correlation at the
       endpoint slew of the path deck and the capture pin slew of the clock
       deck. The same lookup at the report's slews must give the report's
       term, which holds the table, edge and sense to STA's.
     - ``tests/perpath.test`` perpath-4.1 (hand calculation of a setup and
       a hold required time), 4.3 (the other edge's table and a term one
       digit off fail), 5.2 (clock deck loads and arrival).
   * - R-36
     - The first form of the lookup check compared our term at the printed
       slews with the printed term to half a digit, and stopped on dlxtp_1's
       hold at hot: -0.02194 ns against -0.0220 ns. ``report_checks``
       rounds the slews to 0.1 ps too, which moves the term by more than
       its last digit.
     - minor
     - The printed term must lie within the lookup's range over the rounded
       slews' intervals, widened by half a digit.
     - ``tests/perpath.test`` perpath-4.3; every per-path run.
   * - R-37
     - For setup, the worst path into u_n22/D and into u_latch/D is
       launched by dfrtp_4 at both corners, so the worst three of the
       rising edge, one an endpoint, hold none of the twelve setup paths
       through c17 made of our cells. For setup the gate would have held
       the direct path's first part alone.
     - serious
     - With our Liberty every path whose arrival runs only through our
       cells is selected besides the worst three and the direct path.
     - ``tests/perpath.test`` perpath-2.3; ``reports/per_path.md`` (56
       gated rows).
   * - R-38
     - tcltest runs test bodies at global level, so a test variable named
       ``broken`` replaced the list of broken test files in
       ``tests/all.tcl`` and a run of 16 passing tests printed 250 failed.
     - minor
     - ``tests/all.tcl`` keeps its state in a namespace of its own.
     - Every unit test run (the count matches tcltest's own).
   * - R-39
     - dfrtp_4's recovery of RESET_B against CLK had no search. With D
       low, a release before the edge leaves Q low whether it is taken or
       not, so no rule could tell the two apart.
     - serious
     - D is held high whenever RESET_B is searched. RESET_B is low from the
       start and rises before edge 2, and the point passes by the setup
       rule: Q takes the high within 1.1 times the reference clock to Q
       delay.
     - ``tests/reset.test`` reset-1.1 (side levels), reset-2.1 (5 ps on
       the safe side of the hot table value passes, 30 ps on the other
       fails); ``tests/characterise.test`` char-4.4.
   * - R-40
     - The timing deck passes a point only when Q moves to the new level,
       so it cannot judge a removal, whose pass is Q staying cleared. With
       no delay at the reference offset, the growth guess of the short
       search would also divide by a zero reference delay.
     - serious
     - A second rule in the timing deck (``decks/timing_still.sp``): Q
       must stay within 10% of VDD of its level from the data start to the
       end of the run. The block expands only for such searches, and a
       search under it never takes probes, so it brackets and halves.
     - ``tests/reset.test`` reset-1.3 (no probes), reset-1.4 (the block
       appears only where used), reset-2.2 (5 ps late keeps Q cleared, 30
       ps early does not); ``tests/search.test`` search-3.1 (on a
       behavioural stand-in, a glitch of 9% of VDD passes and the search
       closes on the crossing, 11% fails from the reference run on).
   * - R-41
     - ngspice 45 ends dfrtp_4's slowest CLK to Q and RESET_B to Q point
       (hot, 1.5 ns, 0.58137 pF) with "Timestep too small" exactly at a
       stop anywhere from 119.0 to 119.5 ns; 120, 121, 125 and 130 ns run.
       A maximum step of 100 ps also runs but moves the fall transition by
       0.3%.
     - serious
     - dfrtp_4's delay points take periods and stop times on a whole ns
       (``schedule_grains`` in ``config.tcl``). Other cells keep their
       schedules, so their decks and fingerprints are unchanged.
     - ``tests/reset.test`` reset-3.1 (the 119.4 ns stop fails, the 121 ns
       stop runs); the nominal build of dfrtp_4 at both corners.
   * - R-42
     - dfrtp_4's cold CLK to Q point at 1.5 ns and 0.58137 pF puts D's
       change at 1.7 periods of a whole-ps period, 106.1854 ns, which
       ``alterparam`` cannot pass in six digits. The schedule check stopped
       the build before any run.
     - minor
     - The whole ns periods of R-41.
     - ``tests/reset.test`` reset-1.5 (every dfrtp_4 delay point at both
       corners on whole ns).
   * - R-43
     - The statistics reader took a clear group's tables from the delay
       kind, so it read a ``cell_rise`` sigma row of RESET_B to Q, which the
       writer has no table for and would have dropped without a word.
     - minor
     - The reader takes a clear or preset group's tables from the
       writer's one-way list.
     - ``tests/lvf.test`` lvf-1.4-clear_rise.
   * - R-44
     - signoff's arcs check failed dfrtp_4's removal at both corners: at
       1.05 times our hot value (CLK 500 ps, RESET_B 10 ps) Q still took
       the clocked high. Our search had clocked the cell once under clear
       before the measured edge, which leaves inner stack nodes charged
       near 1.06 V; from the operating point they sit at 0 V and the edge
       captures until 360 ps after it.
     - serious
     - Searches of a clear pin start from the operating point in clear,
       with no clock pulse before the measured edge, as signoff's do.
     - ``tests/reset.test`` reset-2.2 (from the operating point, 5 ps late
       keeps Q cleared, 30 ps early does not); signoff's arcs check at both
       corners in every CI run.
   * - R-45
     - dfrtp_4 sits 13.4% from the kit's cold delay and slew tables at the
       median, and took the cold median of all cells to 11.06%, over the
       10% bound. Its own six tables lie 9 to 20% below the kit's, while
       signoff's arcs check passes each of them against ngspice.
     - serious
     - dfrtp_4 is left out of the cold library (``left_out`` in
       ``config.tcl``) and stands in ``signoff/pending`` with that figure.
     - signoff's reference check at cold in every CI run.
   * - R-46
     - dfrtp_4's CI figures are to run in one deck a sample, but a timing
       deck holds one set of side sources and one clock: its CLK to Q and
       setup entries need RESET_B high and a clock pulse before the edge,
       its recovery entries D high and no such pulse (R-44).
     - minor
     - Each entry names the input it drives. A deck whose entries drive
       different inputs, or need different clock histories, gives every
       driven input a source that follows the data levels when its entry
       drives it and holds its side level otherwise, and sets the first
       clock pulse and the count of the measured edge by entry. Decks of
       one driven input keep their text, so dfxtp_1's fingerprints hold.
       The Monte Carlo code takes its groups from ``ci_figures`` (the clear
       arc and the RESET_B checks included, and ``ci 0`` for groups that
       only the full build and the seed rule run). dfrtp_4's full build
       ran on d3a08c0 with the fixes of R-47 and R-48, committed in
       72cfc9b.
     - ``tests/reset.test`` reset-4.1 (a CLK to Q point, a clear point and
       a recovery search in one deck give exactly what each gives in a
       deck of its own), reset-4.2 (an input that no entry drives fails),
       reset-5.1 to 5.4 (dfrtp_4's searches, driven pins, CI figures and
       full-build decks). A trial full build at hot with 6 and 8 samples
       measured every table of dfrtp_4 and put no constraint mean off its
       nominal value (0.71 of the tolerance at most); 6 samples are too
       few for the semi-deviations, so it wrote no statistics.
   * - R-47
     - The first ``make lib CELLS=sky130_fd_sc_hd__dfrtp_4`` with the cell
       in ``lvf_cells`` ran its 1600 hot samples and then stopped with
       dicorel-1806 (a statistics file of no name holds no rows): dfrtp_4
       is left out at cold, so the cold corner had no sample and no file
       to write. The fingerprint check would also have asked for a cold
       fingerprint of the cell and stopped with dicorel-2107.
     - serious
     - The Monte Carlo plans no sample, and the fingerprint check and its
       verdict ask for no fingerprint, of a cell at a corner where it is
       left out. The full build leaves such a corner's statistics as they
       are. The build report names the corner as not written.
     - ``tests/build.test`` build-4.11 (no cold fingerprint needed, no cold
       sample, no cold verdict line), build-6.2 (the report row); the
       ``make lib CELLS=sky130_fd_sc_hd__dfrtp_4`` that wrote the committed
       statistics.
   * - R-48
     - The CI check of dfrtp_4 stopped with a Tcl error (key
       ``cell_rise_2`` not known): its CI sample holds CLK to Q and RESET_B
       to Q entries in one deck, and the reader took the job's four CLK to
       Q tables for the clear entry, which measures only ``cell_fall`` and
       ``fall_transition``.
     - serious
     - Each delay entry of a sample is read with its own timing type's
       tables. A measure missing from a run stops the read by name
       (dicorel-614).
     - ``tests/reset.test`` reset-5.5 (a mixed sample read by entry, rise
       and fall values unequal in both orders, a missing measure fails);
       the CI check of every CI run.
   * - R-49
     - A writer that swaps the rise and fall sigma of an arc is not seen by
       the seed rule: the rule judges fresh samples against the committed
       statistics, which the swap leaves as they are. On dfrtp_4's hot CLK
       to Q arc the committed cell_rise sigma at the reference point (16.32
       ps) lies outside the 50-sample interval around cell_fall (8.28 to
       12.35 ps) and cell_fall (10.32 ps) outside that around cell_rise
       (13.10 to 19.54 ps).
     - serious
     - None needed in the seed rule: ``make check-lvf`` reads every written
       ``ocv_sigma`` table back against the statistics and fails on the
       swap. The planted fault ``rise_fall_swap`` keeps it so.
     - ``[[fault]]`` rise_fall_swap (``tests/faults/rise_fall_swap.patch``,
       check_lvf names 98 differences on a patched copy);
       ``tests/reset.test`` reset-5.6 (the two committed values lie outside
       each other's interval).
   * - R-50
     - A scan pin's side levels were to come from the cell's function, and
       SCE can store either level: with D low and SCD high Q follows SCE,
       with D high and SCD low it follows SCE's inverse. Our first sdfxtp_1
       table searched only the first, and signoff's arcs check failed SCE
       setup (rise) at both corners: 293 ps at CLK 10 ps and SCE 500 ps at
       hot, where the cell still fails at 307.7 ps from D high and SCD low.
     - serious
     - The side levels of a searched pin are the first levels, counting up
       from all low, under which the next state follows the pin whatever
       the state, one set for each sense that exists. Each set is searched
       in a job of its own, and the written table is the larger value of
       the two at each point. D of both cells and SCD have one sense, SCE
       and DE two. The method notes list the levels.
     - ``tests/scan.test`` scan-1.1 to 1.5 (levels of both kit cells and of
       made-up functions, both senses, no passing level, garbled names),
       scan-2.5 (the worse of two tables in either order), scan-4.1 (each
       search fails with its side level inverted); signoff's arcs check at
       both corners in every CI run.
   * - R-51
     - No level of D lets DE pass whatever the state: with DE low the flop
       keeps its state. A DE search needs a known stored level and D
       opposite to it at the measured edge.
     - serious
     - The first clock edge loads the stored level with DE high and D at
       that level; D then moves to the other level after DE's first ramp.
       DE rising before the measured edge (setup) or staying high through
       it (hold) must make Q take D, with the clock to Q push-out rule. DE
       low at the edge (setup of DE falling, hold of DE rising) must keep
       Q within 10% of the swing, the rule of removal. Both stored levels
       are searched (R-50); signoff's arcs check had failed DE setup
       (fall) at cold from the stored high, where Q moved by its whole
       swing, before the second level was searched.
     - ``tests/scan.test`` scan-1.2, scan-2.1 and 2.2 (sources and rules of
       both levels), scan-2.4 (a D and a DE search in one deck give what
       each gives alone), scan-3.2 (DE hold with plain waveforms, 5 ps
       safe passes, 30 ps the other way fails).
   * - R-52
     - The cell view stopped on sdfxtp_1 and edfxtp_1: it read no
       ``udp_mux_2to1`` and took a flop's data only from an input. The
       writer then stopped on edfxtp_1's next state, which reads the stored
       state (dicorel-804).
     - minor
     - The mux is read as a gate, ``(A0&!S)|(A1&S)``, and a flop's data net
       is followed through gates to the inputs and the state. The writer
       takes the state's names in the next state.
     - ``tests/cellview.test`` cellview-kit-scan, cellview-kit-enable,
       cellview-mux-cases (a mux one net short fails);
       ``tests/writer.test`` writer-next-state-reads-state.
   * - R-53
     - Leakage states store Q through D at a clock edge, and every other
       input held the state's level. In a state with SCE high (or DE low)
       D does not reach the flop, and the first sdfxtp_1 build stopped on
       ``CLK&D&!SCD&SCE&Q`` with Q at 0 V.
     - serious
     - While Q is stored, scan and enable pins take the levels that pass D,
       and move to the state's levels together with D. A clear pin keeps
       the state's level throughout, so dfrtp_4's leakage decks are
       unchanged.
     - ``tests/scan.test`` scan-2.6; the leakage run of each cell in every
       build, which fails when Q does not hold its level.
   * - R-54
     - ngspice 45 ended edfxtp_1's slowest CLK to Q point at hot (1.5 ns,
       largest load) with "Timestep too small" exactly at its 63.26 ns stop,
       the defect of R-41.
     - serious
     - edfxtp_1 takes the whole ns schedule of R-41.
     - ``tests/scan.test`` scan-5.1 (the 63.26 ns stop fails, the 65 ns
       stop runs), scan-5.2 (every delay point on whole ns at both
       corners).
   * - R-55
     - A table written as the larger of two side vectors (R-50) has no one
       deck whose samples give its sigma. Taking each sample's larger value
       would bias the sample mean above the nominal value wherever the two
       vectors lie within a sigma of each other, and the mean check would
       fail there.
     - minor
     - Each point is sampled in the vector that gives its nominal value
       (the first on a tie), found from the nominal searches of both
       vectors, which ``make lib`` leaves in the run cache. A full-build
       sample splits such a table between one deck a vector, and every
       short search (CI, seed rule, settlement) takes the governing vector
       of its point. Cells of one vector make no extra runs.
     - ``tests/scan.test`` scan-6.1 (the governing vectors of SCE's setup
       table at hot, and none for D), scan-6.2 (the split decks of a
       full-build sample and the one deck of a reference sample). The
       full builds of sdfxtp_1 and edfxtp_1 have not run
       (``plan:lvf:sky130_fd_sc_hd__sdfxtp_1``,
       ``plan:lvf:sky130_fd_sc_hd__edfxtp_1``).
   * - R-56
     - Solved again below gmin 1e-16 at the cold corner, dfxtp_1's leakage
       operating point does not converge from its seeds: dynamic and true
       gmin stepping and source stepping fail, the transient operating
       point takes over, and Q comes out at the other level (state
       CLK&D&!Q at 1e-17). At 1e-15 every flop state converges as at 1e-16.
     - serious
     - The gmin list starts at 1e-15, a decade above the decks' own, and
       the deck stops a state at the first two readings that agree. Every
       flop state agrees at 1e-15 and 1e-16 and is written at 1e-16, as
       before. Q is checked at every reading, and a line that says a
       stepping failed fails the run.
     - The leakage run of every cell in each build; ``tests/cell_figures.test``
       figure-2.3 (Q off its level at the second gmin only fails).
   * - R-57
     - ``option gmin`` given before ``reset`` is undone by the reset, which
       reads the deck's ``.option`` card again, so every reading of a state
       came out equal.
     - serious
     - Each reading runs ``reset``, then ``option gmin``, then ``op``.
     - ``tests/combinational.test`` comb-4.5 (each reading of nand2_1's
       A and B low equals a separate deck at that gmin).
   * - R-58
     - Below about 1e-17 the cold readings of nand2_1 are whole multiples
       of 6.9e-18 A, the supply current's resolution in double precision.
       A&!B reads 0.000122 pW at 1e-18 and at 1e-19 and is written, while
       A and B low reads 0.0000666, 0.0000555 pW there and never settles.
     - minor
     - The list stops at 1e-19, where gmin's own current per node is far
       below that resolution. A and B low is left out of the cold library
       and listed as ``leakage:cold/sky130_fd_sc_hd__nand2_1/!A&!B`` with
       its readings. signoff's lowest gmin, 1e-15, cannot resolve A&!B,
       which stands in ``signoff/pending`` as a ``tool:`` row.
     - ``tests/combinational.test`` comb-4.5; ``tests/characterise.test``
       char-3.4 to 3.7.
   * - R-59
     - CI's rerun of ``make`` from the run cache (``make check-lvf`` and the
       path gate depend on it) wrote ``build/lib/build.md`` again, with 0
       runs simulated, so the times of the build that simulated were lost.
     - minor
     - A rerun that simulates nothing keeps the report when that report
       names the same command and tree.
     - ``tests/report.test`` report-4.2.
   * - R-60
     - With the unit tests in a pool, two test files could run
       ``signoff extract`` of one cell into the shared ``build/extracted``
       at once. One could read the other's half-written netlist, and
       signoff refuses a second run on the same log folder, which failed
       four test files in a 6-core CI run.
     - serious
     - Each process extracts into a netlist folder and a log folder
       (``--out``) of its own and moves the netlist into place whole.
     - ``tests/netlist.test`` netlist-5.1 (two extractions of one cell at
       once; it fails without the log folder).
   * - R-61
     - The nominal rebuild confirmed the governing vector of a two-vector
       table in three transients and searched the other vector in full
       from the committed value (682 s of the 3,070 s of ngspice at
       8b76bb2), and searched every pulse width in full.
     - minor
     - Both vectors are confirmed at once, and pulse widths over their Q
       directions, with a search only where that fails.
     - ``tests/confirm.test`` confirm-1.1 to 4.1; ``[[rebuilt]]`` in every
       CI run.
   * - R-62
     - ``committed_sigma`` took every row of a corner's statistics that
       matched pin, arc, table and sigma type, whatever the cell. Once
       sdfxtp_1 had LVF at hot, its CLK to Q rows at dfxtp_1's reference
       point replaced dfxtp_1's in the sigma bench bounds (mc-5.1 failed).
       The CI check and the seed rule were not hit, as they pass one
       cell's rows.
     - serious
     - Rows of two cells at one figure fail (dicorel-1518), and the bench
       bounds read dfxtp_1's rows alone.
     - ``tests/montecarlo.test`` mc-2.4 and mc-5.1.
   * - R-63
     - dfrtp_4's clear arc, which has no ``when``, was measured with CLK
       high only. With CLK low (hot, RESET_B 1.5 ns, 5.26 fF)
       fall_transition is 99.7 ps against 60.0 ps in the table.
     - serious
     - Each point takes the slower of both CLK levels.
     - ``tests/reset.test`` reset-1.6, 1.7, 2.4 and 5.5.
   * - R-64
     - Committed CLK to Q sigma rested on 200 shared draws and sat 8 to
       17% below 1000 fresh samples, and settlements used the 50-sample
       interval.
     - minor
     - 1000 draws at reference points; settlements judged at their own
       count.
     - ``make fresh-sigma``; build-8.1 to 8.4, sigma-3.3.
   * - R-65
     - The README and ``signoff/pending`` placed nand2_1's between-point
       misses at the two slowest slews only and left constraint tables
       unmentioned, which fail there too.
     - minor
     - Both now name the misses seen.
     - Documents only; ``plan:gate:between_points``.
