# Early and late sigma at the cold reference point

Made by `bin/dicorel scripts/early_late_study.tcl -corner cold -variants {ci whole load reference} -samples 200 -out reports/early_late_cold_paired.md`.
200 samples, seed base 17000 (sample k has seed base + k), one deck a sample holding every search below, so the variants see the same draw.

| search | timing_type | table | mean (ps) | sigma (ps) | early (ps) | n | late (ps) | n | early/late | bootstrap 95% | skewness |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---:|
| ci | setup_rising | rise_constraint | 879.2 | 153.09 | 146.08 | 107 | 161.59 | 93 | 0.904 | 0.762 to 1.103 | 0.11 |
| ci | hold_rising | rise_constraint | -703.9 | 153.80 | 157.61 | 98 | 150.83 | 102 | 1.045 | 0.883 to 1.276 | -0.09 |
| whole | setup_rising | rise_constraint | 879.2 | 153.09 | 146.08 | 107 | 161.59 | 93 | 0.904 | 0.762 to 1.103 | 0.11 |
| whole | hold_rising | rise_constraint | -703.9 | 153.80 | 157.61 | 98 | 150.83 | 102 | 1.045 | 0.883 to 1.276 | -0.09 |
| load | setup_rising | rise_constraint | 874.7 | 153.13 | 146.81 | 106 | 160.76 | 94 | 0.913 | 0.762 to 1.103 | 0.11 |
| load | hold_rising | rise_constraint | -704.1 | 153.77 | 157.56 | 98 | 150.81 | 102 | 1.045 | 0.883 to 1.277 | -0.09 |
| reference | setup_rising | rise_constraint | 879.2 | 153.09 | 146.08 | 107 | 161.59 | 93 | 0.904 | 0.762 to 1.103 | 0.11 |
| reference | hold_rising | rise_constraint | -703.9 | 153.80 | 157.61 | 98 | 150.83 | 102 | 1.045 | 0.883 to 1.276 | -0.09 |

Each variant against the CI search of the same sample:

| search | timing_type | table | samples that differ | mean difference (ps) | largest difference (ps) |
|---|---|---|---:|---:|---:|
| whole | setup_rising | rise_constraint | 0 of 200 | 0.00 | 0 |
| whole | hold_rising | rise_constraint | 0 of 200 | 0.00 | 0 |
| load | setup_rising | rise_constraint | 200 of 200 | -4.53 | -6 |
| load | hold_rising | rise_constraint | 55 of 200 | -0.27 | -1 |
| reference | setup_rising | rise_constraint | 0 of 200 | 0.00 | 0 |
| reference | hold_rising | rise_constraint | 0 of 200 | 0.00 | 0 |
