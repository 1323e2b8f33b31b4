# Library build

The library was made by make lib CELLS="sky130_fd_sc_hd__nand2_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__nand2_1"), at commit 25d9732.
Corners hot, cold, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.
Every built cell's nominal tables come from this build.

| cell | statistics made by | LVF |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__dfxtp_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfxtp_1"), at commit 2a20534 | written at hot, written at cold |
| sky130_fd_sc_hd__nand2_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |
| sky130_fd_sc_hd__dfrtp_4 | made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4"), at commit d3a08c0 with uncommitted changes | written at hot, not written at cold, where the cell is left out (dicorel::left_out) |
| sky130_fd_sc_hd__sdfxtp_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |
| sky130_fd_sc_hd__edfxtp_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |

| figure | value |
|---|---|
| wall time (s) | 1361 |
| workers | 2 |
| runs simulated | 302 |
| runs taken from the cache | 129 |
| ngspice time, all runs (s) | 2616 |

Runs taken from the cache are not timed again, so the times below are those of the runs simulated.

CI figures and make lib's seed rule:

- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, reference: CI 0.0103859 ns (n = 50), committed 0.00854012 ns, interval 0.0068533 to 0.0102236 ns, miss, a miss settled by its settlement run
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, reference: CI 0.00768718 ns (n = 50), committed 0.00680745 ns, interval 0.00546286 to 0.00814937 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, reference: CI 0.000870953 ns (n = 50), committed 0.000760269 ns, interval 0.000610102 to 0.000910138 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, reference: CI 0.000868563 ns (n = 50), committed 0.000838356 ns, interval 0.000672766 to 0.00100362 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, off_grid: CI 0.0111443 ns (n = 50), committed 0.00919459 ns, interval 0.00737849 to 0.0110071 ns, miss, a miss settled by its settlement run
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, off_grid: CI 0.00839107 ns (n = 50), committed 0.0075777 ns, interval 0.00608097 to 0.00907146 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, off_grid: CI 0.00128886 ns (n = 50), committed 0.00114862 ns, interval 0.000921749 to 0.00137505 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, off_grid: CI 0.00131002 ns (n = 50), committed 0.00127773 ns, interval 0.00102536 to 0.00152961 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint early: CI 0.0319094 ns (n = 24), committed 0.0288491 ns, interval 0.0205659 to 0.0371186 ns, pass, sample mean 0.1736 ns against nominal 0.174 ns within 0.0151916 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint late: CI 0.0309536 ns (n = 26), committed 0.026587 ns, interval 0.0192602 to 0.0339009 ns, pass, sample mean 0.1736 ns against nominal 0.174 ns within 0.0151916 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint early: CI 0.029715 ns (n = 26), committed 0.0256254 ns, interval 0.0185636 to 0.0326747 ns, pass, sample mean -0.11802 ns against nominal -0.118 ns within 0.0146557 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint late: CI 0.030593 ns (n = 24), committed 0.027736 ns, interval 0.0197724 to 0.0356865 ns, pass, sample mean -0.11802 ns against nominal -0.118 ns within 0.0146557 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_rise, reference: CI 0.0140564 ns (n = 50), committed 0.0163184 ns, interval 0.0130952 to 0.0195352 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_fall, reference: CI 0.00946992 ns (n = 50), committed 0.0103181 ns, interval 0.00828009 to 0.0123521 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q rise_transition, reference: CI 0.00173711 ns (n = 50), committed 0.00185147 ns, interval 0.00148577 to 0.00221644 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q fall_transition, reference: CI 0.00130667 ns (n = 50), committed 0.00143367 ns, interval 0.00115049 to 0.00171628 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q cell_fall, reference: CI 0.00963803 ns (n = 50), committed 0.00890969 ns, interval 0.00714987 to 0.010666 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q fall_transition, reference: CI 0.00188932 ns (n = 50), committed 0.00179563 ns, interval 0.00144096 to 0.0021496 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint early: CI 0.0225316 ns (n = 25), committed 0.0243608 ns, interval 0.0175112 to 0.0311987 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint late: CI 0.0222845 ns (n = 25), committed 0.0264126 ns, interval 0.0189861 to 0.0338264 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, reference: CI 0.0278215 ns (n = 50), committed 0.0232372 ns, interval 0.0186474 to 0.0278179 ns, miss, a miss settled by its settlement run
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, reference: CI 0.0200299 ns (n = 50), committed 0.0177016 ns, interval 0.0142052 to 0.021191 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, reference: CI 0.00494653 ns (n = 50), committed 0.00433751 ns, interval 0.00348078 to 0.00519255 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, reference: CI 0.00139656 ns (n = 50), committed 0.00143421 ns, interval 0.00115093 to 0.00171693 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, off_grid: CI 0.02967 ns (n = 50), committed 0.0246136 ns, interval 0.0197519 to 0.0294655 ns, miss, a miss settled by its settlement run
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, off_grid: CI 0.0211806 ns (n = 50), committed 0.0188136 ns, interval 0.0150976 to 0.0225223 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, off_grid: CI 0.00748969 ns (n = 50), committed 0.00657859 ns, interval 0.0052792 to 0.00787539 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, off_grid: CI 0.0021528 ns (n = 50), committed 0.00224162 ns, interval 0.00179886 to 0.00268351 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint early: CI 0.176818 ns (n = 24), committed 0.161501 ns, interval 0.115131 to 0.207795 ns, pass, sample mean 0.85812 ns against nominal 0.863 ns within 0.0742733 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint late: CI 0.167672 ns (n = 26), committed 0.145575 ns, interval 0.105458 to 0.185621 ns, pass, sample mean 0.85812 ns against nominal 0.863 ns within 0.0742733 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint early: CI 0.166052 ns (n = 26), committed 0.143719 ns, interval 0.104113 to 0.183255 ns, pass, sample mean -0.68314 ns against nominal -0.688 ns within 0.0738515 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint late: CI 0.176445 ns (n = 24), committed 0.161 ns, interval 0.114774 to 0.20715 ns, pass, sample mean -0.68314 ns against nominal -0.688 ns within 0.0738515 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.00988037 ns (n = 22), committed 0.00786048 ns, interval 0.00550044 to 0.010217 ns, pass, sample mean -0.20838 ns against nominal -0.209 ns within 0.00569755 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.00786865 ns (n = 28), committed 0.00834069 ns, interval 0.00612774 to 0.0105496 ns, pass, sample mean -0.20838 ns against nominal -0.209 ns within 0.00569755 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.0114743 ns (n = 27), committed 0.0102136 ns, interval 0.00745283 to 0.0129694 ns, pass, sample mean 0.30146 ns against nominal 0.302 ns within 0.00698855 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0123422 ns (n = 23), committed 0.0113997 ns, interval 0.00805432 to 0.0147398 ns, pass, sample mean 0.30146 ns against nominal 0.302 ns within 0.00698855 ns, pass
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
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.0637863 ns (n = 21), committed 0.0497563 ns, interval 0.0344556 to 0.0650359 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.0471579 ns (n = 29), committed 0.0527228 ns, interval 0.0389831 to 0.0664367 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.048283 ns (n = 30), committed 0.0565464 ns, interval 0.0420634 to 0.0710019 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0685777 ns (n = 20), committed 0.0528034 ns, interval 0.0361526 to 0.0694334 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| cold | sample | 50 | 481 | 9.63 | 13.2 |
| cold | seed_rule | 50 | 348 | 6.97 | 7.9 |
| hot | leakage | 3 | 43 | 14.44 | 21.6 |
| hot | sample | 99 | 595 | 6.01 | 11.2 |
| hot | seed_rule | 100 | 1148 | 11.48 | 22.2 |

| slowest runs | seconds |
|---|---|
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0018/seed_rule | 22.2 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0024/seed_rule | 21.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/leakage | 21.6 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0002/seed_rule | 21.1 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0049/seed_rule | 20.9 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0031/seed_rule | 20.5 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0030/seed_rule | 20.3 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0039/seed_rule | 20.2 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0012/seed_rule | 19.9 |
| hot/sky130_fd_sc_hd__dfrtp_4/ci/0041/seed_rule | 19.8 |
