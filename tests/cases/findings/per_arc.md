# Per-arc correlation

Made by `make per-arc (bin/dicorel scripts/correlate.tcl -lib_dir lib -out reports/per_arc.md)`.

Each arc and output edge is timed by report_dcalc and measured by ngspice in
its circuit.

## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)

| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|
| u_gate (nand2_1) | 3.22 | A to Y | fall | 52.7 | 59.1 | -10.85 |
