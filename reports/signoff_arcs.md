# Arcs figures of signoff

Made by `make signoff-report (signoff run signoff/dicorel.toml, then bin/dicorel scripts/signoff_figures.tcl)` from `build/signoff/dicorel-ci/report.json`, whose verdict was OPEN.
signoff simulates each table at one grid point and at one point between
grid points. The error is the table's value less ngspice's.

| corner | grid point, worst | between points, worst | kit median, delay and slew | kit median, constraints |
|---|---|---|---|---|
| hot | 0.43% (0.10 ps) | -1.43% (-6.96 ps) | 4.28% | 12.28% |
| cold | -0.25% (-3.52 ps) | -1.35% (-13.98 ps) | 6.16% | 11.43% |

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
