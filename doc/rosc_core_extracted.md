# The core with bias_core and threshold extracted

Written by `doc/study/run_core_extracted.sh` in the run named make core-extracted on commit c74ca40. In the layout
columns `bias_core`, `threshold` and `charge_mirror` run as their extractions
(capacitance only, as sign-off extracts them), while `quiet_rail` and `charge_bias` run as
schematics. In the schematic columns only `charge_mirror` is extracted.

## Supply rejection

Code 0 is the first printing of each figure and code 7 the second.

| bench | run | figure | schematic | layout | change |
|---|---|---|---|---|---|
| psrr | tt_27 | psrr_db (1) | 50.61 | 46.78 | -3.83 dB |
| psrr | tt_27 | psrr_db (2) | 52.73 | 48.08 | -4.65 dB |
| psrr | tt_27 | rail_ripple_db (1) | -77.37 | -74.9 | +2.48 dB |
| psrr | tt_27 | rail_ripple_db (2) | -75.66 | -73.5 | +2.16 dB |
| psrr | tt_0 | psrr_db (1) | 49.73 | 46.24 | -3.49 dB |
| psrr | tt_0 | psrr_db (2) | 51.84 | 47.52 | -4.32 dB |
| psrr | tt_0 | rail_ripple_db (1) | -77.49 | -75.18 | +2.31 dB |
| psrr | tt_0 | rail_ripple_db (2) | -75.78 | -73.75 | +2.03 dB |
| psrr | tt_60 | psrr_db (1) | 51.57 | 47.54 | -4.03 dB |
| psrr | tt_60 | psrr_db (2) | 53.7 | 48.84 | -4.87 dB |
| psrr | tt_60 | rail_ripple_db (1) | -77.23 | -74.7 | +2.53 dB |
| psrr | tt_60 | rail_ripple_db (2) | -75.52 | -73.33 | +2.19 dB |
| psrr | ss_0 | psrr_db (1) | 49.59 | 46.17 | -3.42 dB |
| psrr | ss_0 | psrr_db (2) | 51.54 | 47.49 | -4.05 dB |
| psrr | ss_0 | rail_ripple_db (1) | -77.53 | -75.33 | +2.20 dB |
| psrr | ss_0 | rail_ripple_db (2) | -75.67 | -73.74 | +1.93 dB |
| psrr | ss_60 | psrr_db (1) | 51.43 | 47.48 | -3.95 dB |
| psrr | ss_60 | psrr_db (2) | 53.41 | 48.76 | -4.65 dB |
| psrr | ss_60 | rail_ripple_db (1) | -77.3 | -74.72 | +2.58 dB |
| psrr | ss_60 | rail_ripple_db (2) | -75.45 | -73.23 | +2.22 dB |
| psrr | ff_0 | psrr_db (1) | 49.87 | 46.24 | -3.63 dB |
| psrr | ff_0 | psrr_db (2) | 52.07 | 47.56 | -4.51 dB |
| psrr | ff_0 | rail_ripple_db (1) | -77.4 | -75.08 | +2.32 dB |
| psrr | ff_0 | rail_ripple_db (2) | -75.77 | -73.73 | +2.05 dB |
| psrr | ff_60 | psrr_db (1) | 51.75 | 47.63 | -4.13 dB |
| psrr | ff_60 | psrr_db (2) | 53.91 | 48.9 | -5.00 dB |
| psrr | ff_60 | rail_ripple_db (1) | -77.11 | -74.65 | +2.46 dB |
| psrr | ff_60 | rail_ripple_db (2) | -75.49 | -73.35 | +2.14 dB |
| psrr | sf_0 | psrr_db (1) | 49.12 | 45.62 | -3.50 dB |
| psrr | sf_0 | psrr_db (2) | 50.93 | 46.87 | -4.06 dB |
| psrr | sf_0 | rail_ripple_db (1) | -77.35 | -74.99 | +2.36 dB |
| psrr | sf_0 | rail_ripple_db (2) | -75.32 | -73.3 | +2.03 dB |
| psrr | sf_60 | psrr_db (1) | 50.96 | 47.06 | -3.89 dB |
| psrr | sf_60 | psrr_db (2) | 52.79 | 48.31 | -4.48 dB |
| psrr | sf_60 | rail_ripple_db (1) | -77.07 | -74.56 | +2.50 dB |
| psrr | sf_60 | rail_ripple_db (2) | -75.07 | -72.94 | +2.13 dB |
| psrr | fs_0 | psrr_db (1) | 50.29 | 46.65 | -3.64 dB |
| psrr | fs_0 | psrr_db (2) | 52.65 | 47.99 | -4.66 dB |
| psrr | fs_0 | rail_ripple_db (1) | -77.56 | -75.4 | +2.16 dB |
| psrr | fs_0 | rail_ripple_db (2) | -76.08 | -74.15 | +1.93 dB |
| psrr | fs_60 | psrr_db (1) | 52.13 | 47.88 | -4.26 dB |
| psrr | fs_60 | psrr_db (2) | 54.5 | 49.19 | -5.32 dB |
| psrr | fs_60 | rail_ripple_db (1) | -77.33 | -74.8 | +2.53 dB |
| psrr | fs_60 | rail_ripple_db (2) | -75.85 | -73.62 | +2.22 dB |
| psrr | rc_low_27 | psrr_db (1) | 51.59 | 47.4 | -4.19 dB |
| psrr | rc_low_27 | psrr_db (2) | 53.87 | 48.67 | -5.20 dB |
| psrr | rc_low_27 | rail_ripple_db (1) | -76.84 | -74.54 | +2.30 dB |
| psrr | rc_low_27 | rail_ripple_db (2) | -75.24 | -73.24 | +2.00 dB |
| psrr | rc_high_27 | psrr_db (1) | 49.84 | 46.29 | -3.55 dB |
| psrr | rc_high_27 | psrr_db (2) | 51.83 | 47.54 | -4.29 dB |
| psrr | rc_high_27 | rail_ripple_db (1) | -77.88 | -75.31 | +2.57 dB |
| psrr | rc_high_27 | rail_ripple_db (2) | -76.06 | -73.83 | +2.23 dB |

## Operating point at tt_27

| bench | run | figure | schematic | layout | change |
|---|---|---|---|---|---|
| bias_blocks | tt_27 | bias_current_na | 10.13 | 10.13 | -0.00 % |
| bias_blocks | tt_27 | threshold_v | 0.4245 | 0.4245 | -0.00 % |
| bias_blocks | tt_27 | threshold_branch_na | 58.37 | 58.37 | -0.00 % |
| bias_blocks | tt_27 | rail_v | 0.9912 | 0.9912 | +0.00 % |
| bias_blocks | tt_27 | supply_current_na | 102.8 | 102.8 | -0.00 % |
| bias_blocks | tt_27 | code0_current_na | 0.3981 | 0.3981 | -0.00 % |
| bias_blocks | tt_27 | code7_current_na | 0.6219 | 0.6219 | -0.00 % |
| bias_blocks | tt_27 | code7_supply_current_na | 103 | 103 | -0.00 % |

## Extracted coupling

From the extracted `threshold` of the layout's psrr run, VTH and IDIV to VDD and the nets
that follow it (PGATE and the inner nodes of the three copies' stacks), and from the extracted
`bias_core`, NBIAS to VDD and the nets that follow it:

```
VTH: 21.72 fF in all; largest VDD 14.87, pt4 2.63, pgate 2.48
IDIV: 3.83 fF in all; largest VDD 1.83, pgate 0.82, pv1 0.27
NBIAS: 5.57 fF in all; largest VDD 2.56, PBIAS 1.56, EN 1.44
```
