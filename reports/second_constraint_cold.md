# Second source of constraint sigma, cold corner

Made by `make second-source (bin/dicorel scripts/second_constraint.tcl -corner cold -samples 50 -out reports/second_constraint_cold.md)`.

The point is position 1, 2 of the constraint index of
sky130_fd_sc_hd__dfxtp_1 in sky130_fd_sc_hd__ss_n40C_1v60, a CLK slew of 0.01 ns and a D slew
of 2.5 ns, with 0.0005 pF on Q. Each of 50 mismatch samples
(seed base 21000, sample k at seed base + k) ran one deck of
decks/second_constraint.sp with the searches below one after the other. A search runs the
reference offset +3092 ps and the low end -3092 ps, then halves on whole ps.

Early and late are judged by the seed rule against the committed statistics, with n the
count of this run on that side. The mean passes when it lies within 3 standard errors
plus 2 ps of the committed nominal value. Values are in ps.

| timing_type | table | committed nominal | mean | standard error | bound | mean check |
|---|---|---:|---:|---:|---:|---|
| setup_rising | rise_constraint | 863 | 853.66 | 20.11 | 62.33 | pass |
| hold_rising | rise_constraint | -688 | -676.48 | 20.50 | 63.51 | pass |

| timing_type | table | side | sigma | n | committed | committed n | interval | seed rule |
|---|---|---|---:|---:|---:|---:|---|---|
| setup_rising | rise_constraint | early | 154.078 | 23 | 161.501 | 94 | 114.107 to 208.821 | pass |
| setup_rising | rise_constraint | late | 134.261 | 27 | 145.575 | 106 | 106.226 to 184.853 | pass |
| hold_rising | rise_constraint | early | 137.828 | 27 | 143.719 | 107 | 104.871 to 182.497 | pass |
| hold_rising | rise_constraint | late | 156.099 | 23 | 161 | 93 | 113.753 to 208.173 | pass |

| timing_type | table | transients a search | fewest | most |
|---|---|---:|---:|---:|
| setup_rising | rise_constraint | 14.70 | 14 | 15 |
| hold_rising | rise_constraint | 14.70 | 14 | 15 |

ngspice ran 50 sample decks, 19.8 s each on average, 990 s in all, on 4 workers.

Every table passes the mean check and the seed rule on both sides.

## Samples

| sample | setup_rising rise_constraint | hold_rising rise_constraint |
|---:|---:|---:|
| 1 | 630 | -434 |
| 2 | 872 | -693 |
| 3 | 743 | -557 |
| 4 | 970 | -796 |
| 5 | 997 | -809 |
| 6 | 853 | -693 |
| 7 | 753 | -555 |
| 8 | 933 | -765 |
| 9 | 853 | -671 |
| 10 | 857 | -676 |
| 11 | 981 | -819 |
| 12 | 900 | -731 |
| 13 | 933 | -774 |
| 14 | 914 | -752 |
| 15 | 632 | -439 |
| 16 | 1082 | -915 |
| 17 | 959 | -768 |
| 18 | 607 | -448 |
| 19 | 609 | -409 |
| 20 | 930 | -755 |
| 21 | 897 | -709 |
| 22 | 718 | -535 |
| 23 | 1022 | -835 |
| 24 | 625 | -459 |
| 25 | 995 | -839 |
| 26 | 859 | -663 |
| 27 | 754 | -574 |
| 28 | 826 | -651 |
| 29 | 659 | -487 |
| 30 | 884 | -683 |
| 31 | 810 | -613 |
| 32 | 702 | -524 |
| 33 | 1032 | -858 |
| 34 | 883 | -694 |
| 35 | 841 | -688 |
| 36 | 1103 | -937 |
| 37 | 1129 | -964 |
| 38 | 859 | -679 |
| 39 | 1044 | -875 |
| 40 | 993 | -810 |
| 41 | 636 | -466 |
| 42 | 1027 | -837 |
| 43 | 930 | -743 |
| 44 | 708 | -540 |
| 45 | 732 | -563 |
| 46 | 709 | -543 |
| 47 | 694 | -517 |
| 48 | 841 | -670 |
| 49 | 778 | -592 |
| 50 | 985 | -817 |
