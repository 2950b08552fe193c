# Results of the oscillator on its schematic

Written by `doc/study/results_table.py` from the clean-clone CI run of commit a599a35. Each cell is the worst figure at that
corner, the one nearest its limit or furthest past it. The margin is the distance of the
worst corner's figure to the limit, negative where the limit is missed. Stretch rows gate
nothing.

| row | limit | unit | tt_27 | tt_0 | tt_60 | ss_0 | ss_60 | ff_0 | ff_60 | sf_0 | sf_60 | fs_0 | fs_60 | rc_low_27 | rc_high_27 | worst corner | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code_error | at least -30 and at most 30 | % | 1.329 | -0.9028 | 1.904 | 0.9205 | 1.974 | -0.991 | 1.818 | -1.732 | 1.12 | 1.702 | 2.767 |  |  | fs_60 | 27.23 |
| code_error_tt | at least -30 and at most 30 | % | 1.329 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 28.67 |
| code_step | at least 0 | % | 5.069 | 5.379 | 5.126 | 5.036 | 5.098 | 5.144 | 5.109 | 5.094 | 5.085 | 5.025 | 4.953 |  |  | fs_60 | 4.953 |
| supply_shift | at most 3 | % | 0.1054 | 0.1323 | 0.0575 | 0.398 | 0.05512 | 0.2074 | 0.06373 | 0.04976 | 0.08546 | 0.1188 | 0.074 |  |  | ss_0 | 2.602 |
| psrr | at least 34 | dB | 50.63 | 49.73 | 51.57 | 49.59 | 51.43 | 49.88 | 51.68 | 49.15 | 50.98 | 50.33 | 52.13 |  |  | sf_0 | 15.15 |
| supply_current | at most 500 | nA | 129.2 | 128.3 | 156.8 | 121.7 | 139.9 | 135.6 | 160.3 | 135.8 | 145.8 | 115.9 | 158 |  |  | ff_60 | 339.7 |
| mismatch_code0 | at most 0.03 |  | 0.01934 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01066 |
| mismatch_code7 | at most 0.03 |  | 0.01799 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01201 |
| area | at most 50000 | um2 |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
| accuracy_10pct (stretch) | at least -10 and at most 10 | % | 1.329 | -0.9028 | 1.904 | 0.9205 | 1.974 | -0.991 | 1.818 | -1.732 | 1.12 | 1.702 | 2.767 | 35.38 | -23.11 | rc_low_27 | -25.38 |
| passive_extremes (stretch) | at least -30 and at most 30 | % |  |  |  |  |  |  |  |  |  |  |  | 35.38 | -23.11 | rc_low_27 | -5.383 |
| psrr_46db (stretch) | at least 46 | dB | 50.63 | 49.73 | 51.57 | 49.59 | 51.43 | 49.88 | 51.68 | 49.15 | 50.98 | 50.33 | 52.13 | 51.68 | 49.84 | sf_0 | 3.15 |
| startup (stretch) | at most 1.5 | periods | 0.611 | 0.7044 | 0.5741 | 0.7149 | 0.5778 | 0.6696 | 0.5712 | 0.6946 | 0.583 | 0.726 | 0.5652 | 0.4716 | 0.7718 | rc_high_27 | 0.7282 |
| ripple (stretch) | at most 1 | % |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
