# Library build

The library was made by bin/dicorel scripts/write_lib.tcl -out_dir build/lib -committed_dir lib -jobs 8 -report reports/rebuild.md, from an empty cache.
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to build/lib/dicorel_tt_100C_1v80.lib, build/lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 52 |
| workers | 8 |
| runs simulated | 20 |
| runs taken from the cache | 0 |
| ngspice time, all runs (s) | 175 |

| run | seconds |
|---|---|
| cold/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 41.9 |
| hot/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 23.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 12.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 12.1 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 8.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 8.5 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 8.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 7.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 7.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 7.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 7.4 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 7.3 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 6.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 6.3 |
| hot/sky130_fd_sc_hd__dfxtp_1/leakage | 2.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/leakage | 1.8 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 1.6 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 1.6 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 0.9 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 0.9 |
