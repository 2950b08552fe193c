# Differential pair

`input_pair` is the comparator's input stage, drawn by the library's differential pair
primitive. Each side is pfet_01v8 of four fingers of W 3 um and L 4 um, 48 um2 of gate. The
fingers sit in two rows that share one channel, the lower row A B B A and the upper B A A B, so
both devices have one centroid in both directions. Neighbouring fingers share their source on
`TAIL`. Each row ends in a dummy finger on either side, whose source and drain both sit on the
drain beside it and whose gate is on `BODY`, so every active finger has a gate on both sides.
An n-tap ring on `BODY` holds the n-well. The same primitive draws an nfet_01v8 pair on a p-tap
ring when its kind is set to nfet.

| port | use |
|---|---|
| `INP`, `INN` | gates of sides A and B |
| `DP`, `DN` | drains of sides A and B |
| `TAIL` | the shared source |
| `BODY` | the n-well (pfet) or the p-tap ring (nfet) |

## Sizing

At 5 nA a side the devices are deep in weak inversion, where the input-referred offset is the
difference of the two thresholds. The kit's threshold mismatch for pfet_01v8 is
5.856 mV um / sqrt(W L mult) for each device, so 48 um2 a side gives sqrt(2) x 5.856 / sqrt(48)
= 1.195 mV of offset sigma, 3.6 mV at 3 sigma. The plan's mismatch budget takes 5 mV at
3 sigma for the comparator, and the `pair_offset` row allows 10 mV. A first drawing with
W 2 um fingers (32 um2 a side) read 5.25 mV at 3 sigma on its extracted netlist in
`signoff sim signoff/prims.toml pair --corner tt_27`, over the plan's 5 mV, so the fingers were
widened to 3 um. That drawing was run from the working tree before commit e82bdc7 and was never
committed.

## Mismatch on the schematic

The kit's models divide the threshold mismatch by sqrt(l w mult), where `mult` is a parameter
of the model's subcircuit. ngspice's instance multiplier `m` does not set it, so a schematic
device of four fingers written with `m=4` alone draws the mismatch of one finger, twice the
spread of four. The extracted netlist holds each finger as its own device and is not affected.
The netlist writer therefore gives every MOS device `mult` equal to `m`. With `m` alone the
pair's schematic read 3.85 mV of offset sigma over 30 samples, and with `mult` added 1.92 mV,
against 1.75 mV on the extracted cell (the uncommitted W 2 um drawing above,
`signoff sim signoff/prims.toml pair --corner tt_27` with and without `--schematic`). Netgen's match with sizes passes with `mult` in the schematic. The oscillator's
Monte Carlo rows at schematic level rely on this.

## Bench

`benches/pair.sp` runs the pair as the comparator will: 10 nA into `TAIL` from the supply, both
inputs at 0.4 V, the body on the supply and both drains held at 0.4 V by the sources that read
their currents. It sweeps `INP - INN` and prints `offset_mv`, the differential input at which
the drain currents are equal. It also prints what the tail keeps, `tail_headroom_v` at 1.8 V
with the inputs at 0.4 V and `tail_headroom_low_v` at 1.62 V with the inputs at 0.444 V, the
threshold at 60 C (design review finding 11).

Two tests in `crates/forge/tests/hand.rs` hold the bench to hand figures on the schematic. A
5 mV source planted in series with the `INP` gate reads as an offset of -5 mV within 0.1 mV,
which catches a wrong sign or scale. Thirty mismatch samples (kit section tt_mm, seeds 1 to 30)
read an offset sigma of 1.251 mV against the 1.195 mV above, and the test holds it between 0.7
and 1.4 times the hand figure.

## Results

| figure | condition | result | run |
|---|---|---|---|
| `offset_mv` (row `pair_offset`, 3 sigma within 10 mV) | tt_27, 30 samples, extracted | -4.33 mV to +3.83 mV, the mean less and plus 3 sigma (sigma about 1.36 mV) | `signoff run signoff/prims.toml` in `.ci/run` on a clean clone of commit 626b2f6 |
| `tail_headroom_low_v` | 1.62 V, inputs at 0.444 V, least over 30 samples | 0.263 V (ss_0) to 0.385 V (ff_60) | `signoff sim signoff/prims.toml pair --corner C` at the five corners of the library, on the tree of commit 30d807d |

The extracted spread, a sigma of about 1.36 mV, is 14% above the hand figure of 1.195 mV,
within the standard error of a sigma read from 30 samples.

The comparator needs at least 0.15 V across its tail device, so the pair leaves it room at every
corner of the library. The corners of the oscillator at 0 and 60 C are measured with the
comparator itself.
