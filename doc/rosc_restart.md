# Restarts of the oscillator

Written by `doc/study/restart_table.py` from make restart on commit c4655fe: the tile at code 0 from each starting state
of `doc/study/restart.sp`, set by `.ic` or by `EN`, as `signoff sim doc/study/restart.toml restart` runs it.

| start | state | tt_27 first | tt_27 second | ss_0 first | ss_0 second | recovers |
|---|---|---|---|---|---|---|
| 1 | ramp 0 V, toggle low, timer full, comparator low | 0.495 | 0.992 | 0.498 | 0.997 | yes |
| 2 | ramp 0 V, toggle low, timer full, comparator high | 0.496 | 0.993 | 0.496 | 0.994 | yes |
| 3 | ramp 0 V, toggle low, timer empty, comparator low | 0.495 | 0.992 | 0.499 | 0.998 | yes |
| 4 | ramp 0 V, toggle low, timer empty, comparator high | 0.497 | 0.994 | 0.496 | 0.996 | yes |
| 5 | ramp 0 V, toggle high, timer full, comparator low | 0.495 | 0.992 | 0.498 | 0.997 | yes |
| 6 | ramp 0 V, toggle high, timer full, comparator high | 0.496 | 0.993 | 0.498 | 0.996 | yes |
| 7 | ramp 0 V, toggle high, timer empty, comparator low | 0.495 | 0.992 | 0.499 | 0.999 | yes |
| 8 | ramp 0 V, toggle high, timer empty, comparator high | 0.497 | 0.994 | 0.000 | 0.500 | yes |
| 9 | ramp 0.43 V (V_th), toggle low, timer full, comparator low | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 10 | ramp 0.43 V (V_th), toggle low, timer full, comparator high | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 11 | ramp 0.43 V (V_th), toggle low, timer empty, comparator low | 0.497 | 0.994 | 0.500 | 0.998 | yes |
| 12 | ramp 0.43 V (V_th), toggle low, timer empty, comparator high | 0.498 | 0.995 | 0.500 | 1.000 | yes |
| 13 | ramp 0.43 V (V_th), toggle high, timer full, comparator low | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 14 | ramp 0.43 V (V_th), toggle high, timer full, comparator high | 0.000 | 0.498 | 0.000 | 0.499 | yes |
| 15 | ramp 0.43 V (V_th), toggle high, timer empty, comparator low | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 16 | ramp 0.43 V (V_th), toggle high, timer empty, comparator high | 0.498 | 0.995 | 0.000 | 0.500 | yes |
| 17 | ramp 1.0 V, toggle low, timer full, comparator low | 0.498 | 0.995 | 0.000 | 0.500 | yes |
| 18 | ramp 1.0 V, toggle low, timer full, comparator high | 0.000 | 0.497 | 0.000 | 0.500 | yes |
| 19 | ramp 1.0 V, toggle low, timer empty, comparator low | 0.498 | 0.995 | 0.000 | 0.500 | yes |
| 20 | ramp 1.0 V, toggle low, timer empty, comparator high | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 21 | ramp 1.0 V, toggle high, timer full, comparator low | 0.000 | 0.498 | 0.000 | 0.499 | yes |
| 22 | ramp 1.0 V, toggle high, timer full, comparator high | 0.000 | 0.498 | 0.000 | 0.500 | yes |
| 23 | ramp 1.0 V, toggle high, timer empty, comparator low | 0.000 | 0.498 | 0.499 | 0.999 | yes |
| 24 | ramp 1.0 V, toggle high, timer empty, comparator high | 0.000 | 0.498 | 0.500 | 1.000 | yes |
| 25 | EN low for 1 ms from 20 ms, in the first ramp | 0.513 | 1.010 | 0.085 | 0.599 | yes |
| 26 | EN low for 3 us from 10 ms, in the first ramp | 0.506 | 1.003 | 0.084 | 0.087 | yes |

Edges in periods of code 0 from the start, from make restart on commit c4655fe. Every start recovers.
