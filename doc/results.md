# Results of the oscillator

Written by `doc/study/results_table.py` from the clean-clone CI run of commit afa3aac (make test held to two cores, 2855 s). The loop's rows run the tile as
its schematic. The psrr rows run the core's blocks one by one, each laid-out block as its
extraction. Each cell is the worst figure at that corner, the one nearest its limit or
furthest past it. The margin is the distance of the worst corner's figure to the limit,
negative where the limit is missed. Stretch rows gate nothing.

| row | limit | unit | tt_27 | tt_0 | tt_60 | ss_0 | ss_60 | ff_0 | ff_60 | sf_0 | sf_60 | fs_0 | fs_60 | rc_low_27 | rc_high_27 | worst corner | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code_error | at least -30 and at most 30 | % | 1.351 | -0.8726 | 2.089 | 1.093 | 1.989 | -0.952 | 1.866 | -1.695 | 1.102 | 1.834 | 2.671 |  |  | fs_60 | 27.33 |
| code_error_tt | at least -30 and at most 30 | % | 1.351 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 28.65 |
| code_step | at least 0 | % | 5.305 | 5.188 | 5.098 | 4.869 | 5.149 | 5.163 | 5.346 | 5.152 | 5.115 | 4.987 | 5.05 |  |  | ss_0 | 4.869 |
| supply_shift | at most 3 | % | 0.2321 | 0.2293 | 0.155 | 0.3051 | 0.08707 | 0.2025 | 0.176 | 0.0955 | 0.1039 | 0.4317 | 0.1568 |  |  | fs_0 | 2.568 |
| psrr | at least 34 | dB | 46.77 | 46.2 | 47.5 | 46.14 | 47.43 | 46.2 | 47.59 | 45.64 | 46.84 | 46.63 | 47.84 |  |  | sf_0 | 11.64 |
| supply_current | at most 500 | nA | 121.2 | 108.5 | 136 | 105.9 | 134.4 | 109.9 | 138.1 | 109.4 | 135.3 | 108.2 | 135.8 |  |  | ff_60 | 361.9 |
| mismatch_code0 | at most 0.03 |  | 0.01732 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01268 |
| mismatch_code7 | at most 0.03 |  | 0.01736 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01264 |
| area | at most 50000 | um2 |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
| accuracy_10pct (stretch) | at least -10 and at most 10 | % | 1.351 | -0.8726 | 2.089 | 1.093 | 1.989 | -0.952 | 1.866 | -1.695 | 1.102 | 1.834 | 2.671 | 35.6 | -23.09 | rc_low_27 | -25.6 |
| passive_extremes (stretch) | at least -30 and at most 30 | % |  |  |  |  |  |  |  |  |  |  |  | 35.6 | -23.09 | rc_low_27 | -5.598 |
| psrr_46db (stretch) | at least 46 | dB | 46.77 | 46.2 | 47.5 | 46.14 | 47.43 | 46.2 | 47.59 | 45.64 | 46.84 | 46.63 | 47.84 | 47.36 | 46.25 | sf_0 | -0.3564 |
| startup (stretch) | at most 1.5 | periods | 0.5906 | 0.6922 | 0.5814 | 0.7553 | 0.5843 | 0.6607 | 0.5664 | 0.6767 | 0.5819 | 0.7318 | 0.5791 | 0.4594 | 0.7513 | ss_0 | 0.7447 |
| ripple (stretch) | at most 1 | % |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
