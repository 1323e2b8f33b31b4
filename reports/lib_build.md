# Library build

The library was made by make reference CELLS="sky130_fd_sc_hd__dfxtp_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma reference -cells "sky130_fd_sc_hd__dfxtp_1"), at commit f5839ab with uncommitted changes.
Corners hot, cold, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.
Every built cell's nominal tables come from this build.

| cell | statistics made by | LVF |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__dfxtp_1" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfxtp_1"), at commit 2a20534 | written at hot, written at cold |
| sky130_fd_sc_hd__nand2_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |
| sky130_fd_sc_hd__dfrtp_4 | made by make lib CELLS="sky130_fd_sc_hd__dfrtp_4" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__dfrtp_4"), at commit d3a08c0 with uncommitted changes | left out at hot, where its fingerprint differs, not written at cold, where the cell is left out (dicorel::left_out) |
| sky130_fd_sc_hd__sdfxtp_1 | made by make lib CELLS="sky130_fd_sc_hd__sdfxtp_1" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full -cells "sky130_fd_sc_hd__sdfxtp_1" -full_corners "hot"), at commit 93c3d10 | written at hot with 1 arc left out by listed misses, nominal tables only at cold, where no full build has landed |
| sky130_fd_sc_hd__edfxtp_1 | none | none, as the cell is not listed in dicorel::lvf_corners; nominal tables only |

| figure | value |
|---|---|
| wall time (s) | 2878 |
| workers | 5 |
| runs simulated | 7816 |
| runs taken from the cache | 2615 |
| ngspice time, all runs (s) | 12963 |

Runs taken from the cache are not timed again, so the times below are those of the runs simulated.

CI figures and make lib's seed rule:

- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, reference: CI 0.0103859 ns (n = 50), committed 0.00901915 ns, interval 0.00723771 to 0.0107971 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, reference: CI 0.00768718 ns (n = 50), committed 0.00717863 ns, interval 0.00576072 to 0.00859372 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, reference: CI 0.000870953 ns (n = 50), committed 0.000760707 ns, interval 0.000610454 to 0.000910662 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, reference: CI 0.000868563 ns (n = 50), committed 0.000784648 ns, interval 0.000629666 to 0.000939322 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, off_grid: CI 0.0111443 ns (n = 50), committed 0.00971222 ns, interval 0.00779388 to 0.0116267 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, off_grid: CI 0.00839107 ns (n = 50), committed 0.00800117 ns, interval 0.0064208 to 0.0095784 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, off_grid: CI 0.00128886 ns (n = 50), committed 0.00115785 ns, interval 0.000929152 to 0.00138609 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, off_grid: CI 0.00131002 ns (n = 50), committed 0.0011986 ns, interval 0.000961852 to 0.00143487 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint early: CI 0.0319094 ns (n = 24), committed 0.0271849 ns, interval 0.0193796 to 0.0349774 ns, pass, sample mean 0.1736 ns against nominal 0.174 ns within 0.0151916 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint late: CI 0.0309536 ns (n = 26), committed 0.0277086 ns, interval 0.0200727 to 0.035331 ns, pass, sample mean 0.1736 ns against nominal 0.174 ns within 0.0151916 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint early: CI 0.029715 ns (n = 26), committed 0.0270558 ns, interval 0.0195998 to 0.0344986 ns, pass, sample mean -0.11802 ns against nominal -0.118 ns within 0.0146557 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint late: CI 0.030593 ns (n = 24), committed 0.025957 ns, interval 0.0185042 to 0.0333975 ns, pass, sample mean -0.11802 ns against nominal -0.118 ns within 0.0146557 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_rise, reference: CI 0.00889426 ns (n = 50), committed 0.00859538 ns, interval 0.00689764 to 0.0102898 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_fall, reference: CI 0.00681498 ns (n = 50), committed 0.00671706 ns, interval 0.00539032 to 0.00804117 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q rise_transition, reference: CI 0.000716454 ns (n = 50), committed 0.000784091 ns, interval 0.000629219 to 0.000938656 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q fall_transition, reference: CI 0.000853069 ns (n = 50), committed 0.000775324 ns, interval 0.000622184 to 0.00092816 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, reference: CI 0.0278215 ns (n = 50), committed 0.0237488 ns, interval 0.019058 to 0.0284303 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, reference: CI 0.0200299 ns (n = 50), committed 0.0189755 ns, interval 0.0152275 to 0.0227161 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, reference: CI 0.00494653 ns (n = 50), committed 0.00439812 ns, interval 0.00352941 to 0.0052651 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, reference: CI 0.00139656 ns (n = 50), committed 0.00136442 ns, interval 0.00109492 to 0.00163338 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_rise, off_grid: CI 0.02967 ns (n = 50), committed 0.0251659 ns, interval 0.0201952 to 0.0301267 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q cell_fall, off_grid: CI 0.0211806 ns (n = 50), committed 0.0202273 ns, interval 0.0162321 to 0.0242146 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q rise_transition, off_grid: CI 0.00748969 ns (n = 50), committed 0.0066713 ns, interval 0.0053536 to 0.00798639 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 CLK to Q fall_transition, off_grid: CI 0.0021528 ns (n = 50), committed 0.00211183 ns, interval 0.00169471 to 0.00252813 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint early: CI 0.176818 ns (n = 24), committed 0.150939 ns, interval 0.107601 to 0.194205 ns, pass, sample mean 0.85812 ns against nominal 0.863 ns within 0.0742733 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D rise_constraint late: CI 0.167672 ns (n = 26), committed 0.151032 ns, interval 0.109411 to 0.19258 ns, pass, sample mean 0.85812 ns against nominal 0.863 ns within 0.0742733 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint early: CI 0.166052 ns (n = 26), committed 0.150619 ns, interval 0.109112 to 0.192053 ns, pass, sample mean -0.68314 ns against nominal -0.688 ns within 0.0738515 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D rise_constraint late: CI 0.176445 ns (n = 24), committed 0.149207 ns, interval 0.106367 to 0.191977 ns, pass, sample mean -0.68314 ns against nominal -0.688 ns within 0.0738515 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.00988037 ns (n = 22), committed 0.00816334 ns, interval 0.00571237 to 0.0106107 ns, pass, sample mean -0.20838 ns against nominal -0.209 ns within 0.00569755 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.00786865 ns (n = 28), committed 0.00848969 ns, interval 0.00623721 to 0.010738 ns, pass, sample mean -0.20838 ns against nominal -0.209 ns within 0.00569755 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.0114743 ns (n = 27), committed 0.0107777 ns, interval 0.00786446 to 0.0136857 ns, pass, sample mean 0.30146 ns against nominal 0.302 ns within 0.00698855 ns, pass
- hot sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0123422 ns (n = 23), committed 0.0108841 ns, interval 0.00769003 to 0.0140731 ns, pass, sample mean 0.30146 ns against nominal 0.302 ns within 0.00698855 ns, pass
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
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.0637863 ns (n = 21), committed 0.0520607 ns, interval 0.0360514 to 0.0680479 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.0471579 ns (n = 29), committed 0.0522975 ns, interval 0.0386687 to 0.0659008 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.048283 ns (n = 30), committed 0.054104 ns, interval 0.0402465 to 0.0679351 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0685777 ns (n = 20), committed 0.0554921 ns, interval 0.0379934 to 0.0729688 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4: statistics made under fingerprint 61db05c24876d93b4bcf2b580d38e8be90fcbc8da64a42443ea0f5a07f622b67, the tree gives 60f46a216c9b4e909217d79089f40175fb5c9fa6569b6bc2aa70ecb8839e380a; sigma left out and not judged

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| cold | clk_to_q.reference | 503 | 593 | 1.18 | 1.9 |
| cold | hold_rising.fall_constraint.reference | 503 | 756 | 1.50 | 3.2 |
| cold | hold_rising.rise_constraint.reference | 504 | 1212 | 2.40 | 4.8 |
| cold | sample | 50 | 229 | 4.59 | 7.6 |
| cold | seed_rule | 50 | 136 | 2.73 | 3.8 |
| cold | setup_rising.fall_constraint.reference | 503 | 975 | 1.94 | 4.2 |
| cold | setup_rising.rise_constraint.reference | 503 | 894 | 1.78 | 3.5 |
| hot | clk_to_q.reference | 1000 | 1210 | 1.21 | 1.9 |
| hot | hold_rising.fall_constraint.reference | 1000 | 1307 | 1.31 | 3.1 |
| hot | hold_rising.rise_constraint.reference | 1000 | 1789 | 1.79 | 4.2 |
| hot | sample | 100 | 194 | 1.94 | 4.4 |
| hot | seed_rule | 100 | 948 | 9.48 | 21.9 |
| hot | setup_rising.fall_constraint.reference | 1000 | 1297 | 1.30 | 3.4 |
| hot | setup_rising.rise_constraint.reference | 1000 | 1423 | 1.42 | 3.1 |

| slowest runs | seconds |
|---|---|
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0020/seed_rule | 21.9 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0001/seed_rule | 21.7 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0039/seed_rule | 19.6 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0015/seed_rule | 18.7 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0011/seed_rule | 18.4 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0003/seed_rule | 18.1 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0048/seed_rule | 18.1 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0005/seed_rule | 17.9 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0008/seed_rule | 17.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0016/seed_rule | 17.7 |
