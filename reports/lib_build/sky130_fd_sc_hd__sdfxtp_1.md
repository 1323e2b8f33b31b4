# Full build of sky130_fd_sc_hd__sdfxtp_1

The last full build of this cell was made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10.
Each corner's statistics come from the run named in its row. Wall time is that of the run's
whole full Monte Carlo, over the corners of that run.

| corner | statistics made by | corners of the run | wall time (s) | workers | sample decks | simulated | ngspice time, simulated (s) | fingerprint |
|---|---|---|---|---|---|---|---|---|
| hot | made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10 | hot | 5978 | 6 | 2750 | 2750 | 35011 | 04519dccebf1ca3602c0fa74154b92f75ce1ea7c9d8b2eb7f7b8114f0a67c316 |

Sigma comes from 50 mismatch samples at every grid point of the CLK to Q group and of
the setup and hold tables, and 200 at the reference points and the four grid points
around each off-grid CI figure, seed base 1000 (sample k has seed base + k).
The CI check then ran 50 samples a corner, seed base 5000, and the
seed rule of make lib as many at the reference point of every other sigma table, one deck a cell
and sample on the same seed base.

Sample means of every constraint point against the nominal tables, in the last build:

- hot sky130_fd_sc_hd__sdfxtp_1: 108 constraint points, 0 off their nominal value; largest distance 0.48 of the tolerance, hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D rise_constraint at 0.01, 1.5

CI figures and make lib's seed rule in the same run:

- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_rise, reference: CI 0.00889426 ns (n = 50), committed 0.00859538 ns, interval 0.00689764 to 0.0102898 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_fall, reference: CI 0.00681498 ns (n = 50), committed 0.00671706 ns, interval 0.00539032 to 0.00804117 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q rise_transition, reference: CI 0.000716454 ns (n = 50), committed 0.000784091 ns, interval 0.000629219 to 0.000938656 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q fall_transition, reference: CI 0.000853069 ns (n = 50), committed 0.000775324 ns, interval 0.000622184 to 0.00092816 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D fall_constraint early: seed rule 0.0087202 ns (n = 23), committed 0.00779543 ns, interval 0.00550777 to 0.0100795 ns, pass, sample mean -0.2462 ns against nominal -0.247 ns within 0.00567673 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D fall_constraint late: seed rule 0.00878609 ns (n = 27), committed 0.00748474 ns, interval 0.00546159 to 0.00950423 ns, pass, sample mean -0.2462 ns against nominal -0.247 ns within 0.00567673 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D rise_constraint early: seed rule 0.0269594 ns (n = 24), committed 0.0257245 ns, interval 0.0183385 to 0.0330984 ns, pass, sample mean -0.20166 ns against nominal -0.204 ns within 0.0129602 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D rise_constraint late: seed rule 0.025286 ns (n = 26), committed 0.0264213 ns, interval 0.0191402 to 0.0336896 ns, pass, sample mean -0.20166 ns against nominal -0.204 ns within 0.0129602 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D fall_constraint early: seed rule 0.0128145 ns (n = 25), committed 0.0103275 ns, interval 0.0074237 to 0.0132263 ns, pass, sample mean 0.3589 ns against nominal 0.36 ns within 0.00711798 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D fall_constraint late: seed rule 0.011528 ns (n = 25), committed 0.0114137 ns, interval 0.00820449 to 0.0146174 ns, pass, sample mean 0.3589 ns against nominal 0.36 ns within 0.00711798 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D rise_constraint early: seed rule 0.0264645 ns (n = 26), committed 0.0269535 ns, interval 0.0195257 to 0.0343682 ns, pass, sample mean 0.26744 ns against nominal 0.27 ns within 0.013382 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D rise_constraint late: seed rule 0.0277857 ns (n = 24), committed 0.0269265 ns, interval 0.0191954 to 0.0346449 ns, pass, sample mean 0.26744 ns against nominal 0.27 ns within 0.013382 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD fall_constraint early: seed rule 0.00687881 ns (n = 22), committed 0.0079411 ns, interval 0.00555685 to 0.0103218 ns, pass, sample mean -0.2592 ns against nominal -0.261 ns within 0.00468465 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD fall_constraint late: seed rule 0.00598863 ns (n = 28), committed 0.00739179 ns, interval 0.0054306 to 0.00934936 ns, pass, sample mean -0.2592 ns against nominal -0.261 ns within 0.00468465 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD rise_constraint early: seed rule 0.0311427 ns (n = 23), committed 0.0331598 ns, interval 0.0234287 to 0.0428756 ns, pass, sample mean -0.2291 ns against nominal -0.224 ns within 0.0144909 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD rise_constraint late: seed rule 0.0285114 ns (n = 27), committed 0.0285575 ns, interval 0.0208383 to 0.0362627 ns, pass, sample mean -0.2291 ns against nominal -0.224 ns within 0.0144909 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD fall_constraint early: seed rule 0.0105692 ns (n = 24), committed 0.0135929 ns, interval 0.00969011 to 0.0174893 ns, pass, sample mean 0.39174 ns against nominal 0.394 ns within 0.0062199 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD fall_constraint late: seed rule 0.00954635 ns (n = 26), committed 0.0124799 ns, interval 0.00904073 to 0.015913 ns, pass, sample mean 0.39174 ns against nominal 0.394 ns within 0.0062199 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD rise_constraint early: seed rule 0.0312051 ns (n = 26), committed 0.0291491 ns, interval 0.0211163 to 0.0371678 ns, pass, sample mean 0.29346 ns against nominal 0.289 ns within 0.0153137 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD rise_constraint late: seed rule 0.0322413 ns (n = 24), committed 0.0343018 ns, interval 0.0244531 to 0.0441343 ns, pass, sample mean 0.29346 ns against nominal 0.289 ns within 0.0153137 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint early: seed rule 0.00555475 ns (n = 26), committed 0.00838847 ns, interval 0.0060768 to 0.0106961 ns, miss, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint late: seed rule 0.00589583 ns (n = 24), committed 0.0068832 ns, interval 0.0049069 to 0.00885625 ns, pass, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint early: seed rule 0.0262858 ns (n = 25), committed 0.0284215 ns, interval 0.0204302 to 0.0363992 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint late: seed rule 0.0247634 ns (n = 25), committed 0.0223448 ns, interval 0.0160621 to 0.0286168 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint early: seed rule 0.0134364 ns (n = 25), committed 0.0125313 ns, interval 0.00900786 to 0.0160487 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint late: seed rule 0.0145055 ns (n = 25), committed 0.0117228 ns, interval 0.00842668 to 0.0150133 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint early: seed rule 0.0329022 ns (n = 24), committed 0.0258871 ns, interval 0.0184544 to 0.0333076 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint late: seed rule 0.0324203 ns (n = 26), committed 0.0264514 ns, interval 0.019162 to 0.033728 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| hot | clk_to_q | 200 | 2991 | 14.96 | 70.0 |
| hot | hold_rising.fall_constraint | 200 | 2512 | 12.56 | 52.7 |
| hot | hold_rising.fall_constraint.SCD | 200 | 2575 | 12.87 | 53.8 |
| hot | hold_rising.fall_constraint.SCE | 200 | 2555 | 12.77 | 51.5 |
| hot | hold_rising.rise_constraint | 200 | 2696 | 13.48 | 56.6 |
| hot | hold_rising.rise_constraint.SCD | 200 | 2849 | 14.24 | 61.4 |
| hot | hold_rising.rise_constraint.SCE | 200 | 1277 | 6.39 | 13.9 |
| hot | hold_rising.rise_constraint.SCE.vector2 | 50 | 1607 | 32.15 | 40.3 |
| hot | setup_rising.fall_constraint | 200 | 2539 | 12.69 | 51.5 |
| hot | setup_rising.fall_constraint.SCD | 200 | 2533 | 12.67 | 55.4 |
| hot | setup_rising.fall_constraint.SCE | 50 | 453 | 9.07 | 12.7 |
| hot | setup_rising.fall_constraint.SCE.vector2 | 200 | 2171 | 10.86 | 42.0 |
| hot | setup_rising.rise_constraint | 200 | 2777 | 13.88 | 54.0 |
| hot | setup_rising.rise_constraint.SCD | 200 | 2748 | 13.74 | 57.2 |
| hot | setup_rising.rise_constraint.SCE | 50 | 1024 | 20.49 | 30.0 |
| hot | setup_rising.rise_constraint.SCE.vector2 | 200 | 1704 | 8.52 | 27.7 |

| slowest runs | seconds |
|---|---|
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0043/clk_to_q | 70.0 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0049/clk_to_q | 68.0 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0050/clk_to_q | 66.5 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0006/clk_to_q | 65.0 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0048/clk_to_q | 64.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0004/clk_to_q | 63.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0031/clk_to_q | 63.4 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0039/clk_to_q | 62.1 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0003/clk_to_q | 61.4 |
| hot/sky130_fd_sc_hd__sdfxtp_1/full/0049/hold_rising.rise_constraint.SCD | 61.4 |
