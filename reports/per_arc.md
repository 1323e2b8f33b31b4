# Per-arc correlation

Made by `make per-arc (bin/dicorel scripts/correlate.tcl -lib_dir lib -out reports/per_arc.md)`.

Fingerprint: 076ef6344006e2eb416c9315eedf9252f352c624a84b2a780deef9b86378b0ba (sources 713ba96538b7, decks 96be44258189, netlists fc5c192c2cdc, models 1d426804a057, liberty 61fdf8b85362, design c2a4080ce946, tools 901ff6caa986).

Each arc and output edge is timed by report_dcalc and measured by ngspice in
its circuit. The error is report_dcalc less ngspice, in % of ngspice and in
ps, so a slower ngspice gives a negative error. An arc misses when its error
passes both 5% and 2 ps. A histogram counts an error that lies on a bin
edge in the bin above it.

## hot, sky130_fd_sc_hd__tt_100C_1v80 (kit)

| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|
| u_n3 (dfxtp_1) | 6.84 | CLK to Q | rise | 345.9 | 345.9 | 0.00 |
| g10 (nand2_1) | 3.82 | A to Y | fall | 63.2 | 68.8 | -8.15 |
| g22 (nand2_1) | 3.31 | A to Y | rise | 54.6 | 68.8 | -20.68 |
| u_n3 (dfxtp_1) | 6.65 | CLK to Q | fall | 333.2 | 342.6 | -2.75 |
| g10 (nand2_1) | 3.92 | A to Y | rise | 57.9 | 67.3 | -13.96 |
| g22 (nand2_1) | 3.15 | A to Y | fall | 52.5 | 60.0 | -12.60 |
| u_n1 (dfxtp_1) | 3.99 | CLK to Q | rise | 328.2 | 327.4 | 0.26 |
| g10 (nand2_1) | 3.82 | B to Y | fall | 60.4 | 63.8 | -5.39 |
| u_n1 (dfxtp_1) | 3.79 | CLK to Q | fall | 320.5 | 333.1 | -3.79 |
| g10 (nand2_1) | 3.92 | B to Y | rise | 59.3 | 69.5 | -14.61 |
| g11 (nand2_1) | 6.57 | A to Y | fall | 80.2 | 87.8 | -8.70 |
| g16 (nand2_1) | 6.91 | B to Y | rise | 89.9 | 113.5 | -20.82 |
| g23 (nand2_1) | 3.27 | A to Y | fall | 60.5 | 69.4 | -12.83 |
| g11 (nand2_1) | 6.98 | A to Y | rise | 75.8 | 87.7 | -13.61 |
| g16 (nand2_1) | 6.61 | B to Y | fall | 83.8 | 88.2 | -4.90 |
| g23 (nand2_1) | 3.38 | A to Y | rise | 62.0 | 78.1 | -20.63 |
| u_n6 (dfrtp_4) | 3.99 | CLK to Q | rise | 415.3 | 421.0 | -1.37 |
| g11 (nand2_1) | 6.57 | B to Y | fall | 77.2 | 77.3 | -0.10 |
| u_n6 (dfrtp_4) | 3.79 | CLK to Q | fall | 475.6 | 501.5 | -5.15 |
| g11 (nand2_1) | 6.98 | B to Y | rise | 85.3 | 97.6 | -12.67 |
| u_n2 (dfrtp_4) | 3.92 | CLK to Q | rise | 415.0 | 420.8 | -1.39 |
| g16 (nand2_1) | 6.61 | A to Y | fall | 73.6 | 76.1 | -3.29 |
| u_n2 (dfrtp_4) | 3.82 | CLK to Q | fall | 475.8 | 501.4 | -5.10 |
| g16 (nand2_1) | 6.91 | A to Y | rise | 78.6 | 89.0 | -11.69 |
| u_n7 (dfxtp_1) | 3.92 | CLK to Q | rise | 327.8 | 327.0 | 0.24 |
| g19 (nand2_1) | 3.79 | A to Y | fall | 56.1 | 62.7 | -10.41 |
| g23 (nand2_1) | 3.38 | B to Y | rise | 60.9 | 77.3 | -21.24 |
| u_n7 (dfxtp_1) | 3.82 | CLK to Q | fall | 320.7 | 332.8 | -3.65 |
| g19 (nand2_1) | 3.99 | A to Y | rise | 53.3 | 61.9 | -13.86 |
| g23 (nand2_1) | 3.27 | B to Y | fall | 57.9 | 60.8 | -4.83 |
| g19 (nand2_1) | 3.79 | B to Y | fall | 66.5 | 71.3 | -6.71 |
| g19 (nand2_1) | 3.99 | B to Y | rise | 73.1 | 91.6 | -20.24 |
| g22 (nand2_1) | 3.15 | B to Y | fall | 62.5 | 66.7 | -6.21 |
| g22 (nand2_1) | 3.31 | B to Y | rise | 68.7 | 86.9 | -21.00 |
| u_clock_gate (dlclkp_2) | 5.79 | CLK to GCLK | rise | 166.2 | 163.8 | 1.46 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | fall | 316.4 | 335.1 | -5.59 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | rise | 328.4 | 335.3 | -2.03 |
| u_clock_inverter (clkinv_1) | 5.78 | A to Y | rise | 69.7 | 73.0 | -4.57 |
| u_direct_latch (dlxtp_1) | 3.15 | GATE to Q | fall | 279.2 | 295.1 | -5.40 |
| u_direct_latch (dlxtp_1) | 3.31 | GATE to Q | rise | 308.3 | 317.1 | -2.78 |
| u_direct_launch (dfxtp_1) | 3.27 | CLK to Q | fall | 317.9 | 330.6 | -3.83 |
| u_direct_launch (dfxtp_1) | 3.38 | CLK to Q | rise | 324.4 | 323.0 | 0.42 |
| u_latch (dlxtp_1) | 3.26 | GATE to Q | fall | 279.8 | 293.8 | -4.78 |
| u_latch (dlxtp_1) | 3.42 | GATE to Q | rise | 309.1 | 313.8 | -1.51 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | fall | 403.8 | 417.5 | -3.28 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | rise | 368.6 | 388.7 | -5.16 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | fall | 316.4 | 335.1 | -5.59 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | rise | 328.4 | 335.3 | -2.03 |
| u_clock_gate (dlclkp_2) | 5.50 | CLK to GCLK | fall | 174.2 | 168.5 | 3.37 |
| u_clock_inverter (clkinv_1) | 5.44 | A to Y | fall | 89.3 | 81.2 | 10.05 |
| u_direct_latch (dlxtp_1) | 3.15 | D to Q | fall | 224.7 | 240.5 | -6.53 |
| u_direct_latch (dlxtp_1) | 3.31 | D to Q | rise | 322.8 | 332.2 | -2.83 |
| u_latch (dlxtp_1) | 3.26 | D to Q | fall | 230.6 | 240.2 | -4.01 |
| u_latch (dlxtp_1) | 3.42 | D to Q | rise | 323.8 | 329.2 | -1.62 |
| u_n2 (dfrtp_4) | 3.82 | RESET_B to Q | fall | 317.1 | 314.9 | 0.70 |
| u_n6 (dfrtp_4) | 3.79 | RESET_B to Q | fall | 316.9 | 316.9 | 0.02 |

### Histograms

Arcs per error bin (%).

| class | edge | < -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | >= 10 |
|---|---|---|---|---|---|---|---|---|---|
| combinational | rise | 12 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| combinational | fall | 3 | 5 | 3 | 1 | 0 | 0 | 0 | 1 |
| clock to Q | rise | 0 | 1 | 2 | 2 | 4 | 0 | 0 | 0 |
| clock to Q | fall | 0 | 4 | 5 | 0 | 0 | 0 | 0 | 0 |
| reset | fall | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |
| latch D to Q | rise | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| latch D to Q | fall | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| latch GATE to Q | rise | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| latch GATE to Q | fall | 0 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| clock gate | rise | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| clock gate | fall | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |

Plots: `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_combinational_rise.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_combinational_fall.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_clock_to_q_rise.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_clock_to_q_fall.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_reset_fall.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_latch_d_to_q_rise.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_latch_d_to_q_fall.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_latch_gate_to_q_rise.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_latch_gate_to_q_fall.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_clock_gate_rise.png` `build/correlate/plots/hot_sky130_fd_sc_hd__tt_100C_1v80_clock_gate_fall.png`

### Misses

Misses of the kit's Liberty are findings. They are listed here and fail nothing.

| instance | arc | edge | error (%) | error (ps) |
|---|---|---|---|---|
| g10 (nand2_1) | A to Y | fall | -8.15 | -5.6 |
| g22 (nand2_1) | A to Y | rise | -20.68 | -14.2 |
| g10 (nand2_1) | A to Y | rise | -13.96 | -9.4 |
| g22 (nand2_1) | A to Y | fall | -12.60 | -7.6 |
| g10 (nand2_1) | B to Y | fall | -5.39 | -3.4 |
| g10 (nand2_1) | B to Y | rise | -14.61 | -10.2 |
| g11 (nand2_1) | A to Y | fall | -8.70 | -7.6 |
| g16 (nand2_1) | B to Y | rise | -20.82 | -23.6 |
| g23 (nand2_1) | A to Y | fall | -12.83 | -8.9 |
| g11 (nand2_1) | A to Y | rise | -13.61 | -11.9 |
| g23 (nand2_1) | A to Y | rise | -20.63 | -16.1 |
| u_n6 (dfrtp_4) | CLK to Q | fall | -5.15 | -25.8 |
| g11 (nand2_1) | B to Y | rise | -12.67 | -12.4 |
| u_n2 (dfrtp_4) | CLK to Q | fall | -5.10 | -25.6 |
| g16 (nand2_1) | A to Y | rise | -11.69 | -10.4 |
| g19 (nand2_1) | A to Y | fall | -10.41 | -6.5 |
| g23 (nand2_1) | B to Y | rise | -21.24 | -16.4 |
| g19 (nand2_1) | A to Y | rise | -13.86 | -8.6 |
| g19 (nand2_1) | B to Y | fall | -6.71 | -4.8 |
| g19 (nand2_1) | B to Y | rise | -20.24 | -18.5 |
| g22 (nand2_1) | B to Y | fall | -6.21 | -4.1 |
| g22 (nand2_1) | B to Y | rise | -21.00 | -18.3 |
| u_direct_capture (sdfxtp_1) | CLK to Q | fall | -5.59 | -18.7 |
| u_direct_latch (dlxtp_1) | GATE to Q | fall | -5.40 | -15.9 |
| u_latch_capture (edfxtp_1) | CLK to Q | rise | -5.16 | -20.1 |
| u_n22 (sdfxtp_1) | CLK to Q | fall | -5.59 | -18.7 |
| u_clock_inverter (clkinv_1) | A to Y | fall | 10.05 | 8.2 |
| u_direct_latch (dlxtp_1) | D to Q | fall | -6.53 | -15.7 |

### Medians and worst errors

| class | edge | arcs | median (%) | worst (%) | worst (ps) | worst arc |
|---|---|---|---|---|---|---|
| combinational | rise | 13 | -14.61 | -21.24 | -16.4 | g23 B to Y |
| combinational | fall | 13 | -6.21 | -12.83 | -8.9 | g23 A to Y |
| clock to Q | rise | 9 | -1.37 | -5.16 | -20.1 | u_latch_capture CLK to Q |
| clock to Q | fall | 9 | -3.83 | -5.59 | -18.7 | u_direct_capture CLK to Q |
| reset | fall | 2 | 0.36 | 0.70 | 2.2 | u_n2 RESET_B to Q |
| latch D to Q | rise | 2 | -2.23 | -2.83 | -9.4 | u_direct_latch D to Q |
| latch D to Q | fall | 2 | -5.27 | -6.53 | -15.7 | u_direct_latch D to Q |
| latch GATE to Q | rise | 2 | -2.14 | -2.78 | -8.8 | u_direct_latch GATE to Q |
| latch GATE to Q | fall | 2 | -5.09 | -5.40 | -15.9 | u_direct_latch GATE to Q |
| clock gate | rise | 1 | 1.46 | 1.46 | 2.4 | u_clock_gate CLK to GCLK |
| clock gate | fall | 1 | 3.37 | 3.37 | 5.7 | u_clock_gate CLK to GCLK |

## hot, dicorel_tt_100C_1v80 (ours)

| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|
| u_n3 (dfxtp_1) | 6.84 | CLK to Q | rise | 349.0 | 345.9 | 0.91 |
| g10 (nand2_1) | 3.84 | A to Y | fall | 68.6 | 68.8 | -0.34 |
| g22 (nand2_1) | 3.11 | A to Y | rise | 62.7 | 68.8 | -8.94 |
| u_n3 (dfxtp_1) | 6.68 | CLK to Q | fall | 346.8 | 342.6 | 1.24 |
| g10 (nand2_1) | 3.92 | A to Y | rise | 65.6 | 67.3 | -2.45 |
| g22 (nand2_1) | 2.99 | A to Y | fall | 57.1 | 60.0 | -4.88 |
| u_n1 (dfxtp_1) | 3.92 | CLK to Q | rise | 328.5 | 327.4 | 0.35 |
| g10 (nand2_1) | 3.84 | B to Y | fall | 63.6 | 63.8 | -0.45 |
| u_n1 (dfxtp_1) | 3.72 | CLK to Q | fall | 333.8 | 333.1 | 0.22 |
| g10 (nand2_1) | 3.92 | B to Y | rise | 68.5 | 69.5 | -1.46 |
| g11 (nand2_1) | 6.45 | A to Y | fall | 85.4 | 87.8 | -2.70 |
| g16 (nand2_1) | 6.85 | B to Y | rise | 104.7 | 113.5 | -7.75 |
| g23 (nand2_1) | 3.27 | A to Y | fall | 67.3 | 69.4 | -2.92 |
| g11 (nand2_1) | 6.85 | A to Y | rise | 85.9 | 87.7 | -2.07 |
| g16 (nand2_1) | 6.56 | B to Y | fall | 89.5 | 88.2 | 1.48 |
| g23 (nand2_1) | 3.38 | A to Y | rise | 72.2 | 78.1 | -7.55 |
| u_n6 (dfrtp_4) | 3.92 | CLK to Q | rise | 421.0 | 421.0 | 0.00 |
| g11 (nand2_1) | 6.45 | B to Y | fall | 79.2 | 77.3 | 2.55 |
| u_n6 (dfrtp_4) | 3.72 | CLK to Q | fall | 501.4 | 501.5 | -0.01 |
| g11 (nand2_1) | 6.85 | B to Y | rise | 99.0 | 97.6 | 1.37 |
| u_n2 (dfrtp_4) | 3.92 | CLK to Q | rise | 421.0 | 420.8 | 0.05 |
| g16 (nand2_1) | 6.56 | A to Y | fall | 76.9 | 76.1 | 1.15 |
| u_n2 (dfrtp_4) | 3.84 | CLK to Q | fall | 501.9 | 501.4 | 0.10 |
| g16 (nand2_1) | 6.85 | A to Y | rise | 91.0 | 89.0 | 2.34 |
| u_n7 (dfxtp_1) | 3.92 | CLK to Q | rise | 328.5 | 327.0 | 0.46 |
| g19 (nand2_1) | 3.72 | A to Y | fall | 59.9 | 62.7 | -4.36 |
| g23 (nand2_1) | 3.38 | B to Y | rise | 71.7 | 77.3 | -7.29 |
| u_n7 (dfxtp_1) | 3.84 | CLK to Q | fall | 334.3 | 332.8 | 0.45 |
| g19 (nand2_1) | 3.92 | A to Y | rise | 60.9 | 61.9 | -1.71 |
| g23 (nand2_1) | 3.27 | B to Y | fall | 62.1 | 60.8 | 1.99 |
| g19 (nand2_1) | 3.72 | B to Y | fall | 71.1 | 71.3 | -0.22 |
| g19 (nand2_1) | 3.92 | B to Y | rise | 84.7 | 91.6 | -7.56 |
| g22 (nand2_1) | 2.99 | B to Y | fall | 66.2 | 66.7 | -0.76 |
| g22 (nand2_1) | 3.11 | B to Y | rise | 78.7 | 86.9 | -9.45 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | fall | 328.5 | 335.1 | -1.98 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | rise | 329.2 | 335.3 | -1.79 |
| u_direct_launch (dfxtp_1) | 3.27 | CLK to Q | fall | 331.5 | 330.6 | 0.28 |
| u_direct_launch (dfxtp_1) | 3.38 | CLK to Q | rise | 324.6 | 323.0 | 0.50 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | fall | 414.8 | 417.5 | -0.66 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | rise | 387.9 | 388.7 | -0.20 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | fall | 328.5 | 335.1 | -1.98 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | rise | 329.2 | 335.3 | -1.79 |
| u_n2 (dfrtp_4) | 3.84 | RESET_B to Q | fall | 317.9 | 314.9 | 0.95 |
| u_n6 (dfrtp_4) | 3.72 | RESET_B to Q | fall | 317.4 | 316.9 | 0.17 |

### Histograms

Arcs per error bin (%).

| class | edge | < -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | >= 10 |
|---|---|---|---|---|---|---|---|---|---|
| combinational | rise | 0 | 6 | 2 | 2 | 1 | 1 | 0 | 0 |
| combinational | fall | 0 | 0 | 4 | 4 | 3 | 1 | 0 | 0 |
| clock to Q | rise | 0 | 0 | 0 | 3 | 6 | 0 | 0 | 0 |
| clock to Q | fall | 0 | 0 | 0 | 4 | 5 | 0 | 0 | 0 |
| reset | fall | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 |

Plots: `build/correlate/plots/hot_dicorel_tt_100C_1v80_combinational_rise.png` `build/correlate/plots/hot_dicorel_tt_100C_1v80_combinational_fall.png` `build/correlate/plots/hot_dicorel_tt_100C_1v80_clock_to_q_rise.png` `build/correlate/plots/hot_dicorel_tt_100C_1v80_clock_to_q_fall.png` `build/correlate/plots/hot_dicorel_tt_100C_1v80_reset_fall.png`

### Misses

| instance | arc | edge | error (%) | error (ps) |
|---|---|---|---|---|
| g22 (nand2_1) | A to Y | rise | -8.94 | -6.2 |
| g16 (nand2_1) | B to Y | rise | -7.75 | -8.8 |
| g23 (nand2_1) | A to Y | rise | -7.55 | -5.9 |
| g23 (nand2_1) | B to Y | rise | -7.29 | -5.6 |
| g19 (nand2_1) | B to Y | rise | -7.56 | -6.9 |
| g22 (nand2_1) | B to Y | rise | -9.45 | -8.2 |

### Medians and worst errors

| class | edge | arcs | median (%) | worst (%) | worst (ps) | worst arc |
|---|---|---|---|---|---|---|
| combinational | rise | 12 | -4.87 | -9.45 | -8.2 | g22 B to Y |
| combinational | fall | 12 | -0.39 | -4.88 | -2.9 | g22 A to Y |
| clock to Q | rise | 9 | 0.05 | -1.79 | -6.0 | u_direct_capture CLK to Q |
| clock to Q | fall | 9 | 0.10 | -1.98 | -6.6 | u_direct_capture CLK to Q |
| reset | fall | 2 | 0.56 | 0.95 | 3.0 | u_n2 RESET_B to Q |

## cold, sky130_fd_sc_hd__ss_n40C_1v60 (kit)

| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|
| u_n3 (dfxtp_1) | 6.44 | CLK to Q | rise | 744.3 | 615.7 | 20.88 |
| g10 (nand2_1) | 3.59 | A to Y | fall | 123.4 | 105.4 | 17.05 |
| g22 (nand2_1) | 3.09 | A to Y | rise | 114.2 | 129.7 | -11.93 |
| u_n3 (dfxtp_1) | 6.17 | CLK to Q | fall | 625.5 | 628.1 | -0.41 |
| g10 (nand2_1) | 3.72 | A to Y | rise | 121.6 | 125.8 | -3.38 |
| g22 (nand2_1) | 2.95 | A to Y | fall | 97.2 | 90.3 | 7.75 |
| u_n1 (dfxtp_1) | 3.75 | CLK to Q | rise | 706.3 | 580.0 | 21.78 |
| g10 (nand2_1) | 3.59 | B to Y | fall | 106.3 | 93.6 | 13.55 |
| u_n1 (dfxtp_1) | 3.57 | CLK to Q | fall | 609.5 | 617.4 | -1.27 |
| g10 (nand2_1) | 3.72 | B to Y | rise | 126.3 | 132.6 | -4.79 |
| g11 (nand2_1) | 6.14 | A to Y | fall | 146.2 | 126.1 | 15.96 |
| g16 (nand2_1) | 6.47 | B to Y | rise | 187.8 | 206.6 | -9.08 |
| g23 (nand2_1) | 2.94 | A to Y | fall | 119.0 | 108.8 | 9.32 |
| g11 (nand2_1) | 6.50 | A to Y | rise | 159.6 | 163.4 | -2.34 |
| g16 (nand2_1) | 6.16 | B to Y | fall | 153.3 | 130.8 | 17.19 |
| g23 (nand2_1) | 3.06 | A to Y | rise | 126.3 | 144.1 | -12.33 |
| u_n6 (dfrtp_4) | 3.75 | CLK to Q | rise | 815.5 | 728.1 | 12.00 |
| g11 (nand2_1) | 6.14 | B to Y | fall | 120.6 | 97.1 | 24.17 |
| u_n6 (dfrtp_4) | 3.57 | CLK to Q | fall | 1044.1 | 970.6 | 7.57 |
| g11 (nand2_1) | 6.50 | B to Y | rise | 196.8 | 199.9 | -1.54 |
| u_n2 (dfrtp_4) | 3.72 | CLK to Q | rise | 815.3 | 728.1 | 11.98 |
| g16 (nand2_1) | 6.16 | A to Y | fall | 115.2 | 95.2 | 21.00 |
| u_n2 (dfrtp_4) | 3.59 | CLK to Q | fall | 1044.2 | 970.5 | 7.59 |
| g16 (nand2_1) | 6.47 | A to Y | rise | 183.2 | 183.1 | 0.07 |
| u_n7 (dfxtp_1) | 3.72 | CLK to Q | rise | 705.9 | 579.8 | 21.76 |
| g19 (nand2_1) | 3.57 | A to Y | fall | 100.6 | 91.3 | 10.17 |
| g23 (nand2_1) | 3.06 | B to Y | rise | 125.3 | 143.5 | -12.63 |
| u_n7 (dfxtp_1) | 3.59 | CLK to Q | fall | 609.7 | 617.1 | -1.21 |
| g19 (nand2_1) | 3.75 | A to Y | rise | 113.6 | 117.2 | -3.06 |
| g23 (nand2_1) | 2.94 | B to Y | fall | 103.0 | 91.8 | 12.26 |
| g19 (nand2_1) | 3.57 | B to Y | fall | 130.5 | 112.8 | 15.71 |
| g19 (nand2_1) | 3.75 | B to Y | rise | 150.8 | 165.4 | -8.82 |
| g22 (nand2_1) | 2.95 | B to Y | fall | 124.2 | 104.8 | 18.52 |
| g22 (nand2_1) | 3.09 | B to Y | rise | 140.6 | 161.2 | -12.79 |
| u_clock_gate (dlclkp_2) | 5.12 | CLK to GCLK | rise | 292.0 | 260.0 | 12.31 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | fall | 622.0 | 636.1 | -2.23 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | rise | 742.9 | 625.8 | 18.70 |
| u_clock_inverter (clkinv_1) | 5.20 | A to Y | rise | 124.8 | 124.7 | 0.10 |
| u_direct_latch (dlxtp_1) | 2.95 | GATE to Q | fall | 531.1 | 542.3 | -2.07 |
| u_direct_latch (dlxtp_1) | 3.09 | GATE to Q | rise | 697.5 | 624.8 | 11.64 |
| u_direct_launch (dfxtp_1) | 2.94 | CLK to Q | fall | 604.8 | 614.6 | -1.59 |
| u_direct_launch (dfxtp_1) | 3.06 | CLK to Q | rise | 696.3 | 572.4 | 21.64 |
| u_latch (dlxtp_1) | 3.04 | GATE to Q | fall | 531.7 | 542.5 | -1.99 |
| u_latch (dlxtp_1) | 3.25 | GATE to Q | rise | 700.0 | 619.3 | 13.02 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | fall | 914.1 | 771.8 | 18.44 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | rise | 693.5 | 726.3 | -4.51 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | fall | 622.0 | 636.1 | -2.23 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | rise | 742.9 | 625.8 | 18.70 |
| u_clock_gate (dlclkp_2) | 4.88 | CLK to GCLK | fall | 353.1 | 312.0 | 13.18 |
| u_clock_inverter (clkinv_1) | 4.76 | A to Y | fall | 117.7 | 102.4 | 14.86 |
| u_direct_latch (dlxtp_1) | 2.95 | D to Q | fall | 434.9 | 451.2 | -3.62 |
| u_direct_latch (dlxtp_1) | 3.09 | D to Q | rise | 743.1 | 662.6 | 12.15 |
| u_latch (dlxtp_1) | 3.04 | D to Q | fall | 444.7 | 454.5 | -2.14 |
| u_latch (dlxtp_1) | 3.25 | D to Q | rise | 748.1 | 660.0 | 13.35 |
| u_n2 (dfrtp_4) | 3.59 | RESET_B to Q | fall | 772.2 | 600.4 | 28.62 |
| u_n6 (dfrtp_4) | 3.57 | RESET_B to Q | fall | 772.0 | 603.2 | 27.99 |

### Histograms

Arcs per error bin (%).

| class | edge | < -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | >= 10 |
|---|---|---|---|---|---|---|---|---|---|
| combinational | rise | 4 | 2 | 4 | 1 | 2 | 0 | 0 | 0 |
| combinational | fall | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 11 |
| clock to Q | rise | 0 | 0 | 1 | 0 | 0 | 0 | 0 | 8 |
| clock to Q | fall | 0 | 0 | 2 | 4 | 0 | 0 | 2 | 1 |
| reset | fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |
| latch D to Q | rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |
| latch D to Q | fall | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 |
| latch GATE to Q | rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 2 |
| latch GATE to Q | fall | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| clock gate | rise | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| clock gate | fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |

Plots: `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_combinational_rise.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_combinational_fall.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_clock_to_q_rise.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_clock_to_q_fall.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_reset_fall.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_latch_d_to_q_rise.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_latch_d_to_q_fall.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_latch_gate_to_q_rise.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_latch_gate_to_q_fall.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_clock_gate_rise.png` `build/correlate/plots/cold_sky130_fd_sc_hd__ss_n40C_1v60_clock_gate_fall.png`

### Misses

Misses of the kit's Liberty are findings. They are listed here and fail nothing.

| instance | arc | edge | error (%) | error (ps) |
|---|---|---|---|---|
| u_n3 (dfxtp_1) | CLK to Q | rise | 20.88 | 128.6 |
| g10 (nand2_1) | A to Y | fall | 17.05 | 18.0 |
| g22 (nand2_1) | A to Y | rise | -11.93 | -15.5 |
| g22 (nand2_1) | A to Y | fall | 7.75 | 7.0 |
| u_n1 (dfxtp_1) | CLK to Q | rise | 21.78 | 126.3 |
| g10 (nand2_1) | B to Y | fall | 13.55 | 12.7 |
| g11 (nand2_1) | A to Y | fall | 15.96 | 20.1 |
| g16 (nand2_1) | B to Y | rise | -9.08 | -18.8 |
| g23 (nand2_1) | A to Y | fall | 9.32 | 10.1 |
| g16 (nand2_1) | B to Y | fall | 17.19 | 22.5 |
| g23 (nand2_1) | A to Y | rise | -12.33 | -17.8 |
| u_n6 (dfrtp_4) | CLK to Q | rise | 12.00 | 87.4 |
| g11 (nand2_1) | B to Y | fall | 24.17 | 23.5 |
| u_n6 (dfrtp_4) | CLK to Q | fall | 7.57 | 73.4 |
| u_n2 (dfrtp_4) | CLK to Q | rise | 11.98 | 87.2 |
| g16 (nand2_1) | A to Y | fall | 21.00 | 20.0 |
| u_n2 (dfrtp_4) | CLK to Q | fall | 7.59 | 73.7 |
| u_n7 (dfxtp_1) | CLK to Q | rise | 21.76 | 126.2 |
| g19 (nand2_1) | A to Y | fall | 10.17 | 9.3 |
| g23 (nand2_1) | B to Y | rise | -12.63 | -18.1 |
| g23 (nand2_1) | B to Y | fall | 12.26 | 11.3 |
| g19 (nand2_1) | B to Y | fall | 15.71 | 17.7 |
| g19 (nand2_1) | B to Y | rise | -8.82 | -14.6 |
| g22 (nand2_1) | B to Y | fall | 18.52 | 19.4 |
| g22 (nand2_1) | B to Y | rise | -12.79 | -20.6 |
| u_clock_gate (dlclkp_2) | CLK to GCLK | rise | 12.31 | 32.0 |
| u_direct_capture (sdfxtp_1) | CLK to Q | rise | 18.70 | 117.0 |
| u_direct_latch (dlxtp_1) | GATE to Q | rise | 11.64 | 72.7 |
| u_direct_launch (dfxtp_1) | CLK to Q | rise | 21.64 | 123.9 |
| u_latch (dlxtp_1) | GATE to Q | rise | 13.02 | 80.6 |
| u_latch_capture (edfxtp_1) | CLK to Q | fall | 18.44 | 142.3 |
| u_n22 (sdfxtp_1) | CLK to Q | rise | 18.70 | 117.0 |
| u_clock_gate (dlclkp_2) | CLK to GCLK | fall | 13.18 | 41.1 |
| u_clock_inverter (clkinv_1) | A to Y | fall | 14.86 | 15.2 |
| u_direct_latch (dlxtp_1) | D to Q | rise | 12.15 | 80.5 |
| u_latch (dlxtp_1) | D to Q | rise | 13.35 | 88.1 |
| u_n2 (dfrtp_4) | RESET_B to Q | fall | 28.62 | 171.8 |
| u_n6 (dfrtp_4) | RESET_B to Q | fall | 27.99 | 168.8 |

### Medians and worst errors

| class | edge | arcs | median (%) | worst (%) | worst (ps) | worst arc |
|---|---|---|---|---|---|---|
| combinational | rise | 13 | -4.79 | -12.79 | -20.6 | g22 B to Y |
| combinational | fall | 13 | 15.71 | 24.17 | 23.5 | g11 B to Y |
| clock to Q | rise | 9 | 18.70 | 21.78 | 126.3 | u_n1 CLK to Q |
| clock to Q | fall | 9 | -1.21 | 18.44 | 142.3 | u_latch_capture CLK to Q |
| reset | fall | 2 | 28.30 | 28.62 | 171.8 | u_n2 RESET_B to Q |
| latch D to Q | rise | 2 | 12.75 | 13.35 | 88.1 | u_latch D to Q |
| latch D to Q | fall | 2 | -2.88 | -3.62 | -16.3 | u_direct_latch D to Q |
| latch GATE to Q | rise | 2 | 12.33 | 13.02 | 80.6 | u_latch GATE to Q |
| latch GATE to Q | fall | 2 | -2.03 | -2.07 | -11.3 | u_direct_latch GATE to Q |
| clock gate | rise | 1 | 12.31 | 12.31 | 32.0 | u_clock_gate CLK to GCLK |
| clock gate | fall | 1 | 13.18 | 13.18 | 41.1 | u_clock_gate CLK to GCLK |

## cold, dicorel_ss_n40C_1v60 (ours)

| instance | load (fF) | arc | edge | report_dcalc (ps) | ngspice (ps) | error (%) |
|---|---|---|---|---|---|---|
| u_n3 (dfxtp_1) | 6.13 | CLK to Q | rise | 617.2 | 615.7 | 0.25 |
| g10 (nand2_1) | 3.43 | A to Y | fall | 103.7 | 105.4 | -1.62 |
| g22 (nand2_1) | 2.95 | A to Y | rise | 115.8 | 129.7 | -10.74 |
| u_n3 (dfxtp_1) | 5.85 | CLK to Q | fall | 630.4 | 628.1 | 0.38 |
| g10 (nand2_1) | 3.56 | A to Y | rise | 120.6 | 125.8 | -4.11 |
| g22 (nand2_1) | 2.90 | A to Y | fall | 87.1 | 90.3 | -3.45 |
| u_n1 (dfxtp_1) | 3.61 | CLK to Q | rise | 581.1 | 580.0 | 0.19 |
| g10 (nand2_1) | 3.43 | B to Y | fall | 89.4 | 93.6 | -4.49 |
| u_n1 (dfxtp_1) | 3.43 | CLK to Q | fall | 617.2 | 617.4 | -0.02 |
| g10 (nand2_1) | 3.56 | B to Y | rise | 129.7 | 132.6 | -2.18 |
| g11 (nand2_1) | 5.85 | A to Y | fall | 122.8 | 126.1 | -2.62 |
| g16 (nand2_1) | 6.17 | B to Y | rise | 189.2 | 206.6 | -8.42 |
| g23 (nand2_1) | 2.94 | A to Y | fall | 105.3 | 108.8 | -3.19 |
| g11 (nand2_1) | 6.22 | A to Y | rise | 158.5 | 163.4 | -2.99 |
| g16 (nand2_1) | 5.85 | B to Y | fall | 131.3 | 130.8 | 0.33 |
| g23 (nand2_1) | 3.06 | A to Y | rise | 126.5 | 144.1 | -12.21 |
| g11 (nand2_1) | 5.85 | B to Y | fall | 100.5 | 97.1 | 3.53 |
| g11 (nand2_1) | 6.22 | B to Y | rise | 205.2 | 199.9 | 2.67 |
| g16 (nand2_1) | 5.85 | A to Y | fall | 96.8 | 95.2 | 1.65 |
| g16 (nand2_1) | 6.17 | A to Y | rise | 188.1 | 183.1 | 2.73 |
| u_n7 (dfxtp_1) | 3.56 | CLK to Q | rise | 580.5 | 579.8 | 0.12 |
| g19 (nand2_1) | 3.43 | A to Y | fall | 85.7 | 91.3 | -6.12 |
| g23 (nand2_1) | 3.06 | B to Y | rise | 131.4 | 143.5 | -8.40 |
| u_n7 (dfxtp_1) | 3.43 | CLK to Q | fall | 617.2 | 617.1 | 0.01 |
| g19 (nand2_1) | 3.61 | A to Y | rise | 114.6 | 117.2 | -2.24 |
| g23 (nand2_1) | 2.94 | B to Y | fall | 91.2 | 91.8 | -0.62 |
| g19 (nand2_1) | 3.43 | B to Y | fall | 112.6 | 112.8 | -0.12 |
| g19 (nand2_1) | 3.61 | B to Y | rise | 152.7 | 165.4 | -7.67 |
| g22 (nand2_1) | 2.90 | B to Y | fall | 107.8 | 104.8 | 2.91 |
| g22 (nand2_1) | 2.95 | B to Y | rise | 141.6 | 161.2 | -12.20 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | fall | 621.8 | 636.1 | -2.25 |
| u_direct_capture (sdfxtp_1) | 6.50 | CLK to Q | rise | 617.4 | 625.8 | -1.34 |
| u_direct_launch (dfxtp_1) | 2.94 | CLK to Q | fall | 614.0 | 614.6 | -0.09 |
| u_direct_launch (dfxtp_1) | 3.06 | CLK to Q | rise | 573.1 | 572.4 | 0.13 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | fall | 763.9 | 771.8 | -1.03 |
| u_latch_capture (edfxtp_1) | 6.50 | CLK to Q | rise | 725.5 | 726.3 | -0.10 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | fall | 621.8 | 636.1 | -2.25 |
| u_n22 (sdfxtp_1) | 6.50 | CLK to Q | rise | 617.4 | 625.8 | -1.34 |

### Histograms

Arcs per error bin (%).

| class | edge | < -10 | -10 to -5 | -5 to -2 | -2 to 0 | 0 to 2 | 2 to 5 | 5 to 10 | >= 10 |
|---|---|---|---|---|---|---|---|---|---|
| combinational | rise | 3 | 3 | 4 | 0 | 0 | 2 | 0 | 0 |
| combinational | fall | 0 | 1 | 4 | 3 | 2 | 2 | 0 | 0 |
| clock to Q | rise | 0 | 0 | 0 | 3 | 4 | 0 | 0 | 0 |
| clock to Q | fall | 0 | 0 | 2 | 3 | 2 | 0 | 0 | 0 |

Plots: `build/correlate/plots/cold_dicorel_ss_n40C_1v60_combinational_rise.png` `build/correlate/plots/cold_dicorel_ss_n40C_1v60_combinational_fall.png` `build/correlate/plots/cold_dicorel_ss_n40C_1v60_clock_to_q_rise.png` `build/correlate/plots/cold_dicorel_ss_n40C_1v60_clock_to_q_fall.png`

### Misses

| instance | arc | edge | error (%) | error (ps) |
|---|---|---|---|---|
| g22 (nand2_1) | A to Y | rise | -10.74 | -13.9 |
| g16 (nand2_1) | B to Y | rise | -8.42 | -17.4 |
| g23 (nand2_1) | A to Y | rise | -12.21 | -17.6 |
| g19 (nand2_1) | A to Y | fall | -6.12 | -5.6 |
| g23 (nand2_1) | B to Y | rise | -8.40 | -12.0 |
| g19 (nand2_1) | B to Y | rise | -7.67 | -12.7 |
| g22 (nand2_1) | B to Y | rise | -12.20 | -19.7 |

### Medians and worst errors

| class | edge | arcs | median (%) | worst (%) | worst (ps) | worst arc |
|---|---|---|---|---|---|---|
| combinational | rise | 12 | -5.89 | -12.21 | -17.6 | g23 A to Y |
| combinational | fall | 12 | -1.12 | -6.12 | -5.6 | g19 A to Y |
| clock to Q | rise | 7 | 0.12 | -1.34 | -8.4 | u_direct_capture CLK to Q |
| clock to Q | fall | 7 | -0.09 | -2.25 | -14.3 | u_direct_capture CLK to Q |

## Decks

- hot: 36 decks (28 from write_path_spice, 8 of our own), 16 simulated in this run with 38 s of ngspice, 20 taken from the cache
- cold: 36 decks (28 from write_path_spice, 8 of our own), 24 simulated in this run with 75 s of ngspice, 12 taken from the cache
