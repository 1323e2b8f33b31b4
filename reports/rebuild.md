# Library build

The library was made by bin/dicorel scripts/write_lib.tcl -out_dir build/lib -committed_dir lib -sigma committed -jobs 8 -report reports/rebuild.md, from an empty cache.
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to build/lib/dicorel_tt_100C_1v80.lib, build/lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 53 |
| workers | 8 |
| runs simulated | 20 |
| runs taken from the cache | 0 |
| ngspice time, all runs (s) | 182 |

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| cold | capacitance.CLK | 1 | 1 | 1.01 | 1.0 |
| cold | capacitance.D | 1 | 1 | 0.98 | 1.0 |
| cold | clk_to_q | 1 | 46 | 46.47 | 46.5 |
| cold | hold_rising.fall_constraint | 1 | 8 | 8.13 | 8.1 |
| cold | hold_rising.rise_constraint | 1 | 8 | 7.78 | 7.8 |
| cold | leakage | 1 | 2 | 2.11 | 2.1 |
| cold | min_pulse_width.fall_constraint | 1 | 11 | 11.40 | 11.4 |
| cold | min_pulse_width.rise_constraint | 1 | 12 | 11.53 | 11.5 |
| cold | setup_rising.fall_constraint | 1 | 7 | 7.46 | 7.5 |
| cold | setup_rising.rise_constraint | 1 | 8 | 8.13 | 8.1 |
| hot | capacitance.CLK | 1 | 1 | 1.12 | 1.1 |
| hot | capacitance.D | 1 | 1 | 0.98 | 1.0 |
| hot | clk_to_q | 1 | 28 | 28.37 | 28.4 |
| hot | hold_rising.fall_constraint | 1 | 7 | 7.36 | 7.4 |
| hot | hold_rising.rise_constraint | 1 | 7 | 7.13 | 7.1 |
| hot | leakage | 1 | 2 | 2.13 | 2.1 |
| hot | min_pulse_width.fall_constraint | 1 | 9 | 9.08 | 9.1 |
| hot | min_pulse_width.rise_constraint | 1 | 8 | 7.95 | 7.9 |
| hot | setup_rising.fall_constraint | 1 | 6 | 6.29 | 6.3 |
| hot | setup_rising.rise_constraint | 1 | 6 | 6.46 | 6.5 |

| slowest runs | seconds |
|---|---|
| cold/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 46.5 |
| hot/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 28.4 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 11.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 11.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 9.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 8.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 8.1 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 7.9 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 7.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 7.5 |
