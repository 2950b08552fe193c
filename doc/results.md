# Results of the oscillator on its schematic

Written by `doc/study/results_table.py` from the clean-clone CI run of commit 2e25e51 held to two cores (`.ci/run`, whose `make test` left `build/signoff/rosc/spec/values.csv`). Each cell is the worst figure at that
corner, the one nearest its limit or furthest past it. The margin is the distance of the
worst corner's figure to the limit, negative where the limit is missed. Stretch rows gate
nothing.

| row | limit | unit | tt_27 | tt_0 | tt_60 | ss_0 | ss_60 | ff_0 | ff_60 | sf_0 | sf_60 | fs_0 | fs_60 | rc_low_27 | rc_high_27 | worst corner | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code_error | at least -30 and at most 30 | % | 1.341 | -0.8798 | 1.892 | 0.8742 | 1.963 | -0.9653 | 1.814 | -1.788 | 1.131 | 1.674 | 2.61 |  |  | fs_60 | 27.39 |
| code_error_tt | at least -30 and at most 30 | % | 1.341 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 28.66 |
| code_step | at least 0 | % | 5.058 | 5.259 | 5.111 | 5.212 | 5.08 | 5.168 | 5.11 | 4.931 | 5.092 | 5.072 | 5.093 |  |  | sf_0 | 4.931 |
| supply_shift | at most 3 | % | 0.04377 | 0.1698 | 0.0458 | 0.3474 | 0.05493 | 0.4101 | 0.09458 | 0.08397 | 0.06164 | 0.1215 | 0.1567 |  |  | ff_0 | 2.59 |
| psrr | at least 34 | dB | 50.61 | 49.73 | 51.57 | 49.56 | 51.43 | 49.94 | 51.71 | 49.15 | 50.99 | 50.3 | 52.31 |  |  | sf_0 | 15.15 |
| supply_current | at most 500 | nA | 128 | 134.4 | 143.9 | 128.4 | 152.7 | 119.5 | 164.1 | 129.6 | 158.3 | 133.4 | 156.8 |  |  | ff_60 | 335.9 |
| mismatch_code0 | at most 0.03 |  | 0.01954 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01046 |
| mismatch_code7 | at most 0.03 |  | 0.01842 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01158 |
| area | at most 50000 | um2 |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
| accuracy_10pct (stretch) | at least -10 and at most 10 | % | 1.341 | -0.8798 | 1.892 | 0.8742 | 1.963 | -0.9653 | 1.814 | -1.788 | 1.131 | 1.674 | 2.61 | 35.41 | -23.12 | rc_low_27 | -25.41 |
| passive_extremes (stretch) | at least -30 and at most 30 | % |  |  |  |  |  |  |  |  |  |  |  | 35.41 | -23.12 | rc_low_27 | -5.406 |
| psrr_46db (stretch) | at least 46 | dB | 50.61 | 49.73 | 51.57 | 49.56 | 51.43 | 49.94 | 51.71 | 49.15 | 50.99 | 50.3 | 52.31 | 51.62 | 49.86 | sf_0 | 3.15 |
| startup (stretch) | at most 1.5 | periods | 0.6105 | 0.7038 | 0.5743 | 0.7581 | 0.5778 | 0.6698 | 0.571 | 0.6947 | 0.5807 | 0.7254 | 0.5652 | 0.472 | 0.7691 | rc_high_27 | 0.7309 |
| ripple (stretch) | at most 1 | % |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
