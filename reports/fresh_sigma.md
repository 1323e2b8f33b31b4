# Fresh CLK to Q sigma, sky130_fd_sc_hd__dfxtp_1, hot corner

Made by `make fresh-sigma (bin/dicorel scripts/fresh_sigma.tcl -corner hot -cell sky130_fd_sc_hd__dfxtp_1 -out reports/fresh_sigma.md)`.

Each of 1000 mismatch samples (seed base 9000, sample k at seed base + k) ran one deck
with the CLK to Q point at CLK 0.0531329 ns and 0.00349805 pF alone. Each table is judged
against the committed sigma with the chi-square 95% interval of this run's count,
or within 0.5 ps. Values are in ps.

| table | sigma | n | committed | committed n | interval | result |
|---|---:|---:|---:|---:|---|---|
| cell_rise | 9.219 | 1000 | 9.019 | 1000 | 8.624 to 9.414 | pass |
| cell_fall | 7.554 | 1000 | 7.179 | 1000 | 6.864 to 7.493 | pass |
| rise_transition | 0.764 | 1000 | 0.761 | 1000 | 0.727 to 0.794 | pass |
| fall_transition | 0.805 | 1000 | 0.785 | 1000 | 0.750 to 0.819 | pass |
