# Library build

The library was made by make reference CELLS="sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" CORNERS="hot" (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma reference -cells "sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__dfrtp_4" -full_corners "hot"), at commit 9ea95c3.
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
| wall time (s) | 5092 |
| workers | 8 |
| runs simulated | 19950 |
| runs taken from the cache | 1581 |
| ngspice time, all runs (s) | 35465 |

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
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_rise, reference: CI 0.0140564 ns (n = 50), committed 0.0160693 ns, interval 0.0128953 to 0.019237 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q cell_fall, reference: CI 0.00946992 ns (n = 50), committed 0.0107793 ns, interval 0.0086502 to 0.0129042 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q rise_transition, reference: CI 0.00173711 ns (n = 50), committed 0.0018236 ns, interval 0.00146341 to 0.00218308 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 CLK to Q fall_transition, reference: CI 0.00130667 ns (n = 50), committed 0.00143449 ns, interval 0.00115115 to 0.00171727 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q cell_fall, reference: CI 0.00966264 ns (n = 50), committed 0.00901833 ns, interval 0.00723705 to 0.0107961 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 RESET_B to Q fall_transition, reference: CI 0.00187229 ns (n = 50), committed 0.00175915 ns, interval 0.00141169 to 0.00210592 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint early: CI 0.0225316 ns (n = 25), committed 0.0258287 ns, interval 0.0185664 to 0.0330786 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 recovery_rising RESET_B rise_constraint late: CI 0.0222845 ns (n = 25), committed 0.024983 ns, interval 0.0179585 to 0.0319955 ns, pass, sample mean -0.06222 ns against nominal -0.061 ns within 0.0114096 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_rise, reference: CI 0.00889426 ns (n = 50), committed 0.00891862 ns, interval 0.00715703 to 0.0106767 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q cell_fall, reference: CI 0.00681498 ns (n = 50), committed 0.00734312 ns, interval 0.00589272 to 0.00879064 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q rise_transition, reference: CI 0.000716454 ns (n = 50), committed 0.000747047 ns, interval 0.000599492 to 0.000894309 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 CLK to Q fall_transition, reference: CI 0.000853069 ns (n = 50), committed 0.000779847 ns, interval 0.000625813 to 0.000933575 ns, pass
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
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D fall_constraint early: seed rule 0.00794507 ns (n = 30), committed 0.00916226 ns, interval 0.00681556 to 0.0115045 ns, pass, sample mean -0.2006 ns against nominal -0.201 ns within 0.00589128 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D fall_constraint late: seed rule 0.0109818 ns (n = 20), committed 0.00976598 ns, interval 0.00668641 to 0.0128417 ns, pass, sample mean -0.2006 ns against nominal -0.201 ns within 0.00589128 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D rise_constraint early: seed rule 0.0321852 ns (n = 22), committed 0.0279491 ns, interval 0.0195576 to 0.0363281 ns, pass, sample mean -0.13406 ns against nominal -0.132 ns within 0.0145551 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 hold_rising D rise_constraint late: seed rule 0.0279929 ns (n = 28), committed 0.0268153 ns, interval 0.0197007 to 0.0339168 ns, pass, sample mean -0.13406 ns against nominal -0.132 ns within 0.0145551 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D fall_constraint early: seed rule 0.0120861 ns (n = 21), committed 0.0116681 ns, interval 0.00808001 to 0.0152512 ns, pass, sample mean 0.2993 ns against nominal 0.299 ns within 0.0062962 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D fall_constraint late: seed rule 0.00866646 ns (n = 29), committed 0.0114856 ns, interval 0.00849243 to 0.0144732 ns, pass, sample mean 0.2993 ns against nominal 0.299 ns within 0.0062962 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint early: seed rule 0.0288885 ns (n = 27), committed 0.0275249 ns, interval 0.0200848 to 0.0349515 ns, pass, sample mean 0.1776 ns against nominal 0.176 ns within 0.0148079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 setup_rising D rise_constraint late: seed rule 0.0323039 ns (n = 23), committed 0.0287508 ns, interval 0.0203135 to 0.0371748 ns, pass, sample mean 0.1776 ns against nominal 0.176 ns within 0.0148079 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 removal_rising RESET_B rise_constraint early: seed rule 0.0140626 ns (n = 27), committed 0.0139492 ns, interval 0.0101787 to 0.0177129 ns, pass, sample mean 0.40132 ns against nominal 0.399 ns within 0.00849081 ns, pass
- hot sky130_fd_sc_hd__dfrtp_4 removal_rising RESET_B rise_constraint late: seed rule 0.0169588 ns (n = 23), committed 0.013732 ns, interval 0.00970218 to 0.0177555 ns, pass, sample mean 0.40132 ns against nominal 0.399 ns within 0.00849081 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D fall_constraint early: seed rule 0.0087202 ns (n = 23), committed 0.00755228 ns, interval 0.00533598 to 0.0097651 ns, pass, sample mean -0.2462 ns against nominal -0.247 ns within 0.00567673 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D fall_constraint late: seed rule 0.00878609 ns (n = 27), committed 0.00788273 ns, interval 0.00575201 to 0.0100096 ns, pass, sample mean -0.2462 ns against nominal -0.247 ns within 0.00567673 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D rise_constraint early: seed rule 0.0269594 ns (n = 24), committed 0.0261021 ns, interval 0.0186077 to 0.0335842 ns, pass, sample mean -0.20166 ns against nominal -0.204 ns within 0.0129602 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising D rise_constraint late: seed rule 0.025286 ns (n = 26), committed 0.0268119 ns, interval 0.0194232 to 0.0341876 ns, pass, sample mean -0.20166 ns against nominal -0.204 ns within 0.0129602 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D fall_constraint early: seed rule 0.0128145 ns (n = 25), committed 0.0114126 ns, interval 0.0082037 to 0.014616 ns, pass, sample mean 0.3589 ns against nominal 0.36 ns within 0.00711798 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D fall_constraint late: seed rule 0.011528 ns (n = 25), committed 0.011074 ns, interval 0.00796031 to 0.0141824 ns, pass, sample mean 0.3589 ns against nominal 0.36 ns within 0.00711798 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D rise_constraint early: seed rule 0.0264645 ns (n = 26), committed 0.0274633 ns, interval 0.019895 to 0.0350182 ns, pass, sample mean 0.26744 ns against nominal 0.27 ns within 0.013382 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising D rise_constraint late: seed rule 0.0277857 ns (n = 24), committed 0.0275826 ns, interval 0.0196631 to 0.0354891 ns, pass, sample mean 0.26744 ns against nominal 0.27 ns within 0.013382 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD fall_constraint early: seed rule 0.00687881 ns (n = 22), committed 0.00726426 ns, interval 0.00508323 to 0.00944206 ns, pass, sample mean -0.2592 ns against nominal -0.261 ns within 0.00468465 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD fall_constraint late: seed rule 0.00598863 ns (n = 28), committed 0.0071697 ns, interval 0.00526744 to 0.00906846 ns, pass, sample mean -0.2592 ns against nominal -0.261 ns within 0.00468465 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD rise_constraint early: seed rule 0.0311427 ns (n = 23), committed 0.0288062 ns, interval 0.0203527 to 0.0372464 ns, pass, sample mean -0.2291 ns against nominal -0.224 ns within 0.0144909 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCD rise_constraint late: seed rule 0.0285114 ns (n = 27), committed 0.0284365 ns, interval 0.02075 to 0.0361091 ns, pass, sample mean -0.2291 ns against nominal -0.224 ns within 0.0144909 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD fall_constraint early: seed rule 0.0105692 ns (n = 24), committed 0.0129266 ns, interval 0.00921511 to 0.016632 ns, pass, sample mean 0.39174 ns against nominal 0.394 ns within 0.0062199 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD fall_constraint late: seed rule 0.00954635 ns (n = 26), committed 0.0123106 ns, interval 0.00891808 to 0.0156971 ns, pass, sample mean 0.39174 ns against nominal 0.394 ns within 0.0062199 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD rise_constraint early: seed rule 0.0312051 ns (n = 26), committed 0.0293994 ns, interval 0.0212976 to 0.0374869 ns, pass, sample mean 0.29346 ns against nominal 0.289 ns within 0.0153137 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCD rise_constraint late: seed rule 0.0322413 ns (n = 24), committed 0.0299163 ns, interval 0.0213267 to 0.0384917 ns, pass, sample mean 0.29346 ns against nominal 0.289 ns within 0.0153137 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint early: seed rule 0.00555475 ns (n = 26), committed 0.00741662 ns, interval 0.00537277 to 0.00945687 ns, pass, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE fall_constraint late: seed rule 0.00589583 ns (n = 24), committed 0.00741885 ns, interval 0.00528875 to 0.00954545 ns, pass, sample mean -0.22768 ns against nominal -0.228 ns within 0.0044022 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint early: seed rule 0.0262858 ns (n = 25), committed 0.0272278 ns, interval 0.0195721 to 0.0348704 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 hold_rising SCE rise_constraint late: seed rule 0.0247634 ns (n = 25), committed 0.0255653 ns, interval 0.0183771 to 0.0327413 ns, pass, sample mean -0.2208 ns against nominal -0.219 ns within 0.0127229 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint early: seed rule 0.0134364 ns (n = 25), committed 0.0127939 ns, interval 0.00919662 to 0.016385 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE fall_constraint late: seed rule 0.0145055 ns (n = 25), committed 0.0133532 ns, interval 0.00959866 to 0.0171013 ns, pass, sample mean 0.36316 ns against nominal 0.364 ns within 0.00787087 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint early: seed rule 0.0329022 ns (n = 24), committed 0.0277505 ns, interval 0.0197828 to 0.0357051 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass
- hot sky130_fd_sc_hd__sdfxtp_1 setup_rising SCE rise_constraint late: seed rule 0.0324203 ns (n = 26), committed 0.0271542 ns, interval 0.0196711 to 0.0346241 ns, pass, sample mean 0.32892 ns against nominal 0.33 ns within 0.015711 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint early: seed rule 0.0637863 ns (n = 21), committed 0.0520607 ns, interval 0.0360514 to 0.0680479 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 hold_rising D fall_constraint late: seed rule 0.0471579 ns (n = 29), committed 0.0522975 ns, interval 0.0386687 to 0.0659008 ns, pass, sample mean -1.25728 ns against nominal -1.264 ns within 0.024971 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint early: seed rule 0.048283 ns (n = 30), committed 0.054104 ns, interval 0.0402465 to 0.0679351 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass
- cold sky130_fd_sc_hd__dfxtp_1 setup_rising D fall_constraint late: seed rule 0.0685777 ns (n = 20), committed 0.0554921 ns, interval 0.0379934 to 0.0729688 ns, pass, sample mean 1.68418 ns against nominal 1.692 ns within 0.0260123 ns, pass

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| hot | clear.RESET_B.reference | 850 | 757 | 0.89 | 1.5 |
| hot | clk_to_q.reference | 1850 | 1165 | 0.63 | 1.1 |
| hot | hold_rising.fall_constraint.SCD.reference | 1000 | 1675 | 1.67 | 4.4 |
| hot | hold_rising.fall_constraint.SCE.reference | 1000 | 1652 | 1.65 | 4.1 |
| hot | hold_rising.fall_constraint.reference | 1850 | 3158 | 1.71 | 4.4 |
| hot | hold_rising.rise_constraint.SCD.reference | 1000 | 2449 | 2.45 | 4.7 |
| hot | hold_rising.rise_constraint.SCE.reference | 1000 | 2273 | 2.27 | 4.9 |
| hot | hold_rising.rise_constraint.reference | 1850 | 4397 | 2.38 | 5.6 |
| hot | recovery_rising.rise_constraint.reference | 850 | 1295 | 1.52 | 3.2 |
| hot | removal_rising.rise_constraint.reference | 850 | 1817 | 2.14 | 4.3 |
| hot | sample | 50 | 130 | 2.60 | 3.7 |
| hot | seed_rule | 100 | 1494 | 14.94 | 26.3 |
| hot | setup_rising.fall_constraint.SCD.reference | 1000 | 1747 | 1.75 | 4.4 |
| hot | setup_rising.fall_constraint.SCE.vector2.reference | 1000 | 1625 | 1.63 | 3.4 |
| hot | setup_rising.fall_constraint.reference | 1850 | 3082 | 1.67 | 4.3 |
| hot | setup_rising.rise_constraint.SCD.reference | 1000 | 1691 | 1.69 | 3.4 |
| hot | setup_rising.rise_constraint.SCE.vector2.reference | 1000 | 1913 | 1.91 | 4.3 |
| hot | setup_rising.rise_constraint.reference | 1850 | 3145 | 1.70 | 3.9 |

| slowest runs | seconds |
|---|---|
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0008/seed_rule | 26.3 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0015/seed_rule | 26.1 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0022/seed_rule | 25.6 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0042/seed_rule | 25.2 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0020/seed_rule | 25.0 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0039/seed_rule | 23.9 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0016/seed_rule | 23.1 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0021/seed_rule | 22.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0045/seed_rule | 22.8 |
| hot/sky130_fd_sc_hd__sdfxtp_1/ci/0040/seed_rule | 22.7 |
