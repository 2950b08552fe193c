# Results of the oscillator

Written by `doc/study/results_table.py` from the clean-clone CI run of commit 3e03f42 (make test, 825 s on eight cores). The loop's rows run the tile as
its schematic. The psrr rows run the core's blocks one by one, each laid-out block as its
extraction. Each cell is the worst figure at that corner, the one nearest its limit or
furthest past it. The margin is the distance of the worst corner's figure to the limit,
negative where the limit is missed. Stretch rows gate nothing.

| row | limit | unit | tt_27 | tt_0 | tt_60 | ss_0 | ss_60 | ff_0 | ff_60 | sf_0 | sf_60 | fs_0 | fs_60 | rc_low_27 | rc_high_27 | worst corner | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| code_error | at least -30 and at most 30 | % | 1.324 | -0.9008 | 1.891 | 0.8708 | 1.978 | -0.9978 | 1.848 | -1.745 | 1.111 | 1.717 | 2.754 |  |  | fs_60 | 27.25 |
| code_error_tt | at least -30 and at most 30 | % | 1.324 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 28.68 |
| code_step | at least 0 | % | 5.074 | 5.247 | 5.105 | 5.19 | 5.063 | 5.167 | 5.053 | 5.105 | 5.11 | 5.005 | 5.254 |  |  | fs_0 | 5.005 |
| supply_shift | at most 3 | % | 0.04395 | 0.1677 | 0.2219 | 0.1478 | 0.05211 | 0.1359 | 0.09175 | 0.1192 | 0.07428 | 0.2369 | 0.0731 |  |  | fs_0 | 2.763 |
| psrr | at least 34 | dB | 46.78 | 46.24 | 47.54 | 46.17 | 47.48 | 46.24 | 47.63 | 45.62 | 47.06 | 46.65 | 47.88 |  |  | sf_0 | 11.62 |
| supply_current | at most 500 | nA | 128.1 | 134.4 | 151.2 | 121.6 | 152.7 | 134.6 | 158.5 | 131.5 | 142.9 | 125.5 | 151.2 |  |  | ff_60 | 341.5 |
| mismatch_code0 | at most 0.03 |  | 0.01761 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01239 |
| mismatch_code7 | at most 0.03 |  | 0.01735 |  |  |  |  |  |  |  |  |  |  |  |  | tt_27 | 0.01265 |
| area | at most 50000 | um2 |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
| accuracy_10pct (stretch) | at least -10 and at most 10 | % | 1.324 | -0.9008 | 1.891 | 0.8708 | 1.978 | -0.9978 | 1.848 | -1.745 | 1.111 | 1.717 | 2.754 | 35.38 | -23.11 | rc_low_27 | -25.38 |
| passive_extremes (stretch) | at least -30 and at most 30 | % |  |  |  |  |  |  |  |  |  |  |  | 35.38 | -23.11 | rc_low_27 | -5.384 |
| psrr_46db (stretch) | at least 46 | dB | 46.78 | 46.24 | 47.54 | 46.17 | 47.48 | 46.24 | 47.63 | 45.62 | 47.06 | 46.65 | 47.88 | 47.4 | 46.29 | sf_0 | -0.379 |
| startup (stretch) | at most 1.5 | periods | 0.611 | 0.7041 | 0.574 | 0.7582 | 0.5778 | 0.6699 | 0.5713 | 0.6943 | 0.5837 | 0.6831 | 0.5652 | 0.4718 | 0.7718 | rc_high_27 | 0.7282 |
| ripple (stretch) | at most 1 | % |  |  |  |  |  |  |  |  |  |  |  |  |  | not measured |  |
