Design review
=============

The table keeps every finding against the plan with the case that showed it,
how it was met and what covers it now. Findings DR-1 to DR-9 came from the
first review of the plan. SR-1 to SR-3 came from a second review, which was
done by reading the plan and was checked here by running the parts that
exist. A finding whose part is not built yet points at its row in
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
   * - DR-3
     - Correct 50-sample sigmas fail a seed rule built from the first run
       17% of the time, a 200-sample interval 36 to 39%.
     - serious
     - Interval for the CI run's own count, centred on the committed
       200-sample value.
     - Not built yet: ``plan:lvf:sky130_fd_sc_hd__dfxtp_1``.
   * - DR-4
     - Early hold sigma written into the late table passes the seed rule in
       87 to 88% of seed pairs.
     - serious
     - Read-back check of every written ``ocv_sigma`` table against its
       statistics file.
     - Not built yet: ``plan:lvf:sky130_fd_sc_hd__dfxtp_1``,
       ``plan:fault:early_into_late``.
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
       through the include list, the Monte Carlo is one deck per sample and
       corner.
     - CI timed on 8 cores and under ``taskset -c 0,1``, given in the closing
       note of each issue that adds simulations. The Monte Carlo part is not
       built yet: ``plan:lvf:ci_monte_carlo``.
   * - DR-8
     - Both LVF writer faults patch the writer, which never runs on a clean
       clone.
     - serious
     - CI writes the LVF of its fixed sample afresh.
     - Not built yet: ``plan:fault:early_into_late``,
       ``plan:fault:clamped_lookup``.
   * - DR-9
     - The full build was budgeted 3 to 11 times too low.
     - serious
     - Bracketed search, include-list load, 200 samples only at reference
       points.
     - ``reports/lib_build.md`` records the nominal full build. The LVF part
       is not built yet.
   * - SR-1
     - The CI Monte Carlo holds all 38 constraint reference points of a
       corner, about 60 s a deck, so 50 samples at two corners take 50
       minutes on 2 cores.
     - serious
     - Not built yet. The rule is written into the pending row: the budget
       is set from a timed deck holding all six cells before build step 4,
       and each Monte Carlo constraint search is cut to about 5 transients.
       The nominal bracketed search that ``make`` runs takes 9 transients a
       point (reference, two bracket checks, six halvings) and 15.5 to 20.7 s
       for the 9 points of a dfxtp_1 table (``build/lib/build.md`` of a CI
       run on 8 cores), 1.7 to 2.3 s a point. A deck with 38 reference
       points would take 65 to 87 s, so the case holds.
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
     - The leakage transient runs to 1 ms with steps of up to 10 us and
       averages the last 0.1 ms.
     - signoff arcs items ``leakage`` at both corners.
