# Between-point error of the delay tables

Made by `make report (bin/dicorel scripts/report_between.tcl -lib_dir lib -out reports/between_points.md)`.

Each table was simulated at the geometric midpoints between its index points
and compared with bilinear interpolation in the written table. The limit of
signoff's arcs check is 5% or 2 ps, whichever is larger.

| cell | corner | arc | table | points | worst error (%) | there (ps) | at |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hot | CLK-Q | cell_rise | 36 | 1.47 | 6.53 | slew 0.988 ns, load 0.0008132 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | CLK-Q | cell_fall | 36 | 1.53 | 7.29 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | CLK-Q | rise_transition | 36 | 0.50 | 0.37 | slew 0.1859 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | CLK-Q | fall_transition | 36 | 0.95 | 0.42 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | CLK-Q | cell_rise | 36 | 1.97 | 26.80 | slew 2.979 ns, load 0.0008428 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | CLK-Q | cell_fall | 36 | 1.94 | 28.00 | slew 2.979 ns, load 0.006806 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | CLK-Q | rise_transition | 36 | 0.21 | 0.16 | slew 0.04729 ns, load 0.002395 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | CLK-Q | fall_transition | 36 | 0.82 | 0.97 | slew 0.3753 ns, load 0.01934 pF |
| sky130_fd_sc_hd__nand2_1 | hot | A-Y | cell_rise | 36 | 4.42 | 19.74 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | A-Y | cell_fall | 36 | 5.49 | 17.63 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | A-Y | rise_transition | 36 | 4.08 | 13.61 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | A-Y | fall_transition | 36 | 3.49 | 0.84 | slew 0.035 ns, load 0.0008139 pF |
| sky130_fd_sc_hd__nand2_1 | hot | B-Y | cell_rise | 36 | 4.06 | 18.87 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | B-Y | cell_fall | 36 | 5.31 | 15.53 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | B-Y | rise_transition | 36 | 3.94 | 13.30 | slew 0.988 ns, load 0.01514 pF |
| sky130_fd_sc_hd__nand2_1 | hot | B-Y | fall_transition | 36 | 2.79 | 0.65 | slew 0.035 ns, load 0.0008139 pF |
| sky130_fd_sc_hd__nand2_1 | cold | A-Y | cell_rise | 36 | 3.58 | 72.84 | slew 2.979 ns, load 0.01979 pF |
| sky130_fd_sc_hd__nand2_1 | cold | A-Y | cell_fall | 36 | 7.17 | 24.02 | slew 2.979 ns, load 0.0008456 pF |
| sky130_fd_sc_hd__nand2_1 | cold | A-Y | rise_transition | 36 | 6.09 | 72.88 | slew 2.979 ns, load 0.05662 pF |
| sky130_fd_sc_hd__nand2_1 | cold | A-Y | fall_transition | 36 | 4.66 | 9.94 | slew 0.3753 ns, load 0.01979 pF |
| sky130_fd_sc_hd__nand2_1 | cold | B-Y | cell_rise | 36 | 3.38 | 69.72 | slew 2.979 ns, load 0.01979 pF |
| sky130_fd_sc_hd__nand2_1 | cold | B-Y | cell_fall | 36 | 5.90 | 41.15 | slew 2.979 ns, load 0.006919 pF |
| sky130_fd_sc_hd__nand2_1 | cold | B-Y | rise_transition | 36 | 5.97 | 71.87 | slew 2.979 ns, load 0.05662 pF |
| sky130_fd_sc_hd__nand2_1 | cold | B-Y | fall_transition | 36 | 3.41 | 54.00 | slew 2.979 ns, load 0.1619 pF |
| sky130_fd_sc_hd__dfrtp_4 | hot | CLK-Q | cell_rise | 36 | 1.51 | 9.63 | slew 0.988 ns, load 0.0307 pF |
| sky130_fd_sc_hd__dfrtp_4 | hot | CLK-Q | cell_fall | 36 | 1.61 | 12.89 | slew 0.988 ns, load 0.09956 pF |
| sky130_fd_sc_hd__dfrtp_4 | hot | CLK-Q | rise_transition | 36 | 1.45 | 1.02 | slew 0.08067 ns, load 0.009468 pF |
| sky130_fd_sc_hd__dfrtp_4 | hot | CLK-Q | fall_transition | 36 | 1.69 | 1.77 | slew 0.1859 ns, load 0.0307 pF |
| sky130_fd_sc_hd__sdfxtp_1 | hot | CLK-Q | cell_rise | 36 | 1.49 | 6.60 | slew 0.988 ns, load 0.0008132 pF |
| sky130_fd_sc_hd__sdfxtp_1 | hot | CLK-Q | cell_fall | 36 | 1.53 | 7.32 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__sdfxtp_1 | hot | CLK-Q | rise_transition | 36 | 0.59 | 0.43 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__sdfxtp_1 | hot | CLK-Q | fall_transition | 36 | 0.88 | 0.39 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__sdfxtp_1 | cold | CLK-Q | cell_rise | 36 | 2.01 | 27.25 | slew 2.979 ns, load 0.0008426 pF |
| sky130_fd_sc_hd__sdfxtp_1 | cold | CLK-Q | cell_fall | 36 | 1.96 | 28.26 | slew 2.979 ns, load 0.006797 pF |
| sky130_fd_sc_hd__sdfxtp_1 | cold | CLK-Q | rise_transition | 36 | 0.23 | 0.17 | slew 2.979 ns, load 0.002393 pF |
| sky130_fd_sc_hd__sdfxtp_1 | cold | CLK-Q | fall_transition | 36 | 0.81 | 0.95 | slew 0.01678 ns, load 0.01931 pF |
| sky130_fd_sc_hd__edfxtp_1 | hot | CLK-Q | cell_rise | 36 | 1.47 | 7.33 | slew 0.988 ns, load 0.002179 pF |
| sky130_fd_sc_hd__edfxtp_1 | hot | CLK-Q | cell_fall | 36 | 1.75 | 11.01 | slew 0.988 ns, load 0.01551 pF |
| sky130_fd_sc_hd__edfxtp_1 | hot | CLK-Q | rise_transition | 36 | 0.30 | 0.15 | slew 0.4286 ns, load 0.002179 pF |
| sky130_fd_sc_hd__edfxtp_1 | hot | CLK-Q | fall_transition | 36 | 1.96 | 2.98 | slew 0.035 ns, load 0.01551 pF |
| sky130_fd_sc_hd__edfxtp_1 | cold | CLK-Q | cell_rise | 36 | 1.88 | 27.65 | slew 2.979 ns, load 0.0008464 pF |
| sky130_fd_sc_hd__edfxtp_1 | cold | CLK-Q | cell_fall | 36 | 2.13 | 36.74 | slew 2.979 ns, load 0.01992 pF |
| sky130_fd_sc_hd__edfxtp_1 | cold | CLK-Q | rise_transition | 36 | 0.16 | 1.85 | slew 0.1332 ns, load 0.05709 pF |
| sky130_fd_sc_hd__edfxtp_1 | cold | CLK-Q | fall_transition | 36 | 2.77 | 6.46 | slew 0.01678 ns, load 0.01992 pF |
