Written by studies/point_cost/run from the decks of a signoff run of the array
bench, the unmismatched run and samples 1 to 2 of each corner, with 2 ngspice
at once. CPU seconds per point after the set-up, medians over the decks.

| Corner | Gate mode | Decks | Newton first (s) | Gmin stepping (s) | Iterations, Newton first | Iterations, gmin stepping | Set-up (s) | Largest change (mV) | Fallbacks |
|---|---|---|---|---|---|---|---|---|---|
| tt | grounded | 3 | 0.403 | 0.114 | 491 | 90 | 0.83 | 0.0109 | 0 |
| ss_hot | grounded | 3 | 0.253 | 0.067 | 445 | 65 | 0.65 | 0.0000 | 0 |
| ff_hot | grounded | 3 | 0.132 | 0.065 | 196 | 67 | 0.75 | 0.0004 | 0 |
| tt | rival | 3 | 0.253 | 0.099 | 295 | 83 | 1.02 | 0.0172 | 0 |
| tt_low | rival | 3 | 0.201 | 0.113 | 278 | 84 | 0.88 | 0.0000 | 0 |
| ss_cold | rival | 3 | 0.083 | 0.086 | 100 | 105 | 0.78 | 0.0452 | 0 |
| ss_hot | rival | 3 | 0.336 | 0.078 | 477 | 76 | 0.79 | 0.0001 | 0 |
| ff_cold | rival | 3 | 0.151 | 0.093 | 181 | 88 | 0.80 | 0.0000 | 0 |
| ff_hot | rival | 3 | 0.331 | 0.078 | 449 | 71 | 0.85 | 0.0005 | 0 |
| lowv | rival | 3 | 0.108 | 0.117 | 76 | 104 | 1.03 | 0.0411 | 0 |
