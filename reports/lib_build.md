# Library build

The library was made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4" -full_corners "hot"), at commit 7653b37.
Corners hot, cold, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.
Every built cell's nominal tables come from this build.

| cell | statistics made by | LVF |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__dfxtp_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfxtp_1"), at commit 2a20534 | written at hot, written at cold |
| sky130_fd_sc_hd__nand2_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |
| sky130_fd_sc_hd__dfrtp_4 | made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4" -full_corners "hot"), at commit 7653b37 | written at hot, not written at cold, where the cell is left out (dicorel::left_out) |
| sky130_fd_sc_hd__sdfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10 | written at hot, nominal tables only at cold, where no full build has landed |
| sky130_fd_sc_hd__edfxtp_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |

| figure | value |
|---|---|
| wall time (s) | 2405 |
| workers | 6 |
| runs simulated | 2000 |
| runs taken from the cache | 131 |
| ngspice time, all runs (s) | 14045 |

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
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q cell_fall, reference: CI 0.00966264 ns (n = 50), committed 0.00888586 ns, interval 0.00713075 to 0.0106375 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q fall_transition, reference: CI 0.00187229 ns (n = 50), committed 0.00169639 ns, interval 0.00136132 to 0.00203079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint early: CI 0.0225316 ns (n = 25), committed 0.0243608 ns, interval 0.0175112 to 0.0311987 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint late: CI 0.0222845 ns (n = 25), committed 0.0264126 ns, interval 0.0189861 to 0.0338264 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_rise, reference: CI 0.00889426 ns (n = 50), committed 0.00859538 ns, interval 0.00689764 to 0.0102898 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_fall, reference: CI 0.00681498 ns (n = 50), committed 0.00671706 ns, interval 0.00539032 to 0.00804117 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q rise_transition, reference: CI 0.000716454 ns (n = 50), committed 0.000784091 ns, interval 0.000629219 to 0.000938656 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q fall_transition, reference: CI 0.000853069 ns (n = 50), committed 0.000775324 ns, interval 0.000622184 to 0.00092816 ns, pass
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
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint early: seed rule 0.00555475 ns (n = 26), committed 0.00838847 ns, interval 0.0060768 to 0.0106961 ns, miss, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass, a miss settled by its settlement run
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint late: seed rule 0.00589583 ns (n = 24), committed 0.0068832 ns, interval 0.0049069 to 0.00885625 ns, pass, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint early: seed rule 0.0262858 ns (n = 25), committed 0.0284215 ns, interval 0.0204302 to 0.0363992 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint late: seed rule 0.0247634 ns (n = 25), committed 0.0223448 ns, interval 0.0160621 to 0.0286168 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint early: seed rule 0.0134364 ns (n = 25), committed 0.0125313 ns, interval 0.00900786 to 0.0160487 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint late: seed rule 0.0145055 ns (n = 25), committed 0.0117228 ns, interval 0.00842668 to 0.0150133 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint early: seed rule 0.0329022 ns (n = 24), committed 0.0258871 ns, interval 0.0184544 to 0.0333076 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint late: seed rule 0.0324203 ns (n = 26), committed 0.0264514 ns, interval 0.019162 to 0.033728 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.0637863 ns (n = 21), committed 0.0497563 ns, interval 0.0344556 to 0.0650359 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.0471579 ns (n = 29), committed 0.0527228 ns, interval 0.0389831 to 0.0664367 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.048283 ns (n = 30), committed 0.0565464 ns, interval 0.0420634 to 0.0710019 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0685777 ns (n = 20), committed 0.0528034 ns, interval 0.0361526 to 0.0694334 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| cold | sample | 50 | 195 | 3.89 | 5.7 |
| cold | seed_rule | 50 | 143 | 2.86 | 4.0 |
| hot | clear.RESET_B | 200 | 3864 | 19.32 | 79.8 |
| hot | clk_to_q | 200 | 2022 | 10.11 | 43.9 |
| hot | hold_rising.fall_constraint | 200 | 969 | 4.85 | 18.0 |
| hot | hold_rising.rise_constraint | 200 | 1301 | 6.51 | 24.7 |
| hot | recovery_rising.rise_constraint | 200 | 763 | 3.82 | 16.6 |
| hot | removal_rising.rise_constraint | 200 | 1246 | 6.23 | 23.5 |
| hot | sample | 150 | 285 | 1.90 | 3.9 |
| hot | seed_rule | 150 | 1304 | 8.69 | 22.1 |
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
