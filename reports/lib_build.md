# Library build

The library was made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib).
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 110 |
| workers | 8 |
| runs simulated | 20 |
| runs taken from the cache | 0 |
| ngspice time, all runs (s) | 587 |

| run | seconds |
|---|---|
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 70.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 68.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 67.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 64.7 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.rise_constraint | 56.6 |
| hot/sky130_fd_sc_hd__dfxtp_1/hold_rising.fall_constraint | 56.0 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.fall_constraint | 54.2 |
| hot/sky130_fd_sc_hd__dfxtp_1/setup_rising.rise_constraint | 53.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 36.0 |
| hot/sky130_fd_sc_hd__dfxtp_1/clk_to_q | 18.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 12.3 |
| cold/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 10.9 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.fall_constraint | 7.5 |
| hot/sky130_fd_sc_hd__dfxtp_1/min_pulse_width.rise_constraint | 6.4 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 0.9 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.CLK | 0.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 0.8 |
| hot/sky130_fd_sc_hd__dfxtp_1/capacitance.D | 0.8 |
| cold/sky130_fd_sc_hd__dfxtp_1/leakage | 0.6 |
| hot/sky130_fd_sc_hd__dfxtp_1/leakage | 0.6 |
