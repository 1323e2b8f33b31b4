# Library build

The library was made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full).
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 5911 |
| workers | 6 |
| runs simulated | 2010 |
| runs taken from the cache | 10 |
| ngspice time, all runs (s) | 33620 |

Sigma comes from 50 mismatch samples at every grid point of the CLK to Q group and of
the setup and hold tables, and 200 at the reference points and the four grid points
around each off-grid CI figure, seed base 1000 (sample k has seed base + k).
The CI check then ran 50 samples a corner, seed base 5000.

| corner | run | runs | ngspice (s) | mean (s) | longest (s) |
|---|---|---|---|---|---|
| cold | clk_to_q | 201 | 7542 | 37.52 | 189.6 |
| cold | hold_rising.fall_constraint | 201 | 3803 | 18.92 | 96.5 |
| cold | hold_rising.rise_constraint | 201 | 5129 | 25.52 | 109.2 |
| cold | setup_rising.fall_constraint | 201 | 4389 | 21.84 | 95.8 |
| cold | setup_rising.rise_constraint | 201 | 4282 | 21.30 | 119.7 |
| hot | clk_to_q | 201 | 2293 | 11.41 | 56.2 |
| hot | hold_rising.fall_constraint | 201 | 1369 | 6.81 | 40.7 |
| hot | hold_rising.rise_constraint | 201 | 1878 | 9.34 | 40.5 |
| hot | setup_rising.fall_constraint | 201 | 1441 | 7.17 | 42.5 |
| hot | setup_rising.rise_constraint | 201 | 1494 | 7.43 | 42.9 |

| slowest runs | seconds |
|---|---|
| cold/sky130_fd_sc_hd__dfxtp_1/full/0014/clk_to_q | 189.6 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0013/clk_to_q | 184.6 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0015/clk_to_q | 176.7 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0016/clk_to_q | 172.5 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0012/clk_to_q | 166.6 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0023/clk_to_q | 160.4 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0017/clk_to_q | 158.2 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0022/clk_to_q | 158.1 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0042/clk_to_q | 156.7 |
| cold/sky130_fd_sc_hd__dfxtp_1/full/0043/clk_to_q | 155.5 |
