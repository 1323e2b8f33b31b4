# Arcs figures of signoff

Made by `make signoff-report (signoff run signoff/dicorel.toml, then bin/dicorel scripts/signoff_figures.tcl)` from `build/signoff/dicorel-ci/report.json`, whose verdict was OPEN.
signoff simulates each table at one grid point and at one point between
grid points. The error is the table's value less ngspice's.

| corner | grid point, worst | between points, worst | kit median, delay and slew | kit median, constraints |
|---|---|---|---|---|
| hot | 2.18% (1.20 ps) | -3.73% (-12.07 ps) | 4.55% | 12.13% |
| cold | -0.83% (-13.49 ps) | -3.78% (-22.19 ps) | 7.44% | 14.51% |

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
| sky130_fd_sc_hd__sdfxtp_1 | hot | delay | CLK-Q | fall | grid | 369.09 | 369.16 | -0.02 | -0.07 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | slew | CLK-Q | fall | grid | 23.54 | 23.41 | 0.56 | 0.13 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | delay | CLK-Q | fall | between | 481.48 | 481.80 | -0.07 | -0.33 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | slew | CLK-Q | fall | between | 221.99 | 221.68 | 0.14 | 0.31 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | delay | CLK-Q | rise | grid | 1510.32 | 1514.31 | -0.26 | -3.99 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | slew | CLK-Q | rise | grid | 1685.03 | 1690.79 | -0.34 | -5.76 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | delay | CLK-Q | rise | between | 299.98 | 300.24 | -0.09 | -0.26 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | hot | slew | CLK-Q | rise | between | 29.79 | 29.77 | 0.08 | 0.02 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | delay | CLK-Q | fall | grid | 1617.64 | 1631.13 | -0.83 | -13.49 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | slew | CLK-Q | fall | grid | 1384.22 | 1388.57 | -0.31 | -4.35 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | delay | CLK-Q | fall | between | 734.86 | 742.56 | -1.04 | -7.70 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | slew | CLK-Q | fall | between | 28.72 | 28.80 | -0.28 | -0.08 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | delay | CLK-Q | rise | grid | 645.54 | 644.87 | 0.10 | 0.67 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | slew | CLK-Q | rise | grid | 106.97 | 107.12 | -0.14 | -0.15 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | delay | CLK-Q | rise | between | 1549.16 | 1556.59 | -0.48 | -7.44 | pass |
| sky130_fd_sc_hd__sdfxtp_1 | cold | slew | CLK-Q | rise | between | 1217.47 | 1221.80 | -0.35 | -4.32 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | delay | CLK-Q | fall | grid | 545.24 | 545.60 | -0.06 | -0.35 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | slew | CLK-Q | fall | grid | 195.38 | 195.52 | -0.08 | -0.15 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | delay | CLK-Q | fall | between | 496.33 | 503.06 | -1.34 | -6.73 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | slew | CLK-Q | fall | between | 101.18 | 102.11 | -0.92 | -0.94 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | delay | CLK-Q | rise | grid | 386.71 | 386.81 | -0.03 | -0.11 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | slew | CLK-Q | rise | grid | 34.49 | 34.63 | -0.41 | -0.14 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | delay | CLK-Q | rise | between | 1272.36 | 1279.86 | -0.59 | -7.50 | pass |
| sky130_fd_sc_hd__edfxtp_1 | hot | slew | CLK-Q | rise | between | 1226.59 | 1230.20 | -0.29 | -3.61 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | delay | CLK-Q | fall | grid | 682.88 | 686.26 | -0.49 | -3.37 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | slew | CLK-Q | fall | grid | 95.40 | 95.66 | -0.27 | -0.26 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | delay | CLK-Q | fall | between | 1110.94 | 1123.87 | -1.15 | -12.93 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | slew | CLK-Q | fall | between | 434.85 | 431.37 | 0.81 | 3.47 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | delay | CLK-Q | rise | grid | 1361.89 | 1361.92 | -0.00 | -0.03 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | slew | CLK-Q | rise | grid | 266.23 | 266.38 | -0.05 | -0.14 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | delay | CLK-Q | rise | between | 616.65 | 617.17 | -0.09 | -0.52 | pass |
| sky130_fd_sc_hd__edfxtp_1 | cold | slew | CLK-Q | rise | between | 61.18 | 61.41 | -0.37 | -0.23 | pass |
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
| sky130_fd_sc_hd__sdfxtp_1/hot/leakage/mean | pass | the cell's figure is 119.5 pW, and its states' are 101.2 to 135 pW |
| sky130_fd_sc_hd__sdfxtp_1/hot/capacitance/CLK | pass | capacitance is 1.726 fF; charge over swing in ngspice is 2.078 fF |
| sky130_fd_sc_hd__sdfxtp_1/hot/capacitance/D | pass | capacitance is 1.552 fF; charge over swing in ngspice is 1.394 to 1.839 fF |
| sky130_fd_sc_hd__sdfxtp_1/hot/capacitance/SCD | pass | capacitance is 1.743 fF; charge over swing in ngspice is 1.724 to 2.008 fF |
| sky130_fd_sc_hd__sdfxtp_1/hot/capacitance/SCE | pass | capacitance is 3.671 fF; charge over swing in ngspice is 3.594 to 4.074 fF |
| sky130_fd_sc_hd__sdfxtp_1/hot/leakage/CLK&!D&!SCD&!SCE&!Q | pass | Liberty gives 101.2 pW; all sources in ngspice give 152 pW at the configured gmin and 101.3 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/hot/leakage/!CLK&!D&SCD&SCE&!Q | pass | Liberty gives 135 pW; all sources in ngspice give 196 pW at the configured gmin and 135.1 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/hot/leakage/!CLK&D&!SCD&SCE&!Q | pass | Liberty gives 115.3 pW; all sources in ngspice give 176.3 pW at the configured gmin and 115.4 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/hot/pulse/CLK-CLK/fall | pass | the table gives 245 ps at slews CLK 10 ps; the cell works at 257.2 ps and is disturbed at 171.5 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/pulse/CLK-CLK/rise | pass | the table gives 160 ps at slews CLK 10 ps; the cell works at 168.5 ps and is disturbed at 112 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-D/fall | pass | the table gives 360 ps at slews CLK 10 ps, D 500 ps; the cell works at 378 ps and is disturbed at 252 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-D/rise | pass | the table gives 270 ps at slews CLK 10 ps, D 500 ps; the cell works at 283.5 ps and is disturbed at 189 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-D/fall | pass | the table gives -247 ps at slews CLK 10 ps, D 500 ps; the cell works at -234.7 ps and is disturbed at -321.1 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-D/rise | pass | the table gives -204 ps at slews CLK 10 ps, D 500 ps; the cell works at -193.8 ps and is disturbed at -265.2 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-SCD/fall | pass | the table gives 151 ps at slews CLK 500 ps, SCD 10 ps; the cell works at 159.5 ps and is disturbed at 105.7 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-SCD/rise | pass | the table gives 289 ps at slews CLK 10 ps, SCD 500 ps; the cell works at 303.4 ps and is disturbed at 202.3 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-SCD/rise | pass | the table gives -71 ps at slews CLK 500 ps, SCD 10 ps; the cell works at -62.51 ps and is disturbed at -112.7 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-SCD/fall | pass | the table gives -261 ps at slews CLK 10 ps, SCD 500 ps; the cell works at -248 ps and is disturbed at -339.3 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-SCE/fall | pass | the table gives 364 ps at slews CLK 10 ps, SCE 500 ps; the cell works at 382.2 ps and is disturbed at 254.8 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/setup/CLK-SCE/rise | pass | the table gives 330 ps at slews CLK 10 ps, SCE 500 ps; the cell works at 346.5 ps and is disturbed at 231 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-SCE/rise | pass | the table gives -52 ps at slews CLK 500 ps, SCE 10 ps; the cell works at -43.51 ps and is disturbed at -93.67 ps |
| sky130_fd_sc_hd__sdfxtp_1/hot/hold/CLK-SCE/fall | pass | the table gives -11 ps at slews CLK 500 ps, SCE 10 ps; the cell works at -2.511 ps and is disturbed at -52.67 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/leakage/mean | pass | the cell's figure is 3.231 pW, and its states' are 1.894 to 4.433 pW |
| sky130_fd_sc_hd__sdfxtp_1/cold/capacitance/CLK | pass | capacitance is 1.528 fF; charge over swing in ngspice is 1.909 to 1.91 fF |
| sky130_fd_sc_hd__sdfxtp_1/cold/capacitance/D | pass | capacitance is 1.426 fF; charge over swing in ngspice is 1.671 fF |
| sky130_fd_sc_hd__sdfxtp_1/cold/capacitance/SCD | pass | capacitance is 1.562 fF; charge over swing in ngspice is 1.559 to 1.566 fF |
| sky130_fd_sc_hd__sdfxtp_1/cold/capacitance/SCE | pass | capacitance is 3.197 fF; charge over swing in ngspice is 3.537 to 3.964 fF |
| sky130_fd_sc_hd__sdfxtp_1/cold/leakage/CLK&!D&!SCD&!SCE&Q | pass | Liberty gives 1.894 pW; all sources in ngspice give 40.56 pW at the configured gmin and 1.928 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/cold/leakage/CLK&D&SCD&SCE&!Q | pass | Liberty gives 4.433 pW; all sources in ngspice give 46.34 pW at the configured gmin and 4.47 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/cold/leakage/CLK&D&!SCD&SCE&Q | pass | Liberty gives 2.439 pW; all sources in ngspice give 47.51 pW at the configured gmin and 2.479 pW at 1e-15 |
| sky130_fd_sc_hd__sdfxtp_1/cold/pulse/CLK-CLK/rise | pass | the table gives 314 ps at slews CLK 10 ps; the cell works at 330.6 ps and is disturbed at 219.8 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-D/fall | pass | the table gives 1908 ps at slews CLK 10 ps, D 2500 ps; the cell works at 2003 ps and is disturbed at 1336 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-D/rise | pass | the table gives 1058 ps at slews CLK 10 ps, D 2500 ps; the cell works at 1111 ps and is disturbed at 740.6 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-D/fall | pass | the table gives 412 ps at slews CLK 2500 ps, D 10 ps; the cell works at 432.6 ps and is disturbed at 203.7 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-D/rise | pass | the table gives -862 ps at slews CLK 10 ps, D 2500 ps; the cell works at -818.9 ps and is disturbed at -1121 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-SCD/fall | pass | the table gives 2002 ps at slews CLK 10 ps, SCD 2500 ps; the cell works at 2102 ps and is disturbed at 1401 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-SCD/rise | pass | the table gives 1104 ps at slews CLK 10 ps, SCD 2500 ps; the cell works at 1159 ps and is disturbed at 772.8 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-SCD/rise | pass | the table gives -931 ps at slews CLK 10 ps, SCD 2500 ps; the cell works at -884.4 ps and is disturbed at -1210 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/pulse/CLK-CLK/fall | pass | the table gives 594 ps at slews CLK 10 ps; the cell works at 623.7 ps and is disturbed at 415.8 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-SCD/fall | pass | the table gives -1381 ps at slews CLK 10 ps, SCD 2500 ps; the cell works at -1312 ps and is disturbed at -1795 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-SCE/fall | pass | the table gives 1879 ps at slews CLK 10 ps, SCE 2500 ps; the cell works at 1973 ps and is disturbed at 1315 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/setup/CLK-SCE/rise | pass | the table gives 1256 ps at slews CLK 10 ps, SCE 2500 ps; the cell works at 1319 ps and is disturbed at 879.2 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-SCE/fall | pass | the table gives -1316 ps at slews CLK 10 ps, SCE 2500 ps; the cell works at -1250 ps and is disturbed at -1711 ps |
| sky130_fd_sc_hd__sdfxtp_1/cold/hold/CLK-SCE/rise | pass | the table gives -807 ps at slews CLK 10 ps, SCE 2500 ps; the cell works at -766.7 ps and is disturbed at -1049 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/leakage/mean | pass | the cell's figure is 115.4 pW, and its states' are 99.18 to 140.4 pW |
| sky130_fd_sc_hd__edfxtp_1/hot/capacitance/CLK | pass | capacitance is 1.72 fF; charge over swing in ngspice is 2.077 to 2.078 fF |
| sky130_fd_sc_hd__edfxtp_1/hot/capacitance/D | pass | capacitance is 1.629 fF; charge over swing in ngspice is 2.029 to 2.03 fF |
| sky130_fd_sc_hd__edfxtp_1/hot/capacitance/DE | pass | capacitance is 3.39 fF; charge over swing in ngspice is 3.664 to 3.665 fF |
| sky130_fd_sc_hd__edfxtp_1/hot/leakage/!CLK&!D&!DE&!Q | pass | Liberty gives 99.18 pW; all sources in ngspice give 147 pW at the configured gmin and 99.22 pW at 1e-15 |
| sky130_fd_sc_hd__edfxtp_1/hot/leakage/CLK&D&DE&!Q | pass | Liberty gives 140.4 pW; all sources in ngspice give 198.5 pW at the configured gmin and 140.5 pW at 1e-15 |
| sky130_fd_sc_hd__edfxtp_1/hot/leakage/!CLK&!D&!DE&Q | pass | Liberty gives 114.7 pW; all sources in ngspice give 167.3 pW at the configured gmin and 114.8 pW at 1e-15 |
| sky130_fd_sc_hd__edfxtp_1/hot/pulse/CLK-CLK/rise | pass | the table gives 299 ps at slews CLK 10 ps; the cell works at 313.9 ps and is disturbed at 209.3 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/setup/CLK-D/fall | pass | the table gives 456 ps at slews CLK 10 ps, D 500 ps; the cell works at 478.8 ps and is disturbed at 319.2 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/setup/CLK-D/rise | pass | the table gives 270 ps at slews CLK 10 ps, D 500 ps; the cell works at 283.5 ps and is disturbed at 189 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/hold/CLK-D/fall | pass | the table gives -357 ps at slews CLK 10 ps, D 500 ps; the cell works at -339.2 ps and is disturbed at -464.1 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/hold/CLK-D/rise | pass | the table gives -243 ps at slews CLK 10 ps, D 500 ps; the cell works at -230.8 ps and is disturbed at -315.9 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/setup/CLK-DE/fall | pass | the table gives 355 ps at slews CLK 10 ps, DE 500 ps; the cell works at 372.8 ps and is disturbed at 248.5 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/hold/CLK-DE/fall | pass | the table gives -326 ps at slews CLK 10 ps, DE 500 ps; the cell works at -309.7 ps and is disturbed at -423.8 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/hold/CLK-DE/rise | pass | the table gives -236 ps at slews CLK 10 ps, DE 500 ps; the cell works at -224.2 ps and is disturbed at -306.8 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/pulse/CLK-CLK/fall | pass | the table gives 308 ps at slews CLK 10 ps; the cell works at 323.4 ps and is disturbed at 215.6 ps |
| sky130_fd_sc_hd__edfxtp_1/hot/setup/CLK-DE/rise | pass | the table gives 390 ps at slews CLK 10 ps, DE 500 ps; the cell works at 409.5 ps and is disturbed at 273 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/leakage/mean | pass | the cell's figure is 3.136 pW, and its states' are 1.987 to 5.033 pW |
| sky130_fd_sc_hd__edfxtp_1/cold/capacitance/CLK | pass | capacitance is 1.528 fF; charge over swing in ngspice is 1.909 to 1.91 fF |
| sky130_fd_sc_hd__edfxtp_1/cold/capacitance/D | pass | capacitance is 1.498 fF; charge over swing in ngspice is 1.861 to 1.862 fF |
| sky130_fd_sc_hd__edfxtp_1/cold/capacitance/DE | pass | capacitance is 2.979 fF; charge over swing in ngspice is 3.334 fF |
| sky130_fd_sc_hd__edfxtp_1/cold/leakage/!CLK&!D&!DE&!Q | pass | Liberty gives 1.987 pW; all sources in ngspice give 38.42 pW at the configured gmin and 2.021 pW at 1e-15 |
| sky130_fd_sc_hd__edfxtp_1/cold/leakage/CLK&D&DE&Q | pass | Liberty gives 5.033 pW; all sources in ngspice give 43.97 pW at the configured gmin and 5.069 pW at 1e-15 |
| sky130_fd_sc_hd__edfxtp_1/cold/pulse/CLK-CLK/fall | pass | the table gives 753 ps at slews CLK 10 ps; the cell works at 790.7 ps and is disturbed at 527.1 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/setup/CLK-D/fall | pass | the table gives 2187 ps at slews CLK 10 ps, D 2500 ps; the cell works at 2296 ps and is disturbed at 1531 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/setup/CLK-D/rise | pass | the table gives -203 ps at slews CLK 2500 ps, D 10 ps; the cell works at -184.1 ps and is disturbed at -411.3 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/hold/CLK-D/fall | pass | the table gives -1913 ps at slews CLK 10 ps, D 2500 ps; the cell works at -1817 ps and is disturbed at -2487 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/hold/CLK-D/rise | pass | the table gives -972 ps at slews CLK 10 ps, D 2500 ps; the cell works at -923.4 ps and is disturbed at -1264 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/setup/CLK-DE/fall | pass | the table gives -78 ps at slews CLK 2500 ps, DE 10 ps; the cell works at -59.1 ps and is disturbed at -286.3 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/hold/CLK-DE/fall | pass | the table gives -1580 ps at slews CLK 10 ps, DE 2500 ps; the cell works at -1501 ps and is disturbed at -2054 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/hold/CLK-DE/rise | pass | the table gives -987 ps at slews CLK 10 ps, DE 2500 ps; the cell works at -937.6 ps and is disturbed at -1283 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/pulse/CLK-CLK/rise | pass | the table gives 588 ps at slews CLK 10 ps; the cell works at 617.4 ps and is disturbed at 411.6 ps |
| sky130_fd_sc_hd__edfxtp_1/cold/setup/CLK-DE/rise | pass | the table gives 1439 ps at slews CLK 10 ps, DE 2500 ps; the cell works at 1511 ps and is disturbed at 1007 ps |
| sky130_fd_sc_hd__nand2_1/hot/leakage/mean | pass | the cell's figure is 16.32 pW, and its states' are 5.081 to 26.86 pW |
| sky130_fd_sc_hd__nand2_1/hot/capacitance/A | pass | capacitance is 2.38 fF; charge over swing in ngspice is 1.819 to 2.549 fF |
| sky130_fd_sc_hd__nand2_1/hot/capacitance/B | pass | capacitance is 2.323 fF; charge over swing in ngspice is 2.22 to 2.499 fF |
| sky130_fd_sc_hd__nand2_1/hot/leakage/!A&!B | pass | Liberty gives 5.081 pW; all sources in ngspice give 8.497 pW at the configured gmin and 5.084 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/hot/leakage/A&B | pass | Liberty gives 26.86 pW; all sources in ngspice give 33.34 pW at the configured gmin and 26.86 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/cold/leakage/mean | pass | the cell's figure is 0.2636 pW, and its states' are 0.0001221 to 0.7906 pW |
| sky130_fd_sc_hd__nand2_1/cold/capacitance/A | pass | capacitance is 1.994 fF; charge over swing in ngspice is 1.65 to 2.303 fF |
| sky130_fd_sc_hd__nand2_1/cold/capacitance/B | pass | capacitance is 2.017 fF; charge over swing in ngspice is 1.983 to 2.23 fF |
| sky130_fd_sc_hd__nand2_1/cold/leakage/A&!B | fail | Liberty gives 0.0001221 pW; all sources in ngspice give 6.004 pW at the configured gmin and 0.006552 pW at 1e-15 |
| sky130_fd_sc_hd__nand2_1/cold/leakage/A&B | pass | Liberty gives 0.7906 pW; all sources in ngspice give 5.91 pW at the configured gmin and 0.7951 pW at 1e-15 |
