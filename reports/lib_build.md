# Library build

The library was made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib).
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 71 |
| workers | 8 |
| runs simulated | 20 |
| runs taken from the cache | 0 |
| ngspice time, all runs (s) | 403 |

| run | seconds |
|---|---|
| cold/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 45.3 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 40.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 40.0 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 39.2 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 36.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 36.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 30.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 29.6 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 27.1 |
| hot/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 26.7 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 12.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 11.0 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 9.1 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 7.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/leakage | 2.6 |
| cold/sky130_fd_sc_hd__dfxtp_1/leakage | 1.9 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 1.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 1.3 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 1.3 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 0.9 |
