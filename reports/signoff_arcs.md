# Arcs figures of signoff

Made by `make signoff-report (signoff run signoff/dicorel.toml, then bin/dicorel scripts/signoff_figures.tcl)` from `build/signoff/dicorel-ci/report.json`, whose verdict was OPEN.
signoff simulates each table at one grid point and at one point between
grid points. The error is the table's value less ngspice's.

| corner | grid point, worst | between points, worst | kit median, delay and slew | kit median, constraints |
|---|---|---|---|---|
| hot | 2.18% (1.20 ps) | -3.73% (-12.07 ps) | 4.88% | 8.95% |
| cold | -0.45% (-8.33 ps) | -3.78% (-22.19 ps) | 7.36% | 11.43% |

| cell | corner | figure | arc | edge | point | table (ps) | ngspice (ps) | error (%) | error (ps) | status |
|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hot | delay | CLK-Q | fall | grid | 369.91 | 369.90 | 0.01 | 0.02 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | slew | CLK-Q | fall | grid | 23.71 | 23.61 | 0.43 | 0.10 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | delay | CLK-Q | fall | between | 479.59 | 486.54 | -1.43 | -6.96 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | slew | CLK-Q | fall | between | 46.65 | 46.42 | 0.50 | 0.23 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | delay | CLK-Q | rise | grid | 274.96 | 274.97 | -0.00 | -0.00 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | slew | CLK-Q | rise | grid | 26.50 | 26.57 | -0.24 | -0.06 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | delay | CLK-Q | rise | between | 316.81 | 317.13 | -0.10 | -0.33 | pass |
| sky130_fd_sc_hd__dfxtp_1 | hot | slew | CLK-Q | rise | between | 79.94 | 79.45 | 0.61 | 0.48 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | delay | CLK-Q | fall | grid | 2215.38 | 2216.83 | -0.07 | -1.45 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | slew | CLK-Q | fall | grid | 1388.33 | 1391.85 | -0.25 | -3.52 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | delay | CLK-Q | fall | between | 636.60 | 637.04 | -0.07 | -0.44 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | slew | CLK-Q | fall | between | 38.52 | 38.61 | -0.24 | -0.09 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | delay | CLK-Q | rise | grid | 947.65 | 948.82 | -0.12 | -1.17 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | slew | CLK-Q | rise | grid | 649.36 | 650.80 | -0.22 | -1.44 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | delay | CLK-Q | rise | between | 1024.78 | 1038.76 | -1.35 | -13.98 | pass |
| sky130_fd_sc_hd__dfxtp_1 | cold | slew | CLK-Q | rise | between | 177.64 | 177.88 | -0.13 | -0.24 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | CLK-Q | fall | grid | 538.40 | 538.42 | -0.00 | -0.01 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | CLK-Q | fall | grid | 52.95 | 53.08 | -0.23 | -0.12 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | CLK-Q | fall | between | 965.57 | 972.56 | -0.72 | -6.99 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | CLK-Q | fall | between | 494.83 | 491.72 | 0.63 | 3.11 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | CLK-Q | rise | grid | 515.43 | 515.50 | -0.01 | -0.07 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | CLK-Q | rise | grid | 42.53 | 42.61 | -0.18 | -0.08 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | CLK-Q | rise | between | 489.22 | 493.73 | -0.91 | -4.50 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | CLK-Q | rise | between | 44.65 | 44.74 | -0.19 | -0.09 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | RESET_B-Q | fall | grid | 313.44 | 311.75 | 0.54 | 1.69 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | RESET_B-Q | fall | grid | 56.10 | 54.91 | 2.18 | 1.20 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | delay | RESET_B-Q | fall | between | 460.78 | 467.01 | -1.33 | -6.23 | pass |
| sky130_fd_sc_hd__dfrtp_4 | hot | slew | RESET_B-Q | fall | between | 192.68 | 186.09 | 3.54 | 6.59 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | A-Y | fall | grid | 367.86 | 367.56 | 0.08 | 0.30 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | A-Y | fall | grid | 313.21 | 314.40 | -0.38 | -1.18 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | A-Y | fall | between | 362.03 | 361.94 | 0.03 | 0.09 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | A-Y | fall | between | 393.05 | 390.27 | 0.71 | 2.78 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | A-Y | rise | grid | 92.05 | 92.05 | 0.00 | 0.00 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | A-Y | rise | grid | 66.47 | 66.74 | -0.41 | -0.27 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | A-Y | rise | between | 311.71 | 323.78 | -3.73 | -12.07 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | A-Y | rise | between | 238.78 | 237.23 | 0.66 | 1.55 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | B-Y | fall | grid | 209.49 | 209.64 | -0.07 | -0.15 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | B-Y | fall | grid | 221.04 | 221.28 | -0.11 | -0.24 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | B-Y | fall | between | 94.66 | 98.31 | -3.71 | -3.65 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | B-Y | fall | between | 89.24 | 90.73 | -1.65 | -1.49 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | B-Y | rise | grid | 478.65 | 479.44 | -0.16 | -0.79 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | B-Y | rise | grid | 663.22 | 664.29 | -0.16 | -1.07 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | delay | B-Y | rise | between | 347.73 | 348.24 | -0.14 | -0.50 | pass |
| sky130_fd_sc_hd__nand2_1 | hot | slew | B-Y | rise | between | 464.79 | 465.48 | -0.15 | -0.70 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | A-Y | fall | grid | 139.87 | 139.72 | 0.11 | 0.15 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | A-Y | fall | grid | 78.69 | 78.55 | 0.17 | 0.14 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | A-Y | fall | between | 185.01 | 185.65 | -0.35 | -0.64 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | A-Y | fall | between | 220.36 | 220.56 | -0.09 | -0.20 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | A-Y | rise | grid | 1429.70 | 1433.09 | -0.24 | -3.39 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | A-Y | rise | grid | 1856.99 | 1865.31 | -0.45 | -8.33 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | A-Y | rise | between | 1819.37 | 1873.10 | -2.87 | -53.73 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | A-Y | rise | between | 565.24 | 587.43 | -3.78 | -22.19 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | B-Y | fall | grid | 2176.40 | 2179.34 | -0.13 | -2.94 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | B-Y | fall | grid | 2478.09 | 2485.47 | -0.30 | -7.39 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | B-Y | fall | between | 230.99 | 239.03 | -3.36 | -8.04 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | B-Y | fall | between | 121.53 | 121.99 | -0.37 | -0.46 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | B-Y | rise | grid | 1402.22 | 1404.17 | -0.14 | -1.95 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | B-Y | rise | grid | 1870.05 | 1872.85 | -0.15 | -2.81 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | delay | B-Y | rise | between | 1655.25 | 1689.58 | -2.03 | -34.33 | pass |
| sky130_fd_sc_hd__nand2_1 | cold | slew | B-Y | rise | between | 442.41 | 454.71 | -2.70 | -12.30 | pass |

Other items of the arcs check, as signoff words them:

| item | status | signoff's text |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1/hot/leakage/mean | pass | the cell's figure is 99.45 pW, and its states' are 91.49 to 106.6 pW |
| sky130_fd_sc_hd__dfxtp_1/hot/capacitance/CLK | pass | capacitance is 1.73 fF; charge over swing in ngspice is 2.077 to 2.078 fF |
| sky130_fd_sc_hd__dfxtp_1/hot/capacitance/D | pass | capacitance is 1.665 fF; charge over swing in ngspice is 1.854 to 1.855 fF |
| sky130_fd_sc_hd__dfxtp_1/hot/leakage/CLK&!D&!Q | pass | Liberty gives 91.49 pW; all sources in ngspice give 135.7 pW at the configured gmin and 91.53 pW at 1e-15 |
| sky130_fd_sc_hd__dfxtp_1/hot/leakage/!CLK&D&!Q | pass | Liberty gives 106.6 pW; all sources in ngspice give 150.6 pW at the configured gmin and 106.6 pW at 1e-15 |
| sky130_fd_sc_hd__dfxtp_1/hot/leakage/!CLK&!D&!Q | pass | Liberty gives 94.28 pW; all sources in ngspice give 138.4 pW at the configured gmin and 94.32 pW at 1e-15 |
| sky130_fd_sc_hd__dfxtp_1/hot/pulse/CLK-CLK/fall | pass | the table gives 223 ps at slews CLK 10 ps; the cell works at 234.2 ps and is disturbed at 156.1 ps |
| sky130_fd_sc_hd__dfxtp_1/hot/pulse/CLK-CLK/rise | pass | the table gives 161 ps at slews CLK 10 ps; the cell works at 169.5 ps and is disturbed at 112.7 ps |
| sky130_fd_sc_hd__dfxtp_1/hot/setup/CLK-D/fall | pass | the table gives 302 ps at slews CLK 10 ps, D 500 ps; the cell works at 317.1 ps and is disturbed at 211.4 ps |
| sky130_fd_sc_hd__dfxtp_1/hot/setup/CLK-D/rise | pass | the table gives 174 ps at slews CLK 10 ps, D 500 ps; the cell works at 182.7 ps and is disturbed at 121.8 ps |
| sky130_fd_sc_hd__dfxtp_1/hot/hold/CLK-D/fall | pass | the table gives -209 ps at slews CLK 10 ps, D 500 ps; the cell works at -198.6 ps and is disturbed at -271.7 ps |
| sky130_fd_sc_hd__dfxtp_1/hot/hold/CLK-D/rise | pass | the table gives -118 ps at slews CLK 10 ps, D 500 ps; the cell works at -109.5 ps and is disturbed at -159.7 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/leakage/mean | pass | the cell's figure is 3.093 pW, and its states' are 1.895 to 4.292 pW |
| sky130_fd_sc_hd__dfxtp_1/cold/capacitance/CLK | pass | capacitance is 1.53 fF; charge over swing in ngspice is 1.909 to 1.91 fF |
| sky130_fd_sc_hd__dfxtp_1/cold/capacitance/D | pass | capacitance is 1.53 fF; charge over swing in ngspice is 1.732 to 1.733 fF |
| sky130_fd_sc_hd__dfxtp_1/cold/leakage/CLK&!D&Q | pass | Liberty gives 1.895 pW; all sources in ngspice give 35.44 pW at the configured gmin and 1.924 pW at 1e-15 |
| sky130_fd_sc_hd__dfxtp_1/cold/leakage/CLK&D&!Q | pass | Liberty gives 4.292 pW; all sources in ngspice give 38.16 pW at the configured gmin and 4.323 pW at 1e-15 |
| sky130_fd_sc_hd__dfxtp_1/cold/pulse/CLK-CLK/fall | pass | the table gives 505 ps at slews CLK 10 ps; the cell works at 530.2 ps and is disturbed at 353.5 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/pulse/CLK-CLK/rise | pass | the table gives 314 ps at slews CLK 10 ps; the cell works at 330.6 ps and is disturbed at 219.8 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/setup/CLK-D/fall | pass | the table gives -436 ps at slews CLK 2500 ps, D 10 ps; the cell works at -414.2 ps and is disturbed at -644.3 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/setup/CLK-D/rise | pass | the table gives 863 ps at slews CLK 10 ps, D 2500 ps; the cell works at 906.1 ps and is disturbed at 604.1 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/hold/CLK-D/fall | pass | the table gives -1264 ps at slews CLK 10 ps, D 2500 ps; the cell works at -1201 ps and is disturbed at -1643 ps |
| sky130_fd_sc_hd__dfxtp_1/cold/hold/CLK-D/rise | pass | the table gives 348 ps at slews CLK 2500 ps, D 10 ps; the cell works at 365.4 ps and is disturbed at 139.7 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/leakage/mean | pass | the cell's figure is 132.7 pW, and its states' are 113 to 153 pW |
| sky130_fd_sc_hd__dfrtp_4/hot/capacitance/CLK | pass | capacitance is 1.746 fF; charge over swing in ngspice is 2.111 to 2.112 fF |
| sky130_fd_sc_hd__dfrtp_4/hot/capacitance/D | pass | capacitance is 1.96 fF; charge over swing in ngspice is 2.177 fF |
| sky130_fd_sc_hd__dfrtp_4/hot/capacitance/RESET_B | pass | capacitance is 3.793 fF; charge over swing in ngspice is 3.814 to 3.982 fF |
| sky130_fd_sc_hd__dfrtp_4/hot/leakage/!RESET_B&CLK&!D&!Q | pass | Liberty gives 113 pW; all sources in ngspice give 167.3 pW at the configured gmin and 113.1 pW at 1e-15 |
| sky130_fd_sc_hd__dfrtp_4/hot/leakage/RESET_B&CLK&!D&Q | pass | Liberty gives 153 pW; all sources in ngspice give 212.6 pW at the configured gmin and 153.1 pW at 1e-15 |
| sky130_fd_sc_hd__dfrtp_4/hot/leakage/RESET_B&CLK&!D&!Q | pass | Liberty gives 120.3 pW; all sources in ngspice give 174.2 pW at the configured gmin and 120.3 pW at 1e-15 |
| sky130_fd_sc_hd__dfrtp_4/hot/pulse/CLK-CLK/fall | pass | the table gives 224 ps at slews CLK 10 ps; the cell works at 237.7 ps and is disturbed at 156.8 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/pulse/CLK-CLK/rise | pass | the table gives 206 ps at slews CLK 10 ps; the cell works at 219.7 ps and is disturbed at 144.2 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/setup/CLK-D/fall | pass | the table gives 299 ps at slews CLK 10 ps, D 500 ps; the cell works at 313.9 ps and is disturbed at 209.3 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/setup/CLK-D/rise | pass | the table gives 176 ps at slews CLK 10 ps, D 500 ps; the cell works at 189.7 ps and is disturbed at 123.2 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/hold/CLK-D/fall | pass | the table gives -201 ps at slews CLK 10 ps, D 500 ps; the cell works at -187.3 ps and is disturbed at -261.3 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/hold/CLK-D/rise | pass | the table gives -132 ps at slews CLK 10 ps, D 500 ps; the cell works at -118.3 ps and is disturbed at -177.8 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/recovery/CLK-RESET_B/rise | pass | the table gives -334 ps at slews CLK 500 ps, RESET_B 10 ps; the cell works at -317.3 ps and is disturbed at -434.2 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/removal/CLK-RESET_B/rise | pass | the table gives 399 ps at slews CLK 10 ps, RESET_B 500 ps; the cell works at 419 ps and is disturbed at 279.3 ps |
| sky130_fd_sc_hd__dfrtp_4/hot/pulse/RESET_B-RESET_B/fall | pass | the table gives 321 ps at slews RESET_B 10 ps; the cell works at 337.1 ps and is disturbed at 224.7 ps |
| sky130_fd_sc_hd__nand2_1/hot/leakage/mean | pass | the cell's figure is 16.32 pW, and its states' are 5.081 to 26.86 pW |
| sky130_fd_sc_hd__nand2_1/hot/capacitance/A | pass | capacitance is 2.38 fF; charge over swing in ngspice is 1.819 to 2.549 fF |
| sky130_fd_sc_hd__nand2_1/hot/capacitance/B | pass | capacitance is 2.323 fF; charge over swing in ngspice is 2.22 to 2.499 fF |
| sky130_fd_sc_hd__nand2_1/hot/leakage/!A&!B | pass | Liberty gives 5.081 pW; all sources in ngspice give 8.497 pW at the configured gmin and 5.084 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/hot/leakage/A&B | pass | Liberty gives 26.86 pW; all sources in ngspice give 33.34 pW at the configured gmin and 26.86 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/cold/leakage/mean | pass | the cell's figure is 0.1981 pW, and its states' are 0.0003886 to 0.7906 pW |
| sky130_fd_sc_hd__nand2_1/cold/capacitance/A | pass | capacitance is 1.994 fF; charge over swing in ngspice is 1.65 to 2.303 fF |
| sky130_fd_sc_hd__nand2_1/cold/capacitance/B | pass | capacitance is 2.017 fF; charge over swing in ngspice is 1.983 to 2.23 fF |
| sky130_fd_sc_hd__nand2_1/cold/leakage/!A&!B | fail | Liberty gives 0.0003886 pW; all sources in ngspice give 2.56 pW at the configured gmin and 0.00264 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/cold/leakage/A&B | pass | Liberty gives 0.7906 pW; all sources in ngspice give 5.91 pW at the configured gmin and 0.7951 pW at 1e-15 |
