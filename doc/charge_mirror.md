# Charge-array mirror

`charge_mirror` is the PMOS mirror that charges the timing capacitor. Its unit devices are
pfet_01v8 of W 2 um and L 3 um, about the 6 um2 per unit that the plan's mismatch budget
averages over 32 to 50 units. Outputs of 32, 16, 8, 4, 2 and 1 units each have one cascode,
whose gate is the output's enable. The reference is 32 units with its own cascode, whose drain
ties the unit gates, so the reference current drawn from `REF` sets every unit. At 17.2 pA per
unit the devices sit deep in weak inversion, with a source-gate voltage near 0.59 V at tt and
27 C (the `mirror` bench prints `v(ref)`).

## Why the cascodes carry the accuracy

A unit's current moves by 1.05 to 1.10% when its source-drain voltage goes from 0.15 V to
0.3 V, at all five corners of the library (`doc/study/run_unit_drain.sh`). Every unit must
therefore see the same drain voltage, and that voltage is set by its group's cascode: the
cascode's source sits one source-gate voltage above the shared gate bias, and that voltage
follows the cascode's current density.

The cascodes are W 0.5 um and L 1 um, with 8, 4, 2, 1, 1 and 1 fingers for the outputs 32 to 1
and 8 for the reference. Outputs 32, 16, 8 and 4 and the reference thus run at one current
density, and their ratio errors stay below 0.06% at every corner. Outputs 2 and 1 have one
finger each, at half and a quarter of that density, which leaves their units a little lower in
drain voltage; their errors are the largest, 0.14 to 0.60% over the five corners, against the
2% row.

Scaling every cascode with its weight down to output 1 would bring those two errors to the
others' level, but each added finger puts drain junction on the output, and the outputs are the
ramp node of the oscillator. As drawn, the outputs carry 1.45 um2 of drain area and 15.8 um of
drain perimeter in all (summed from the `ad` and `pd` of the netlist that `signoff` extracted).
The plan's supply-rejection budget asks for about 2 fF from the ramp to the quiet rail
(design review finding 8), so the cascodes are kept this small.

## Results

From `signoff run signoff/prims.toml` on the extracted netlist, at the five corners:

| figure | condition | result |
|---|---|---|
| `ratio_error_pct` (row `mirror_ratio`, limit 2%) | rail and reference cascode at `{vdd}` = 1.8 V, outputs at 0.9 V | 0.0044% to 0.60%, worst at ff_60 |
| `rail_error_pct` | rail at 0.95 V as in the oscillator, outputs at 0.3 V | up to 0.60%, at ff_60 |
| `off_current_pa` | enables pulled to the 0.95 V rail, outputs at 0.3 V | 0.016 to 0.065 pA per output at ff_60, at most 0.007 pA at the other corners |

The cascode gates are held 0.2 V below the unit gate in the bench, which leaves the units about
0.2 V of source-drain voltage.

## Open points for the oscillator

On the 0.95 V rail, with the bench's bias, the unit gate sits at 0.36 V at tt and 27 C and the
cascode sources at 0.70 V (output 1) to 0.75 V (output 32), as the `mirror` bench prints them
(`cascode_source_v`). A ramp that reaches 0.67 V at 60 C, the plan's threshold, would leave those
cascodes 0.03 to 0.08 V, below the 0.1 V or so that weak inversion needs for saturation, and the
charging current would sag at the top of the ramp. The oscillator has to bias the cascode gates
lower, or run the array from a higher rail, and its codes bench will show which; it is part of
the oscillator's design, not of this cell.

Mismatch is not simulated in the `mirror_ratio` row. The Monte Carlo rows of the oscillator
(`mismatch_code0`, `mismatch_code7`) will hold the array's matching, and they are still open.
