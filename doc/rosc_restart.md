# Restarts of the oscillator

Written by `doc/study/restart_table.py` from make restart's runs after EN low on commit b7e13a5. Each run is `doc/study/restart.sp` at code 0,
as `signoff sim doc/study/restart.toml restart` runs it, at tt_27, tt_0, tt_60, ss_0, ss_60, ff_0, ff_60, sf_0, sf_60, fs_0, fs_60, rc_low_27, rc_high_27.

## After EN low

The first edge and the shortest interval are in steady half-periods of the same run, the least over the corners, and
V_th is its largest difference where the start hold ends from its value at the end of the run.

| start | case | first edge (corner) | shortest interval (corner) | V_th where the hold ends (corner) | passes |
|---|---|---|---|---|---|
| 97 | EN low for 1 us in a ramp, OUT low | 1.112 (ss_60) | 0.995 (ss_60) | 0.06% (sf_0) | yes |
| 98 | EN low for 1 us in a ramp, OUT high | 1.099 (sf_60) | 0.994 (tt_0) | 0.15% (ss_0) | yes |
| 99 | EN low for 1 us in a reset, OUT low | 1.097 (tt_60) | 0.998 (rc_low_27) | 0.08% (tt_0) | yes |
| 100 | EN low for 1 us in a reset, OUT high | 1.098 (sf_60) | 0.999 (tt_60) | 0.07% (ff_0) | yes |
| 101 | EN low for 3 us in a ramp, OUT low | 1.096 (ff_60) | 0.995 (ss_0) | 0.07% (ss_0) | yes |
| 102 | EN low for 3 us in a ramp, OUT high | 1.096 (sf_60) | 0.998 (rc_low_27) | 0.07% (ff_0) | yes |
| 103 | EN low for 3 us in a reset, OUT low | 1.109 (tt_60) | 0.999 (ff_0) | 0.08% (tt_0) | yes |
| 104 | EN low for 3 us in a reset, OUT high | 1.102 (sf_60) | 0.999 (tt_0) | 0.07% (tt_0) | yes |
| 105 | EN low for 30 us in a ramp, OUT low | 1.101 (tt_60) | 0.998 (fs_60) | 0.18% (ss_0) | yes |
| 106 | EN low for 30 us in a ramp, OUT high | 1.103 (tt_60) | 0.996 (ss_60) | 0.12% (tt_0) | yes |
| 107 | EN low for 30 us in a reset, OUT low | 1.099 (sf_60) | 0.998 (tt_60) | 0.08% (rc_low_27) | yes |
| 108 | EN low for 30 us in a reset, OUT high | 1.101 (sf_60) | 0.995 (sf_0) | 0.08% (ff_0) | yes |
| 109 | EN low for 1 ms in a ramp, OUT low | 1.111 (tt_60) | 0.997 (tt_60) | 0.07% (tt_0) | yes |
| 110 | EN low for 1 ms in a ramp, OUT high | 1.085 (sf_60) | 0.997 (fs_0) | 0.06% (ff_0) | yes |
| 111 | EN low for 1 ms in a reset, OUT low | 1.108 (sf_60) | 0.997 (fs_60) | 0.08% (sf_0) | yes |
| 112 | EN low for 1 ms in a reset, OUT high | 1.106 (sf_60) | 0.999 (tt_27) | 0.06% (tt_0) | yes |
| 113 | EN low for 10 ms in a ramp, OUT low | 1.098 (sf_60) | 0.997 (ss_0) | 0.12% (ss_0) | yes |
| 114 | EN low for 10 ms in a ramp, OUT high | 1.105 (sf_60) | 0.997 (tt_60) | 0.07% (ff_0) | yes |
| 115 | EN low for 10 ms in a reset, OUT low | 1.096 (sf_60) | 0.998 (rc_low_27) | 0.06% (ff_0) | yes |
| 116 | EN low for 10 ms in a reset, OUT high | 1.112 (sf_60) | 0.998 (rc_high_27) | 0.10% (fs_0) | yes |

## By corner

| corner | runs | passed | shortest interval | earliest first edge | V_th where the hold ends |
|---|---|---|---|---|---|
| tt_27 | 20 | 20 | 0.995 | 1.114 | 0.06% |
| tt_0 | 20 | 20 | 0.994 | 1.191 | 0.12% |
| tt_60 | 20 | 20 | 0.997 | 1.097 | 0.05% |
| ss_0 | 20 | 20 | 0.995 | 1.252 | 0.18% |
| ss_60 | 20 | 20 | 0.995 | 1.109 | 0.05% |
| ff_0 | 20 | 20 | 0.997 | 1.159 | 0.10% |
| ff_60 | 20 | 20 | 0.999 | 1.096 | 0.05% |
| sf_0 | 20 | 20 | 0.995 | 1.153 | 0.08% |
| sf_60 | 20 | 20 | 0.999 | 1.085 | 0.06% |
| fs_0 | 20 | 20 | 0.997 | 1.173 | 0.10% |
| fs_60 | 20 | 20 | 0.997 | 1.113 | 0.04% |
| rc_low_27 | 20 | 20 | 0.998 | 1.134 | 0.08% |
| rc_high_27 | 20 | 20 | 0.998 | 1.104 | 0.05% |

Every run passes.

Written by `doc/study/restart_table.py` from make restart's runs from set states on commit 9aadcfc, whose logic row differs from b7e13a5's by a dlygate4sd3_1 where b7e13a5 has a buf_1. Each run is `doc/study/restart.sp` at code 0,
as `signoff sim doc/study/restart.toml restart` runs it, at tt_27, tt_0, tt_60, ss_0.

## From a set state

EN is high throughout. The shortest interval between OUT's edges is in steady half-periods, the least over the corners.

| start | state | shortest interval (corner) | passes |
|---|---|---|---|
| 1 | ramp 0 V, MASTER low, STATE low, timer full, hold ended, comparator low | 0.997 (tt_60) | yes |
| 2 | ramp 0 V, MASTER low, STATE low, timer full, hold ended, comparator high | 0.999 (tt_27) | yes |
| 3 | ramp 0 V, MASTER low, STATE low, timer full, hold running, comparator low | 0.998 (tt_0) | yes |
| 4 | ramp 0 V, MASTER low, STATE low, timer full, hold running, comparator high | 0.999 (tt_60) | yes |
| 5 | ramp 0 V, MASTER low, STATE low, timer empty, hold ended, comparator low | 0.999 (tt_27) | yes |
| 6 | ramp 0 V, MASTER low, STATE low, timer empty, hold ended, comparator high | 0.997 (ss_0) | yes |
| 7 | ramp 0 V, MASTER low, STATE low, timer empty, hold running, comparator low | 0.997 (tt_60) | yes |
| 8 | ramp 0 V, MASTER low, STATE low, timer empty, hold running, comparator high | 0.999 (tt_27) | yes |
| 9 | ramp 0 V, MASTER low, STATE high, timer full, hold ended, comparator low | 0.995 (tt_27) | yes |
| 10 | ramp 0 V, MASTER low, STATE high, timer full, hold ended, comparator high | 0.998 (tt_0) | yes |
| 11 | ramp 0 V, MASTER low, STATE high, timer full, hold running, comparator low | 0.992 (tt_60) | yes |
| 12 | ramp 0 V, MASTER low, STATE high, timer full, hold running, comparator high | 0.997 (tt_27) | yes |
| 13 | ramp 0 V, MASTER low, STATE high, timer empty, hold ended, comparator low | 0.997 (tt_60) | yes |
| 14 | ramp 0 V, MASTER low, STATE high, timer empty, hold ended, comparator high | 0.998 (tt_27) | yes |
| 15 | ramp 0 V, MASTER low, STATE high, timer empty, hold running, comparator low | 0.996 (ss_0) | yes |
| 16 | ramp 0 V, MASTER low, STATE high, timer empty, hold running, comparator high | 0.994 (tt_60) | yes |
| 17 | ramp 0 V, MASTER high, STATE low, timer full, hold ended, comparator low | 0.998 (tt_60) | yes |
| 18 | ramp 0 V, MASTER high, STATE low, timer full, hold ended, comparator high | 0.997 (tt_0) | yes |
| 19 | ramp 0 V, MASTER high, STATE low, timer full, hold running, comparator low | 0.996 (ss_0) | yes |
| 20 | ramp 0 V, MASTER high, STATE low, timer full, hold running, comparator high | 0.997 (ss_0) | yes |
| 21 | ramp 0 V, MASTER high, STATE low, timer empty, hold ended, comparator low | 0.996 (ss_0) | yes |
| 22 | ramp 0 V, MASTER high, STATE low, timer empty, hold ended, comparator high | 0.999 (ss_0) | yes |
| 23 | ramp 0 V, MASTER high, STATE low, timer empty, hold running, comparator low | 0.996 (tt_60) | yes |
| 24 | ramp 0 V, MASTER high, STATE low, timer empty, hold running, comparator high | 0.995 (tt_60) | yes |
| 25 | ramp 0 V, MASTER high, STATE high, timer full, hold ended, comparator low | 0.999 (tt_27) | yes |
| 26 | ramp 0 V, MASTER high, STATE high, timer full, hold ended, comparator high | 0.996 (tt_27) | yes |
| 27 | ramp 0 V, MASTER high, STATE high, timer full, hold running, comparator low | 0.998 (tt_0) | yes |
| 28 | ramp 0 V, MASTER high, STATE high, timer full, hold running, comparator high | 0.997 (tt_0) | yes |
| 29 | ramp 0 V, MASTER high, STATE high, timer empty, hold ended, comparator low | 0.998 (tt_27) | yes |
| 30 | ramp 0 V, MASTER high, STATE high, timer empty, hold ended, comparator high | 0.996 (ss_0) | yes |
| 31 | ramp 0 V, MASTER high, STATE high, timer empty, hold running, comparator low | 0.995 (tt_0) | yes |
| 32 | ramp 0 V, MASTER high, STATE high, timer empty, hold running, comparator high | 0.997 (ss_0) | yes |
| 33 | ramp 0.43 V, MASTER low, STATE low, timer full, hold ended, comparator low | 0.999 (tt_27) | yes |
| 34 | ramp 0.43 V, MASTER low, STATE low, timer full, hold ended, comparator high | 0.997 (tt_0) | yes |
| 35 | ramp 0.43 V, MASTER low, STATE low, timer full, hold running, comparator low | 0.999 (tt_0) | yes |
| 36 | ramp 0.43 V, MASTER low, STATE low, timer full, hold running, comparator high | 0.997 (tt_0) | yes |
| 37 | ramp 0.43 V, MASTER low, STATE low, timer empty, hold ended, comparator low | 0.994 (tt_60) | yes |
| 38 | ramp 0.43 V, MASTER low, STATE low, timer empty, hold ended, comparator high | 0.998 (tt_0) | yes |
| 39 | ramp 0.43 V, MASTER low, STATE low, timer empty, hold running, comparator low | 0.990 (tt_0) | yes |
| 40 | ramp 0.43 V, MASTER low, STATE low, timer empty, hold running, comparator high | 0.999 (tt_60) | yes |
| 41 | ramp 0.43 V, MASTER low, STATE high, timer full, hold ended, comparator low | 0.114 (tt_60) | no |
| 42 | ramp 0.43 V, MASTER low, STATE high, timer full, hold ended, comparator high | 0.114 (tt_60) | no |
| 43 | ramp 0.43 V, MASTER low, STATE high, timer full, hold running, comparator low | 0.995 (tt_60) | yes |
| 44 | ramp 0.43 V, MASTER low, STATE high, timer full, hold running, comparator high | 0.996 (tt_60) | yes |
| 45 | ramp 0.43 V, MASTER low, STATE high, timer empty, hold ended, comparator low | 0.999 (tt_27) | yes |
| 46 | ramp 0.43 V, MASTER low, STATE high, timer empty, hold ended, comparator high | 0.999 (tt_60) | yes |
| 47 | ramp 0.43 V, MASTER low, STATE high, timer empty, hold running, comparator low | 0.996 (tt_27) | yes |
| 48 | ramp 0.43 V, MASTER low, STATE high, timer empty, hold running, comparator high | 0.996 (tt_60) | yes |
| 49 | ramp 0.43 V, MASTER high, STATE low, timer full, hold ended, comparator low | 0.114 (tt_60) | no |
| 50 | ramp 0.43 V, MASTER high, STATE low, timer full, hold ended, comparator high | 0.114 (tt_60) | no |
| 51 | ramp 0.43 V, MASTER high, STATE low, timer full, hold running, comparator low | 0.996 (tt_0) | yes |
| 52 | ramp 0.43 V, MASTER high, STATE low, timer full, hold running, comparator high | 0.996 (tt_60) | yes |
| 53 | ramp 0.43 V, MASTER high, STATE low, timer empty, hold ended, comparator low | 0.999 (tt_60) | yes |
| 54 | ramp 0.43 V, MASTER high, STATE low, timer empty, hold ended, comparator high | 0.997 (tt_27) | yes |
| 55 | ramp 0.43 V, MASTER high, STATE low, timer empty, hold running, comparator low | 0.996 (tt_60) | yes |
| 56 | ramp 0.43 V, MASTER high, STATE low, timer empty, hold running, comparator high | 0.995 (tt_60) | yes |
| 57 | ramp 0.43 V, MASTER high, STATE high, timer full, hold ended, comparator low | 0.994 (tt_0) | yes |
| 58 | ramp 0.43 V, MASTER high, STATE high, timer full, hold ended, comparator high | 0.997 (tt_60) | yes |
| 59 | ramp 0.43 V, MASTER high, STATE high, timer full, hold running, comparator low | 1.000 (ss_0) | yes |
| 60 | ramp 0.43 V, MASTER high, STATE high, timer full, hold running, comparator high | 0.998 (tt_27) | yes |
| 61 | ramp 0.43 V, MASTER high, STATE high, timer empty, hold ended, comparator low | 0.998 (tt_27) | yes |
| 62 | ramp 0.43 V, MASTER high, STATE high, timer empty, hold ended, comparator high | 0.999 (tt_60) | yes |
| 63 | ramp 0.43 V, MASTER high, STATE high, timer empty, hold running, comparator low | 1.000 (tt_27) | yes |
| 64 | ramp 0.43 V, MASTER high, STATE high, timer empty, hold running, comparator high | 1.000 (tt_60) | yes |
| 65 | ramp 1.0 V, MASTER low, STATE low, timer full, hold ended, comparator low | 0.998 (tt_60) | yes |
| 66 | ramp 1.0 V, MASTER low, STATE low, timer full, hold ended, comparator high | 0.998 (tt_27) | yes |
| 67 | ramp 1.0 V, MASTER low, STATE low, timer full, hold running, comparator low | 0.997 (tt_27) | yes |
| 68 | ramp 1.0 V, MASTER low, STATE low, timer full, hold running, comparator high | 1.000 (tt_27) | yes |
| 69 | ramp 1.0 V, MASTER low, STATE low, timer empty, hold ended, comparator low | 0.998 (tt_60) | yes |
| 70 | ramp 1.0 V, MASTER low, STATE low, timer empty, hold ended, comparator high | 0.999 (tt_27) | yes |
| 71 | ramp 1.0 V, MASTER low, STATE low, timer empty, hold running, comparator low | 0.999 (tt_0) | yes |
| 72 | ramp 1.0 V, MASTER low, STATE low, timer empty, hold running, comparator high | 0.995 (tt_27) | yes |
| 73 | ramp 1.0 V, MASTER low, STATE high, timer full, hold ended, comparator low | 0.996 (tt_60) | yes |
| 74 | ramp 1.0 V, MASTER low, STATE high, timer full, hold ended, comparator high | 0.998 (tt_60) | yes |
| 75 | ramp 1.0 V, MASTER low, STATE high, timer full, hold running, comparator low | 0.997 (tt_27) | yes |
| 76 | ramp 1.0 V, MASTER low, STATE high, timer full, hold running, comparator high | 0.996 (tt_27) | yes |
| 77 | ramp 1.0 V, MASTER low, STATE high, timer empty, hold ended, comparator low | 0.998 (tt_0) | yes |
| 78 | ramp 1.0 V, MASTER low, STATE high, timer empty, hold ended, comparator high | 0.997 (ss_0) | yes |
| 79 | ramp 1.0 V, MASTER low, STATE high, timer empty, hold running, comparator low | 0.997 (ss_0) | yes |
| 80 | ramp 1.0 V, MASTER low, STATE high, timer empty, hold running, comparator high | 0.996 (tt_0) | yes |
| 81 | ramp 1.0 V, MASTER high, STATE low, timer full, hold ended, comparator low | 0.998 (tt_60) | yes |
| 82 | ramp 1.0 V, MASTER high, STATE low, timer full, hold ended, comparator high | 0.997 (tt_0) | yes |
| 83 | ramp 1.0 V, MASTER high, STATE low, timer full, hold running, comparator low | 0.996 (ss_0) | yes |
| 84 | ramp 1.0 V, MASTER high, STATE low, timer full, hold running, comparator high | 0.996 (tt_27) | yes |
| 85 | ramp 1.0 V, MASTER high, STATE low, timer empty, hold ended, comparator low | 0.996 (tt_27) | yes |
| 86 | ramp 1.0 V, MASTER high, STATE low, timer empty, hold ended, comparator high | 0.998 (ss_0) | yes |
| 87 | ramp 1.0 V, MASTER high, STATE low, timer empty, hold running, comparator low | 0.994 (tt_60) | yes |
| 88 | ramp 1.0 V, MASTER high, STATE low, timer empty, hold running, comparator high | 0.995 (tt_60) | yes |
| 89 | ramp 1.0 V, MASTER high, STATE high, timer full, hold ended, comparator low | 0.995 (tt_60) | yes |
| 90 | ramp 1.0 V, MASTER high, STATE high, timer full, hold ended, comparator high | 0.999 (tt_60) | yes |
| 91 | ramp 1.0 V, MASTER high, STATE high, timer full, hold running, comparator low | 0.995 (tt_0) | yes |
| 92 | ramp 1.0 V, MASTER high, STATE high, timer full, hold running, comparator high | 0.997 (tt_60) | yes |
| 93 | ramp 1.0 V, MASTER high, STATE high, timer empty, hold ended, comparator low | 0.999 (tt_27) | yes |
| 94 | ramp 1.0 V, MASTER high, STATE high, timer empty, hold ended, comparator high | 0.998 (tt_27) | yes |
| 95 | ramp 1.0 V, MASTER high, STATE high, timer empty, hold running, comparator low | 0.996 (tt_27) | yes |
| 96 | ramp 1.0 V, MASTER high, STATE high, timer empty, hold running, comparator high | 0.998 (tt_0) | yes |

## By corner

| corner | runs | passed | shortest interval | earliest first edge | V_th where the hold ends |
|---|---|---|---|---|---|
| tt_27 | 96 | 96 | 0.995 | none | none |
| tt_0 | 96 | 96 | 0.988 | none | none |
| tt_60 | 96 | 92 | 0.114 | none | none |
| ss_0 | 96 | 96 | 0.995 | none | none |

Misses: start 41 at tt_60: an interval of 0.114 of the steady half-period; start 42 at tt_60: an interval of 0.114 of the steady half-period; start 49 at tt_60: an interval of 0.114 of the steady half-period; start 50 at tt_60: an interval of 0.114 of the steady half-period.

Written by `doc/study/restart_table.py` from make restart's runs at 1.62 and 1.98 V on commit b7e13a5. Each run is `doc/study/restart.sp` at code 0,
as `signoff sim doc/study/restart.toml restart` runs it, at ss_0 with VDD at 1.62 V, ss_0 with VDD at 1.98 V, ff_60 with VDD at 1.62 V, ff_60 with VDD at 1.98 V.

## After EN low at 1.62 and 1.98 V

The first edge and the shortest interval are in steady half-periods of the same run, the least over the corners, and
V_th is its largest difference where the start hold ends from its value at the end of the run.

| start | case | first edge (corner) | shortest interval (corner) | V_th where the hold ends (corner) | passes |
|---|---|---|---|---|---|
| 97 | EN low for 1 us in a ramp, OUT low | 1.106 (ff_60@1.62) | 0.998 (ff_60@1.62) | 0.08% (ss_0@1.98) | yes |
| 98 | EN low for 1 us in a ramp, OUT high | 1.099 (ff_60@1.62) | 0.996 (ss_0@1.98) | 0.08% (ss_0@1.98) | yes |
| 99 | EN low for 1 us in a reset, OUT low | 1.094 (ff_60@1.62) | 0.996 (ss_0@1.98) | 0.07% (ss_0@1.98) | yes |
| 100 | EN low for 1 us in a reset, OUT high | 1.087 (ff_60@1.62) | 0.998 (ss_0@1.62) | 0.06% (ff_60@1.62) | yes |
| 101 | EN low for 3 us in a ramp, OUT low | 1.085 (ff_60@1.62) | 0.998 (ss_0@1.98) | 0.07% (ss_0@1.98) | yes |
| 102 | EN low for 3 us in a ramp, OUT high | 1.103 (ff_60@1.62) | 0.998 (ss_0@1.98) | 0.44% (ss_0@1.62) | yes |
| 103 | EN low for 3 us in a reset, OUT low | 1.116 (ff_60@1.62) | 0.996 (ss_0@1.98) | 0.08% (ss_0@1.62) | yes |
| 104 | EN low for 3 us in a reset, OUT high | 1.114 (ff_60@1.62) | 0.996 (ss_0@1.62) | 0.45% (ss_0@1.62) | yes |
| 105 | EN low for 30 us in a ramp, OUT low | 1.092 (ff_60@1.62) | 1.000 (ff_60@1.62) | 0.07% (ss_0@1.98) | yes |
| 106 | EN low for 30 us in a ramp, OUT high | 1.091 (ff_60@1.62) | 0.999 (ss_0@1.62) | 0.44% (ss_0@1.62) | yes |
| 107 | EN low for 30 us in a reset, OUT low | 1.100 (ff_60@1.62) | 0.996 (ff_60@1.98) | 0.08% (ss_0@1.98) | yes |
| 108 | EN low for 30 us in a reset, OUT high | 1.086 (ff_60@1.62) | 0.998 (ss_0@1.98) | 0.09% (ss_0@1.98) | yes |
| 109 | EN low for 1 ms in a ramp, OUT low | 1.104 (ff_60@1.62) | 0.997 (ss_0@1.98) | 0.45% (ss_0@1.62) | yes |
| 110 | EN low for 1 ms in a ramp, OUT high | 1.102 (ff_60@1.62) | 0.993 (ff_60@1.62) | 0.06% (ss_0@1.98) | yes |
| 111 | EN low for 1 ms in a reset, OUT low | 1.115 (ff_60@1.62) | 0.998 (ss_0@1.62) | 0.46% (ss_0@1.62) | yes |
| 112 | EN low for 1 ms in a reset, OUT high | 1.113 (ff_60@1.62) | 0.999 (ff_60@1.62) | 0.05% (ss_0@1.98) | yes |
| 113 | EN low for 10 ms in a ramp, OUT low | 1.104 (ff_60@1.62) | 0.997 (ss_0@1.98) | 0.08% (ss_0@1.98) | yes |
| 114 | EN low for 10 ms in a ramp, OUT high | 1.099 (ff_60@1.62) | 0.997 (ss_0@1.98) | 0.08% (ss_0@1.62) | yes |
| 115 | EN low for 10 ms in a reset, OUT low | 1.119 (ff_60@1.62) | 1.000 (ss_0@1.62) | 0.04% (ff_60@1.62) | yes |
| 116 | EN low for 10 ms in a reset, OUT high | 1.110 (ff_60@1.62) | 1.000 (ff_60@1.62) | 0.08% (ss_0@1.62) | yes |

## By corner

| corner | runs | passed | shortest interval | earliest first edge | V_th where the hold ends |
|---|---|---|---|---|---|
| ss_0 1.62 | 20 | 20 | 0.996 | 1.593 | 0.46% |
| ss_0 1.98 | 20 | 20 | 0.996 | 1.180 | 0.09% |
| ff_60 1.62 | 20 | 20 | 0.993 | 1.085 | 0.06% |
| ff_60 1.98 | 20 | 20 | 0.996 | 1.104 | 0.06% |

Every run passes.
