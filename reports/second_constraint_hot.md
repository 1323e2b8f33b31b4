# Second source of constraint sigma, hot corner

Made by `make second-source (bin/dicorel scripts/second_constraint.tcl -corner hot -samples 50 -out reports/second_constraint_hot.md)`.

The point is position 1, 2 of the constraint index of
sky130_fd_sc_hd__dfxtp_1 in sky130_fd_sc_hd__tt_100C_1v80, a CLK slew of 0.01 ns and a D slew
of 0.5 ns, with 0.0005 pF on Q. Each of 50 mismatch samples
(seed base 21000, sample k at seed base + k) ran one deck of
decks/second_constraint.sp with the searches below one after the other. A search runs the
reference offset +1426 ps and the low end -1426 ps, then halves on whole ps.

Early and late are judged by the seed rule against the committed statistics, with n the
count of this run on that side. The mean passes when it lies within 3 standard errors
plus 2 ps of the committed nominal value. Values are in ps.

| timing_type | table | committed nominal | mean | standard error | bound | mean check |
|---|---|---:|---:|---:|---:|---|
| setup_rising | rise_constraint | 174 | 172.22 | 3.51 | 12.53 | pass |
| hold_rising | rise_constraint | -118 | -116.06 | 3.50 | 12.50 | pass |

| timing_type | table | side | sigma | n | committed | committed n | interval | seed rule |
|---|---|---|---:|---:|---:|---:|---|---|
| setup_rising | rise_constraint | early | 26.0326 | 24 | 28.8491 | 95 | 20.5659 to 37.1186 | pass |
| setup_rising | rise_constraint | late | 24.1707 | 26 | 26.587 | 105 | 19.2602 to 33.9009 | pass |
| hold_rising | rise_constraint | early | 25.1673 | 24 | 25.6254 | 105 | 18.2678 to 32.9709 | pass |
| hold_rising | rise_constraint | late | 24.8329 | 26 | 27.736 | 95 | 20.0926 to 35.3659 | pass |

| timing_type | table | transients a search | fewest | most |
|---|---|---:|---:|---:|
| setup_rising | rise_constraint | 13.60 | 13 | 14 |
| hold_rising | rise_constraint | 13.52 | 13 | 14 |

ngspice ran 50 sample decks, 12.6 s each on average, 632 s in all, on 4 workers.

Every table passes the mean check and the seed rule on both sides.

## Samples

| sample | setup_rising rise_constraint | hold_rising rise_constraint |
|---:|---:|---:|
| 1 | 131 | -73 |
| 2 | 169 | -115 |
| 3 | 155 | -97 |
| 4 | 191 | -134 |
| 5 | 199 | -141 |
| 6 | 171 | -119 |
| 7 | 160 | -97 |
| 8 | 186 | -132 |
| 9 | 173 | -115 |
| 10 | 170 | -115 |
| 11 | 192 | -139 |
| 12 | 174 | -120 |
| 13 | 186 | -133 |
| 14 | 182 | -127 |
| 15 | 140 | -78 |
| 16 | 208 | -155 |
| 17 | 192 | -132 |
| 18 | 128 | -78 |
| 19 | 133 | -71 |
| 20 | 187 | -130 |
| 21 | 182 | -123 |
| 22 | 147 | -91 |
| 23 | 205 | -145 |
| 24 | 130 | -76 |
| 25 | 195 | -145 |
| 26 | 177 | -115 |
| 27 | 156 | -99 |
| 28 | 165 | -110 |
| 29 | 140 | -85 |
| 30 | 177 | -115 |
| 31 | 161 | -104 |
| 32 | 150 | -93 |
| 33 | 207 | -148 |
| 34 | 183 | -122 |
| 35 | 163 | -116 |
| 36 | 221 | -164 |
| 37 | 217 | -163 |
| 38 | 174 | -119 |
| 39 | 202 | -148 |
| 40 | 194 | -136 |
| 41 | 136 | -83 |
| 42 | 207 | -146 |
| 43 | 189 | -131 |
| 44 | 142 | -91 |
| 45 | 151 | -97 |
| 46 | 141 | -88 |
| 47 | 147 | -90 |
| 48 | 170 | -114 |
| 49 | 161 | -104 |
| 50 | 194 | -141 |
