# Library build

The library was made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10.
Corners hot, cold, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.
Every built cell's nominal tables come from this build.

| cell | statistics made by | LVF |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__dfxtp_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfxtp_1"), at commit 2a20534 | written at hot, written at cold |
| sky130_fd_sc_hd__nand2_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |
| sky130_fd_sc_hd__dfrtp_4 | made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4"), at commit d3a08c0 with uncommitted changes | written at hot, not written at cold, where the cell is left out (dicorel::left_out) |
| sky130_fd_sc_hd__sdfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10 | written at hot with 1 arc left out by listed misses, nominal tables only at cold, where no full build has landed |
| sky130_fd_sc_hd__edfxtp_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |

| figure | value |
|---|---|
| wall time (s) | 7516 |
| workers | 6 |
| runs simulated | 3281 |
| runs taken from the cache | 0 |
| ngspice time, all runs (s) | 43610 |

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
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint early: seed rule 0.00555475 ns (n = 26), committed 0.00838847 ns, interval 0.0060768 to 0.0106961 ns, miss, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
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
| cold | A.Y | 1 | 10 | 10.00 | 10.0 |
| cold | B.Y | 1 | 13 | 12.75 | 12.8 |
| cold | capacitance.A | 1 | 1 | 0.58 | 0.6 |
| cold | capacitance.B | 1 | 1 | 0.56 | 0.6 |
| cold | capacitance.CLK | 3 | 5 | 1.61 | 2.4 |
| cold | capacitance.D | 3 | 5 | 1.59 | 2.3 |
| cold | capacitance.DE | 1 | 1 | 1.45 | 1.5 |
| cold | capacitance.SCD | 1 | 2 | 2.35 | 2.3 |
| cold | capacitance.SCE | 1 | 2 | 2.33 | 2.3 |
| cold | clk_to_q | 3 | 270 | 90.04 | 111.5 |
| cold | hold_rising.fall_constraint | 3 | 207 | 68.84 | 80.7 |
| cold | hold_rising.fall_constraint.DE | 1 | 80 | 79.54 | 79.5 |
| cold | hold_rising.fall_constraint.DE.vector2 | 1 | 78 | 77.64 | 77.6 |
| cold | hold_rising.fall_constraint.SCD | 1 | 74 | 74.46 | 74.5 |
| cold | hold_rising.fall_constraint.SCE | 1 | 74 | 73.70 | 73.7 |
| cold | hold_rising.fall_constraint.SCE.vector2 | 1 | 77 | 77.44 | 77.4 |
| cold | hold_rising.rise_constraint | 3 | 205 | 68.47 | 82.0 |
| cold | hold_rising.rise_constraint.DE | 1 | 72 | 71.68 | 71.7 |
| cold | hold_rising.rise_constraint.DE.vector2 | 1 | 70 | 70.18 | 70.2 |
| cold | hold_rising.rise_constraint.SCD | 1 | 71 | 71.03 | 71.0 |
| cold | hold_rising.rise_constraint.SCE | 1 | 77 | 77.20 | 77.2 |
| cold | hold_rising.rise_constraint.SCE.vector2 | 1 | 78 | 78.28 | 78.3 |
| cold | leakage | 4 | 33 | 8.27 | 19.5 |
| cold | min_pulse_width.fall_constraint | 3 | 60 | 20.17 | 22.1 |
| cold | min_pulse_width.rise_constraint | 3 | 56 | 18.79 | 24.1 |
| cold | sample | 50 | 366 | 7.33 | 10.4 |
| cold | seed_rule | 50 | 236 | 4.73 | 6.4 |
| cold | setup_rising.fall_constraint | 3 | 199 | 66.46 | 78.9 |
| cold | setup_rising.fall_constraint.DE | 1 | 76 | 75.88 | 75.9 |
| cold | setup_rising.fall_constraint.DE.vector2 | 1 | 72 | 72.26 | 72.3 |
| cold | setup_rising.fall_constraint.SCD | 1 | 71 | 71.38 | 71.4 |
| cold | setup_rising.fall_constraint.SCE | 1 | 72 | 72.23 | 72.2 |
| cold | setup_rising.fall_constraint.SCE.vector2 | 1 | 77 | 77.15 | 77.2 |
| cold | setup_rising.rise_constraint | 3 | 202 | 67.34 | 79.9 |
| cold | setup_rising.rise_constraint.DE | 1 | 86 | 85.69 | 85.7 |
| cold | setup_rising.rise_constraint.DE.vector2 | 1 | 79 | 79.41 | 79.4 |
| cold | setup_rising.rise_constraint.SCD | 1 | 79 | 78.53 | 78.5 |
| cold | setup_rising.rise_constraint.SCE | 1 | 73 | 73.44 | 73.4 |
| cold | setup_rising.rise_constraint.SCE.vector2 | 1 | 68 | 67.98 | 68.0 |
| hot | A.Y | 1 | 8 | 7.71 | 7.7 |
| hot | B.Y | 1 | 8 | 8.26 | 8.3 |
| hot | capacitance.A | 1 | 0 | 0.48 | 0.5 |
| hot | capacitance.B | 1 | 0 | 0.48 | 0.5 |
| hot | capacitance.CLK | 4 | 8 | 2.03 | 2.5 |
| hot | capacitance.D | 4 | 8 | 2.08 | 2.6 |
| hot | capacitance.DE | 1 | 2 | 1.70 | 1.7 |
| hot | capacitance.RESET_B | 1 | 2 | 2.18 | 2.2 |
| hot | capacitance.SCD | 1 | 2 | 1.62 | 1.6 |
| hot | capacitance.SCE | 1 | 2 | 1.66 | 1.7 |
| hot | clear.RESET_B | 1 | 76 | 75.57 | 75.6 |
| hot | clk_to_q | 204 | 3236 | 15.86 | 81.1 |
| hot | hold_rising.fall_constraint | 204 | 2713 | 13.30 | 57.4 |
| hot | hold_rising.fall_constraint.DE | 1 | 48 | 48.33 | 48.3 |
| hot | hold_rising.fall_constraint.DE.vector2 | 1 | 49 | 48.73 | 48.7 |
| hot | hold_rising.fall_constraint.SCD | 201 | 2622 | 13.04 | 53.8 |
| hot | hold_rising.fall_constraint.SCE | 201 | 2605 | 12.96 | 51.5 |
| hot | hold_rising.fall_constraint.SCE.vector2 | 1 | 56 | 55.55 | 55.6 |
| hot | hold_rising.rise_constraint | 204 | 2896 | 14.20 | 58.2 |
| hot | hold_rising.rise_constraint.DE | 1 | 55 | 55.34 | 55.3 |
| hot | hold_rising.rise_constraint.DE.vector2 | 1 | 51 | 50.61 | 50.6 |
| hot | hold_rising.rise_constraint.SCD | 201 | 2892 | 14.39 | 61.4 |
| hot | hold_rising.rise_constraint.SCE | 201 | 1332 | 6.63 | 54.4 |
| hot | hold_rising.rise_constraint.SCE.vector2 | 51 | 1664 | 32.64 | 57.2 |
| hot | leakage | 5 | 39 | 7.83 | 15.2 |
| hot | min_pulse_width.RESET_B.fall_constraint | 1 | 8 | 7.98 | 8.0 |
| hot | min_pulse_width.fall_constraint | 4 | 53 | 13.33 | 15.7 |
| hot | min_pulse_width.rise_constraint | 4 | 52 | 12.88 | 15.2 |
| hot | recovery_rising.rise_constraint | 1 | 56 | 56.30 | 56.3 |
| hot | removal_rising.rise_constraint | 1 | 48 | 48.38 | 48.4 |
| hot | sample | 150 | 515 | 3.43 | 9.0 |
| hot | seed_rule | 150 | 2264 | 15.10 | 33.0 |
| hot | setup_rising.fall_constraint | 204 | 2745 | 13.46 | 57.7 |
| hot | setup_rising.fall_constraint.DE | 1 | 52 | 52.29 | 52.3 |
| hot | setup_rising.fall_constraint.DE.vector2 | 1 | 48 | 48.25 | 48.2 |
| hot | setup_rising.fall_constraint.SCD | 201 | 2576 | 12.82 | 55.4 |
| hot | setup_rising.fall_constraint.SCE | 51 | 506 | 9.93 | 52.9 |
| hot | setup_rising.fall_constraint.SCE.vector2 | 201 | 2223 | 11.06 | 52.3 |
| hot | setup_rising.rise_constraint | 204 | 2984 | 14.63 | 61.2 |
| hot | setup_rising.rise_constraint.DE | 1 | 55 | 54.93 | 54.9 |
| hot | setup_rising.rise_constraint.DE.vector2 | 1 | 48 | 48.46 | 48.5 |
| hot | setup_rising.rise_constraint.SCD | 201 | 2795 | 13.91 | 57.2 |
| hot | setup_rising.rise_constraint.SCE | 51 | 1067 | 20.92 | 42.6 |
| hot | setup_rising.rise_constraint.SCE.vector2 | 201 | 1757 | 8.74 | 53.3 |

| slowest runs | seconds |
|---|---|
| cold/sky130_fd_sc_hd__edfxtp_1/clk_to_q | 111.5 |
| cold/sky130_fd_sc_hd__sdfxtp_1/clk_to_q | 102.5 |
| cold/sky130_fd_sc_hd__edfxtp_1/setup_rising.rise_constraint.DE | 85.7 |
| cold/sky130_fd_sc_hd__sdfxtp_1/hold_rising.rise_constraint | 82.0 |
| hot/sky130_fd_sc_hd__dfrtp_4/clk_to_q | 81.1 |
| cold/sky130_fd_sc_hd__sdfxtp_1/hold_rising.fall_constraint | 80.7 |
| cold/sky130_fd_sc_hd__edfxtp_1/setup_rising.rise_constraint | 79.9 |
| cold/sky130_fd_sc_hd__edfxtp_1/hold_rising.fall_constraint.DE | 79.5 |
| cold/sky130_fd_sc_hd__edfxtp_1/hold_rising.fall_constraint | 79.5 |
| cold/sky130_fd_sc_hd__edfxtp_1/setup_rising.rise_constraint.DE.vector2 | 79.4 |
