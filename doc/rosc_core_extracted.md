# The core with bias_core and threshold extracted

Written by `doc/study/run_core_extracted.sh` (`make core-extracted`) from make core-extracted on commit 13bc03e. In the
layout columns `bias_core`, `threshold` and `charge_mirror` run as their extractions
(capacitance only, as sign-off extracts them), while `quiet_rail` and `charge_bias` run as
schematics. In the schematic columns only `charge_mirror` is extracted.

## Supply rejection

Code 0 is the first printing of each figure and code 7 the second.

| bench | run | figure | schematic | layout | change |
|---|---|---|---|---|---|
| psrr | tt_27 | psrr_db (1) | 50.61 | 46.81 | -7.51 % |
| psrr | tt_27 | psrr_db (2) | 52.77 | 48.09 | -8.88 % |
| psrr | tt_27 | rail_ripple_db (1) | -77.37 | -74.9 | -3.19 % |
| psrr | tt_27 | rail_ripple_db (2) | -75.66 | -73.51 | -2.85 % |
| psrr | tt_0 | psrr_db (1) | 49.76 | 46.32 | -6.92 % |
| psrr | tt_0 | psrr_db (2) | 51.86 | 47.57 | -8.28 % |
| psrr | tt_0 | rail_ripple_db (1) | -77.49 | -75.19 | -2.97 % |
| psrr | tt_0 | rail_ripple_db (2) | -75.78 | -73.75 | -2.67 % |
| psrr | tt_60 | psrr_db (1) | 51.57 | 47.54 | -7.80 % |
| psrr | tt_60 | psrr_db (2) | 53.7 | 48.84 | -9.06 % |
| psrr | tt_60 | rail_ripple_db (1) | -77.23 | -74.71 | -3.27 % |
| psrr | tt_60 | rail_ripple_db (2) | -75.53 | -73.34 | -2.90 % |
| psrr | ss_0 | psrr_db (1) | 49.56 | 46.17 | -6.84 % |
| psrr | ss_0 | psrr_db (2) | 51.52 | 47.45 | -7.91 % |
| psrr | ss_0 | rail_ripple_db (1) | -77.53 | -75.33 | -2.84 % |
| psrr | ss_0 | rail_ripple_db (2) | -75.67 | -73.74 | -2.55 % |
| psrr | ss_60 | psrr_db (1) | 51.43 | 47.48 | -7.68 % |
| psrr | ss_60 | psrr_db (2) | 53.41 | 48.76 | -8.70 % |
| psrr | ss_60 | rail_ripple_db (1) | -77.3 | -74.72 | -3.33 % |
| psrr | ss_60 | rail_ripple_db (2) | -75.45 | -73.23 | -2.94 % |
| psrr | ff_0 | psrr_db (1) | 49.9 | 46.24 | -7.34 % |
| psrr | ff_0 | psrr_db (2) | 52.07 | 47.53 | -8.71 % |
| psrr | ff_0 | rail_ripple_db (1) | -77.4 | -75.08 | -3.00 % |
| psrr | ff_0 | rail_ripple_db (2) | -75.77 | -73.73 | -2.70 % |
| psrr | ff_60 | psrr_db (1) | 51.68 | 47.63 | -7.83 % |
| psrr | ff_60 | psrr_db (2) | 53.91 | 48.91 | -9.28 % |
| psrr | ff_60 | rail_ripple_db (1) | -77.11 | -74.66 | -3.18 % |
| psrr | ff_60 | rail_ripple_db (2) | -75.49 | -73.36 | -2.83 % |
| psrr | sf_0 | psrr_db (1) | 49.11 | 45.69 | -6.95 % |
| psrr | sf_0 | psrr_db (2) | 50.89 | 46.85 | -7.93 % |
| psrr | sf_0 | rail_ripple_db (1) | -77.35 | -74.99 | -3.04 % |
| psrr | sf_0 | rail_ripple_db (2) | -75.32 | -73.3 | -2.69 % |
| psrr | sf_60 | psrr_db (1) | 50.96 | 47.07 | -7.63 % |
| psrr | sf_60 | psrr_db (2) | 52.79 | 48.32 | -8.48 % |
| psrr | sf_60 | rail_ripple_db (1) | -77.07 | -74.57 | -3.24 % |
| psrr | sf_60 | rail_ripple_db (2) | -75.07 | -72.94 | -2.84 % |
| psrr | fs_0 | psrr_db (1) | 50.32 | 46.68 | -7.23 % |
| psrr | fs_0 | psrr_db (2) | 52.62 | 47.96 | -8.85 % |
| psrr | fs_0 | rail_ripple_db (1) | -77.56 | -75.41 | -2.77 % |
| psrr | fs_0 | rail_ripple_db (2) | -76.08 | -74.15 | -2.53 % |
| psrr | fs_60 | psrr_db (1) | 52.13 | 47.88 | -8.16 % |
| psrr | fs_60 | psrr_db (2) | 54.5 | 49.19 | -9.75 % |
| psrr | fs_60 | rail_ripple_db (1) | -77.33 | -74.81 | -3.27 % |
| psrr | fs_60 | rail_ripple_db (2) | -75.85 | -73.63 | -2.93 % |
| psrr | rc_low_27 | psrr_db (1) | 51.71 | 47.4 | -8.33 % |
| psrr | rc_low_27 | psrr_db (2) | 53.86 | 48.67 | -9.62 % |
| psrr | rc_low_27 | rail_ripple_db (1) | -76.84 | -74.54 | -2.99 % |
| psrr | rc_low_27 | rail_ripple_db (2) | -75.24 | -73.24 | -2.65 % |
| psrr | rc_high_27 | psrr_db (1) | 49.84 | 46.29 | -7.12 % |
| psrr | rc_high_27 | psrr_db (2) | 51.83 | 47.54 | -8.27 % |
| psrr | rc_high_27 | rail_ripple_db (1) | -77.89 | -75.31 | -3.30 % |
| psrr | rc_high_27 | rail_ripple_db (2) | -76.06 | -73.83 | -2.93 % |

## Operating point at tt_27

| bench | run | figure | schematic | layout | change |
|---|---|---|---|---|---|
| bias_blocks | tt_27 | bias_current_na | 10.13 | 10.13 | -0.00 % |
| bias_blocks | tt_27 | threshold_v | 0.4245 | 0.4245 | -0.00 % |
| bias_blocks | tt_27 | threshold_branch_na | 58.37 | 58.37 | -0.00 % |
| bias_blocks | tt_27 | rail_v | 0.9912 | 0.9913 | +0.00 % |
| bias_blocks | tt_27 | supply_current_na | 102.8 | 102.8 | -0.00 % |
| bias_blocks | tt_27 | code0_current_na | 0.3981 | 0.3981 | -0.00 % |
| bias_blocks | tt_27 | code7_current_na | 0.6219 | 0.6219 | -0.00 % |
| bias_blocks | tt_27 | code7_supply_current_na | 103 | 103 | -0.00 % |

## Extracted coupling

From the extracted `threshold` of the layout's psrr run, to VDD and the nets that follow it
(PGATE and the inner nodes of the three copies' stacks):

```
VTH: 21.72 fF in all; largest VDD 14.87, pt4 2.63, pgate 2.48
IDIV: 3.83 fF in all; largest VDD 1.83, pgate 0.82, pv1 0.27
NBIAS: 5.57 fF in all; largest VDD 2.56, PBIAS 1.56, EN 1.44
```
