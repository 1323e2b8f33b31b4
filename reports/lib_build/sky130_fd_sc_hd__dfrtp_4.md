# Full build of sky130_fd_sc_hd__dfrtp_4

The statistics were made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4"), at commit d3a08c0 with uncommitted changes.

| figure | value |
|---|---|
| wall time of the full Monte Carlo (s) | 71 |
| workers | 8 |
| runs of this cell | 1600 |
| runs simulated | 0 |
| runs taken from the cache | 1600 |
| ngspice time, runs simulated (s) | 0 |

| corner | fingerprint |
|---|---|
| hot | 61db05c24876d93b4bcf2b580d38e8be90fcbc8da64a42443ea0f5a07f622b67 |

Sigma comes from 50 mismatch samples at every grid point of the CLK to Q group and of
the setup and hold tables, and 200 at the reference points and the four grid points
around each off-grid CI figure, seed base 1000 (sample k has seed base + k).
The CI check then ran 50 samples a corner, seed base 5000, and the
seed rule of make lib as many at the reference point of every other sigma table, one deck a cell
and sample on the same seed base.

Sample means of every constraint point against the nominal tables:

- hot sky130_fd_sc_hd__dfrtp_4: 54 constraint points, 0 off their nominal value; largest distance 0.57 of the tolerance, hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint at 0.5, 0.01

CI figures and make lib's seed rule in the same run:

- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_rise, reference: CI 0.0140564 ns (n = 50), committed 0.0163184 ns, interval 0.0130952 to 0.0195352 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_fall, reference: CI 0.00946992 ns (n = 50), committed 0.0103181 ns, interval 0.00828009 to 0.0123521 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q rise_transition, reference: CI 0.00173711 ns (n = 50), committed 0.00185147 ns, interval 0.00148577 to 0.00221644 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q fall_transition, reference: CI 0.00130667 ns (n = 50), committed 0.00143367 ns, interval 0.00115049 to 0.00171628 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q cell_fall, reference: CI 0.00963803 ns (n = 50), committed 0.00890969 ns, interval 0.00714987 to 0.010666 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q fall_transition, reference: CI 0.00188932 ns (n = 50), committed 0.00179563 ns, interval 0.00144096 to 0.0021496 ns, pass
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
