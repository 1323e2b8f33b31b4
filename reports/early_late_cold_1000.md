# Early and late sigma at the cold reference point

Made by `bin/dicorel scripts/early_late_study.tcl -corner cold -variants ci -samples 1000 -out reports/early_late_cold_1000.md`.
1000 samples, seed base 17000 (sample k has seed base + k), one deck a sample holding every search below, so the variants see the same draw.

| search | timing_type | table | mean (ps) | sigma (ps) | early (ps) | n | late (ps) | n | early/late | bootstrap 95% | skewness |
|---|---|---|---:|---:|---:|---:|---:|---:|---:|---|---:|
| ci | setup_rising | rise_constraint | 863.9 | 149.14 | 147.20 | 511 | 151.29 | 489 | 0.973 | 0.900 to 1.053 | 0.02 |
| ci | hold_rising | rise_constraint | -689.5 | 148.58 | 150.59 | 489 | 146.77 | 511 | 1.026 | 0.945 to 1.105 | -0.01 |
