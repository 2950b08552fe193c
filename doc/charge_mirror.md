# Charge-array mirror

`charge_mirror` is the PMOS mirror that charges the timing capacitor. Its unit devices are
pfet_01v8 of W 3 um and L 4 um, 12 um2 each, the size that the oscillator's mismatch budget
gives the code-0 group (design review finding 10). Outputs of 32, 16, 8, 4, 2 and 1 units each
have one cascode, whose gate is the output's enable. The reference is 32 units with its own
cascode, whose drain ties the unit gates, so the reference current drawn from `REF` sets every
unit. At the bench's 11.47 pA per unit the devices sit deep in weak inversion.

The units fill a common-centroid grid of eight rows of six pairs, every row ending in a dummy
finger held off. An n-tap band runs between each two rows and the next, so that no device is
more than 15 um from a tap (LU.3). The cascodes sit in one row above the units.

| port | what it is |
|---|---|
| `VDDA` | the quiet rail, the units' sources and the n-well |
| `VSS` | the shields beside the output buses; it reaches no device |
| `REF` | the unit gates and the reference cascode's drain; the reference current is drawn out of it |
| `VCAS` | the reference cascode's gate |
| `EN32` to `EN1` | each output's cascode gate: at the cascode bias the group is on, at `VDDA` it is off |
| `OUT32` to `OUT1` | the outputs, all joined to the ramp in the oscillator |

## Layout for supply rejection

In the oscillator every output joins the ramp, and the psrr row counts each femtofarad from the
ramp to a node that follows the rail (design review finding 9). The first drawing ran all the
cascode row's nets, outputs, enables, sources and bias, on one channel in name order, so `OUT1`
lay beside `EN8` and `OUT8` beside `VCAS` for about 92 um each.

The cascode row is now split. Its gate bars face down to a channel of their own between the units
and the cascodes, which holds `VCAS` and the enables. Its sources and drains rise to a channel
above, which holds from the bottom up `REF`, `DREF`, the six cascode sources, a VSS shield, the
six outputs, and a second VSS shield. The outputs thus have only each other and a shield beside
them, no enable riser crosses them, and the shields run the channel's whole length. Every bus in
the two cascode channels starts at its first riser, so the reference's buses, at the right-hand
end of the row, stay clear of the output risers. At the right, the output straps come first, then
the VSS strap, then the rest. The enable buses end before the output straps, and the output
buses end before any strap that follows the rail.

Two cargo tests in `crates/prims/src/mirror.rs` hold this: one reads the channel order and the
strap order from the generator's description, the other draws the cell and checks that every
output bus has only outputs or a shield above and below it, with both shields reaching past
every output bus.

What still couples an output to the rail is the cascode's own drain, a junction in the n-well
and an overlap on its enable, and three kinds of wiring: the output risers cross the cascode
sources' buses (a disabled group's source sits at the rail) and the n-tap ring's top side, and
each output riser runs beside the source risers of its own cascode.

## Why the cascodes carry the accuracy

A unit's current moves by 0.92 to 0.99% when its source-drain voltage goes from 0.15 V to
0.3 V at 11.47 pA, over the five corners of the library (`doc/study/run_unit_drain.sh`). Every
unit must therefore see the same
drain voltage, and that voltage is set by its group's cascode: the cascode's source sits one
source-gate voltage above the shared gate bias, and that voltage follows the cascode's current
density.

The cascodes are W 0.5 um and L 1 um, with 8, 4, 2, 1, 1 and 1 fingers for the outputs 32 to 1
and 8 for the reference. Outputs 32, 16, 8 and 4 and the reference thus run at one current
density. Outputs 2 and 1 have one finger each, at half and a quarter of that density, which
leaves their units a little lower in drain voltage, and their errors are the largest. Scaling
their cascodes too would put more drain junction on the ramp.

## Results

The `mirror` bench runs the cell as the oscillator does: the 0.95 V rail, 11.47 pA a unit, the
outputs at 0.2 V and 0.444 V, and the cascode gates at the unit gate less 0.2 V, floored at
0.09 V (design review finding 13). It repeats both output voltages on a rail sagged to 0.85 V,
where the floor takes over at tt_27, ss_0 and sf_27. These figures come from
`signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml mirror --samples 30` on the
extracted netlist of commit 152a7c3, at the five corners.

| figure | condition | result |
|---|---|---|
| `ratio_error_pct` (row `mirror_ratio`, limit 2%) | both rails, both output voltages | -0.014% to +0.71%, worst at ff_60 (output 1) |
| the same on the 0.85 V rail, with the floor | tt_27, ss_0, sf_27 | at most 0.60% (ss_0, output 1) |
| `cascode_source_v` | outputs at 0.444 V | 0.580 V at the least (fs_27, 0.85 V rail), so every cascode keeps 0.136 V |
| `off_current_pa` | enables at the 0.95 V rail, outputs at 0.444 V | 0.064 pA at most (ff_60) |
| `ramp_coupling_ff` | every output disabled | 7.87 to 8.55 fF |
| largest `coupling_ff` | every output disabled | 2.56 fF, `OUT32` to `VDDA` at ss_0 (2.49 fF at tt_27) |

The cell is 75.3 x 72.5 um, and the same run gives its area as 5,463 um2. The W 2 L 3 drawing
was 100.3 x 39.4 um (3,950 um2).

## Coupling before and after the redraw

The bench reads `coupling_ff` with every output disabled, as the groups that are off at code 0
are, so that what it reads is capacitance and not the cascodes' gain. A 1 V `.ac` source at
100 kHz on one port at a time gives the current into each output's source. The figures below are
at tt_27. The redrawn cell is that of commit 152a7c3. The first drawing is that of commit
c1e4d7c, read by the same bench with its `VSS` pin left out of the instance line.

| coupling | first drawing | redrawn |
|---|---|---|
| `OUT1` to `EN8` | 10.07 fF | 0.001 fF |
| `OUT8` to `VCAS` | 9.91 fF | 0.003 fF |
| `OUT32` to `VDDA` | 3.75 fF | 2.49 fF |
| `OUT32` to `EN32` | 1.31 fF | 0.50 fF |
| all outputs to `VDDA` | 9.23 fF | 7.28 fF |
| all outputs to `VCAS` | 10.28 fF | 0.02 fF |
| all outputs to the enables | 18.78 fF | 1.09 fF |
| `ramp_coupling_ff` | 38.3 fF (38.0 to 38.5 over the corners) | 8.39 fF (7.87 to 8.55) |
| the schematic, for comparison | 1.96 fF | 1.96 fF |

With the enables on instead, as the bench of commit b11067f read it on the first drawing, the
sum was 37.4 to 38.1 fF, the figure of design review finding 9.

## The coupling by hand

For the first drawing, Magic's sidewall coupling of met2 to met2 in the kit's extraction rules is
50 aF/um over (spacing + 0.3 um), 108.7 aF/um at the buses' 0.16 um. `OUT1` and `EN8` ran side
by side from the left edge to the `EN8` strap: the 85.83 um unit row, the 3.5 um strap clearance,
five strap pitches of 0.52 um and the strap's 0.32 um, 92.25 um in all. That gives 10.03 fF by
hand, against 10.07 fF read. `OUT8` and `VCAS` ran 90.69 um, 9.86 fF by hand against 9.91 fF.

For the redrawn cell, the rail coupling of all outputs (7.28 fF read) is, by hand:

| part | count | estimate |
|---|---|---|
| gate-edge junction of the cascode drains, cjswgs of pfet_01v8 at 0.75 V reversed, 0.162 fF/um | 17 fingers of 0.5 um | 1.38 fF |
| drain area and sidewall junction, 0.568 fF/um2 and 0.080 fF/um at 0.75 V | 1.45 um2 and 7.3 um, from the regions drawn | 1.41 fF |
| output risers crossing the cascode sources' buses, met1 under met2: 133.86 aF/um2 over 0.10 um2 and the fringes of both edges, 87 aF each | 26 crossings | 2.27 fF |
| output risers crossing the n-tap ring's li1 band, 86 aF each | 10 crossings | 0.86 fF |
| output risers beside the source risers of their own cascode, 0.97 um apart, 36 aF/um | 17 neighbours, 44.4 um of run | 1.60 fF |
| the last riser of outputs 4, 2 and 1 beside the first source riser of the next island, 0.57 um apart, 54 aF/um | 3 neighbours, 10.0 um of run | 0.54 fF |
| total | | 8.06 fF |

The estimate is 11% above the figure read, close enough that a bus beside an output again, or a
bench that read a factor of 2 off, would show. The crossings are counted from the drawing: the
source buses lie between the cascode row and the outputs, and each output's risers cross the
buses of its own group and of the groups to its left. The fringe of a crossing is the part taken
too high. The netlist that `signoff extract signoff/prims.toml charge_mirror` writes for the
cell of commit 152a7c3 gives 58 aF between `OUT1` and `D32`, whose only meeting is one crossing,
since Magic shields the fringe by the neighbouring buses. The wiring part of the
estimate, 5.27 fF, compares with 4.76 fF summed from the capacitors of that netlist between
the outputs and `VDDA`, `REF` and the cascode sources.

A test in `crates/forge/tests/hand.rs` holds the bench on the schematic to the hand values of
the parts that the schematic has: 0.648 fF of gate-edge junction from `OUT32` to `VDDA` and
0.296 fF of overlap (cgdo, cgdl and cf) from `OUT32` to `EN32`. It also plants 10 fF from `OUT1`
to `EN8` and finds it there and nowhere else.

## Mismatch

Thirty samples with mismatch at tt_27 give the sigma of each output against its multiple of the
reference current (`output32_error_pct` to `output1_error_pct`). By hand, a unit's current
spreads by gm/I times 5.856 mV um over the root of its area. gm/I is 28.4 /V, read from the unit
gate's move for 10% more reference current on the schematic. A group of k units against the 32 of
the reference then spreads by that times the root of (1/k + 1/32).

| output | W 2 L 3, commit 8747365 | W 3 L 4, commit 152a7c3 | W 3 L 4 by hand |
|---|---|---|---|
| 32 (code 0) | 1.76% | 1.21% | 1.20% |
| 16 | 1.90% | 1.34% | 1.47% |
| 8 | 2.40% | 2.22% | 1.90% |
| 4 | 3.52% | 3.00% | 2.55% |
| 2 | 5.39% | 3.58% | 3.50% |
| 1 | 5.87% | 5.12% | 4.87% |

Both columns of runs are `signoff sim signoff/prims.toml mirror --samples 30` on the extracted
netlist. The code-0 sigma of 1.21% meets the 1.2% that the budget gives this stage. The test
`mirror_code0_spread_follows_the_kits_threshold_mismatch` in `crates/forge/tests/hand.rs` draws
its own thirty samples (seeds 1 to 30) on the schematic and reads 1.51% for output 32, within its
window of 0.7 to 1.4 times the hand value. Thirty samples read a sigma within about 13%, so the
two runs differ by about two of their standard errors. The budget with 1.51% in place of
1.2% would total 2.1% rather than 1.9%, still under the 3% row.

## Open points

The psrr row is judged on the oscillator with this cell in its chain. The coupling that this
bench reads with every output off is the capacitance. With a group on, its cascode source
follows the enable and the rail through the cascode, and the output sees that as a
transconductance at 100 kHz rather than a capacitance. The `psrr` bench of `signoff/rosc.toml`
runs the extracted cell with its groups on and reads 49.1 dB at the least over the bound corners
(`doc/rosc_core.md`); the row stays open until the core's other blocks are laid out.

The cascode sources of the disabled groups sit at the rail, and their buses in the unit rows'
channels run beside `VDDA` and `REF`. That does not reach a disabled output, whose cascode is off,
but it does reach the output of the group that is on, through its cascode.

The unit gate node settles more slowly with the larger units, about 10 ms by the design's estimate, because
the 0.37 nA reference charges it. The start-up bench of the oscillator will show it.
