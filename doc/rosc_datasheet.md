# rosc: programmable ultra-low-power relaxation oscillator

`rosc` is a relaxation oscillator for SKY130 that runs at 15.3 to 23.8 Hz in eight geometric
codes, with about 130 nA from a 1.8 V supply. A PTAT bias core sets a charging current that a
binary-weighted PMOS mirror scales by the code. The current charges a 30 pF MiM capacitor up to
a PTAT threshold on a 10 MOhm resistor, a comparator then resets the capacitor, and a toggle
divides the resets by two, so `OUT` is a square wave of about 50% duty.

This first datasheet gives the schematic's figures. The tile is not laid out yet, so there is
no area, LEF or extracted figure, and nothing here is signed off (`signoff/pending`).

## Ports

| port | direction | function |
|---|---|---|
| `VDD` | supply | 1.62 to 1.98 V |
| `VSS` | supply | ground and substrate |
| `EN` | input | high runs the oscillator; low holds the capacitor in reset, clears the toggle so that `OUT` is low, and turns the bias off. Hold `EN` low until VDD is within its range. With `EN` tied to VDD the toggle is not cleared at power-up, so `OUT` can start high or pulse, and the supply current is higher, until the first firing. |
| `CODE2`, `CODE1`, `CODE0` | input | the rate code, `CODE2` the most significant bit; a change takes effect at the next reset |
| `OUT` | output | square wave at the code's rate, low while `EN` is low |

## Codes

The rate is f = N / (2 K R_th C_T) with K = 3456, R_th = 10 MOhm and C_T = 30.15 pF. N sets
the charging current in units of the mirror, and the eight codes step by about 6.5%.

| code | N | nominal rate (Hz) | nominal period (ms) |
|---|---|---|---|
| 0 | 32 | 15.300 | 65.36 |
| 1 | 34 | 16.297 | 61.36 |
| 2 | 36 | 17.359 | 57.61 |
| 3 | 39 | 18.490 | 54.08 |
| 4 | 41 | 19.694 | 50.78 |
| 5 | 44 | 20.977 | 47.67 |
| 6 | 47 | 22.344 | 44.75 |
| 7 | 50 | 23.800 | 42.02 |

The nominal rate of code k is 15.3 Hz x 1.06515^k. N is the nearest count of units that the
mirror's groups (32, 16, 8, 4, 2 and 1) can make, so the ideal rates sit within 1.3% of nominal.

## Operating range

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 60 C |
| process | the kit's tt, ss, ff, sf and fs corners |

## Characteristics

Figures from the schematic, from the clean-clone CI run of commit 2e25e51 held to two cores,
whose `make test` ran `signoff run signoff/rosc.toml`. The reset and the toggle were redesigned
after that run (`doc/rosc_loop.md`), and `doc/results.md` holds every corner of the redesigned
loop from a later clean-clone CI run that it names. The xhigh_po resistors are flat over temperature in
every simulation here: ngspice 45 drops the kit's temperature coefficient of the resistor body,
about -2470 ppm/K, which would move every rate by about -6% at 0 C and +9% at 60 C against 27 C.

| characteristic | condition | value | specification |
|---|---|---|---|
| rate error, each code | bound corners, 1.8 V | within 2.61% (worst +2.61%, code 3, fs_60) | within 30% |
| step between neighbouring codes | bound corners | 4.93% at the least | above 0 |
| rate change over supply | 1.62 to 1.98 V, codes 0 and 7 | 0.41% at most (ff_0) | at most 3% |
| supply current, running | code 7, 1.8 and 1.98 V | 109 to 164 nA (128 nA at tt_27, 1.8 V) | at most 500 nA |
| supply current, EN low | 1.8 and 1.98 V | 0.04 to 0.30 nA | |
| charging-current supply rejection | 100 kHz | 49.1 dB at the least (sf_0) | at least 34 dB |
| rate spread with mismatch, sigma/mean | tt_27, 30 samples | 1.95% at code 0, 1.84% at code 7 | at most 3% |
| first edge of OUT after EN | code 7, all nodes discharged, 1.8 V | 0.47 to 0.77 periods | at most 1.5 periods (stretch) |
| rate error at the resistor and capacitor extremes | rc_low_27, rc_high_27 | -23.1% to +35.4% | within 30% (stretch, not met) |

## Notes

- The rate at the resistor and capacitor extremes of the kit moves by -23% to +35%, outside the
  30% window. A trim DAC of the next phase is to take that spread out.
- A code change and a supply change take effect at the next reset; the period that follows
  already runs at the new rate.
- The figures hold the xhigh_po resistors flat over temperature, as noted above.
