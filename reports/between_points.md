# Between-point error of the CLK to Q tables

Made by `make report (bin/dicorel scripts/report_between.tcl -lib_dir lib -out reports/between_points.md)`.

Each table was simulated at the geometric midpoints between its index points
and compared with bilinear interpolation in the written table. The limit of
signoff's arcs check is 5% or 2 ps, whichever is larger.

| cell | corner | table | points | worst error (%) | there (ps) | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | hot | cell_rise | 36 | 1.47 | 6.53 | slew 0.988 ns, load 0.0008132 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | cell_fall | 36 | 1.53 | 7.29 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | rise_transition | 36 | 0.50 | 0.37 | slew 0.1859 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | hot | fall_transition | 36 | 0.95 | 0.42 | slew 0.988 ns, load 0.005689 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | cell_rise | 36 | 1.97 | 26.80 | slew 2.979 ns, load 0.0008428 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | cell_fall | 36 | 1.94 | 28.00 | slew 2.979 ns, load 0.006806 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | rise_transition | 36 | 0.21 | 0.16 | slew 0.04729 ns, load 0.002395 pF |
| sky130_fd_sc_hd__dfxtp_1 | cold | fall_transition | 36 | 0.82 | 0.97 | slew 0.3753 ns, load 0.01934 pF |
