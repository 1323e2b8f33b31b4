# Library build

The library was made by make lib (bin/dicorel scripts/write_lib.tcl -out_dir lib -sigma full).
Corners hot, cold, cells sky130_fd_sc_hd__dfxtp_1, written to lib/dicorel_tt_100C_1v80.lib, lib/dicorel_ss_n40C_1v60.lib.

| figure | value |
|---|---|
| wall time (s) | 33 |
| workers | 8 |
| runs simulated | 0 |
| runs taken from the cache | 2020 |
| ngspice time, all runs (s) | 0 |

Sigma comes from 50 mismatch samples at every grid point of the CLK to Q group and of
the setup and hold tables, and 200 at the reference points and the four grid points
around each off-grid CI figure, seed base 1000 (sample k has seed base + k).
The CI check then ran 50 samples a corner, seed base 5000.

| run | seconds |
|---|---|
