# Full build of sky130_fd_sc_hd__dfrtp_4

The last full build of this cell was made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4" -full_corners "hot"), at commit 7653b37.
Each corner's statistics come from the run named in its row. Wall time is that of the run's
whole full Monte Carlo, over the corners of that run.

| corner | statistics made by | corners of the run | wall time (s) | workers | sample decks | simulated | ngspice time, simulated (s) | fingerprint |
|---|---|---|---|---|---|---|---|---|
| hot | made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4" -full_corners "hot"), at commit 7653b37 | hot | 2057 | 6 | 1600 | 1600 | 12119 | 60f46a216c9b4e909217d79089f40175fb5c9fa6569b6bc2aa70ecb8839e380a |

Sigma comes from 50 mismatch samples at every grid point of the CLK to Q group and of
the setup and hold tables, and 200 at the reference points and the four grid points
around each off-grid CI figure, seed base 1000 (sample k has seed base + k).
The CI check then ran 50 samples a corner, seed base 5000, and the
seed rule of make lib as many at the reference point of every other sigma table, one deck a cell
and sample on the same seed base.

Sample means of every constraint point against the nominal tables, in the last build:

- hot sky130_fd_sc_hd__dfrtp_4: 54 constraint points, 0 off their nominal value; largest distance 0.57 of the tolerance, hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint at 0.5, 0.01

CI figures and make lib's seed rule in the same run:

- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_rise, reference: CI 0.0140564 ns (n = 50), committed 0.0163184 ns, interval 0.0130952 to 0.0195352 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_fall, reference: CI 0.00946992 ns (n = 50), committed 0.0103181 ns, interval 0.00828009 to 0.0123521 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q rise_transition, reference: CI 0.00173711 ns (n = 50), committed 0.00185147 ns, interval 0.00148577 to 0.00221644 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q fall_transition, reference: CI 0.00130667 ns (n = 50), committed 0.00143367 ns, interval 0.00115049 to 0.00171628 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q cell_fall, reference: CI 0.00966264 ns (n = 50), committed 0.00888586 ns, interval 0.00713075 to 0.0106375 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q fall_transition, reference: CI 0.00187229 ns (n = 50), committed 0.00169639 ns, interval 0.00136132 to 0.00203079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint early: CI 0.0225316 ns (n = 25), committed 0.0243608 ns, interval 0.0175112 to 0.0311987 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint late: CI 0.0222845 ns (n = 25), committed 0.0264126 ns, interval 0.0189861 to 0.0338264 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D fall_constraint early: seed rule 0.00794507 ns (n = 30), committed 0.00872858 ns, interval 0.00649296 to 0.0109599 ns, pass, sample mean -0.2006 ns against nominal -0.201 ns within 0.00589128 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D fall_constraint late: seed rule 0.0109818 ns (n = 20), committed 0.010379 ns, interval 0.00710612 to 0.0136478 ns, pass, sample mean -0.2006 ns against nominal -0.201 ns within 0.00589128 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D rise_constraint early: seed rule 0.0321852 ns (n = 22), committed 0.0261089 ns, interval 0.0182699 to 0.0339363 ns, pass, sample mean -0.13406 ns against nominal -0.132 ns within 0.0145551 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D rise_constraint late: seed rule 0.0279929 ns (n = 28), committed 0.0262061 ns, interval 0.0192531 to 0.0331463 ns, pass, sample mean -0.13406 ns against nominal -0.132 ns within 0.0145551 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D fall_constraint early: seed rule 0.0120861 ns (n = 21), committed 0.0114994 ns, interval 0.00796319 to 0.0150307 ns, pass, sample mean 0.2993 ns against nominal 0.299 ns within 0.0062962 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D fall_constraint late: seed rule 0.00866646 ns (n = 29), committed 0.0113291 ns, interval 0.00837671 to 0.0142759 ns, pass, sample mean 0.2993 ns against nominal 0.299 ns within 0.0062962 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint early: seed rule 0.0288885 ns (n = 27), committed 0.0269596 ns, interval 0.0196723 to 0.0342337 ns, pass, sample mean 0.1776 ns against nominal 0.176 ns within 0.0148079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint late: seed rule 0.0323039 ns (n = 23), committed 0.0270271 ns, interval 0.0190957 to 0.0349461 ns, pass, sample mean 0.1776 ns against nominal 0.176 ns within 0.0148079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 removal_rising RESET_B rise_constraint early: seed rule 0.0140626 ns (n = 27), committed 0.0151431 ns, interval 0.0110499 to 0.0192289 ns, pass, sample mean 0.40132 ns against nominal 0.399 ns within 0.00849081 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 removal_rising RESET_B rise_constraint late: seed rule 0.0169588 ns (n = 23), committed 0.015428 ns, interval 0.0109005 to 0.0199484 ns, pass, sample mean 0.40132 ns against nominal 0.399 ns within 0.00849081 ns, pass

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| hot | clear.RESET_B | 200 | 3864 | 19.32 | 79.8 |
| hot | clk_to_q | 200 | 2022 | 10.11 | 43.9 |
| hot | hold_rising.fall_constraint | 200 | 969 | 4.85 | 18.0 |
| hot | hold_rising.rise_constraint | 200 | 1301 | 6.51 | 24.7 |
| hot | recovery_rising.rise_constraint | 200 | 763 | 3.82 | 16.6 |
| hot | removal_rising.rise_constraint | 200 | 1246 | 6.23 | 23.5 |
| hot | setup_rising.fall_constraint | 200 | 965 | 4.83 | 25.9 |
| hot | setup_rising.rise_constraint | 200 | 988 | 4.94 | 23.4 |

| slowest runs | seconds |
|---|---|
| hot/sky130_fd_sc_hd__dfrtp_4/full/0016/clear.RESET_B | 79.8 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0047/clear.RESET_B | 79.5 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0040/clear.RESET_B | 79.0 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0025/clear.RESET_B | 78.8 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0050/clear.RESET_B | 77.8 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0014/clear.RESET_B | 77.5 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0046/clear.RESET_B | 77.2 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0039/clear.RESET_B | 77.1 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0048/clear.RESET_B | 77.0 |
| hot/sky130_fd_sc_hd__dfrtp_4/full/0009/clear.RESET_B | 76.6 |
