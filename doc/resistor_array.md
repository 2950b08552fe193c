# Resistor array

`threshold_resistor` is the plan's `R_th`, 10 MOhm at tt and 27 C, drawn by the library's
resistor array primitive. Ten res_xhigh_po_0p35 segments of l = 135.605 um stand side by side
in one row and are joined in series on met1, alternately at the top and the bottom. Every
junction is a port, `T0` to `T10`. Two dummy segments stand at each end of the row, so each
active segment has the same two neighbours on either side, and the dummies' heads are tied to a
closed p-tap ring on `VSS`, which holds the substrate under the row. The primitive also joins
its segments in parallel between ports `A` and `B` when asked.

| port | use |
|---|---|
| `T0` to `T10` | the ends of the string and every junction between segments |
| `VSS` | the p-tap ring, the segments' body and the dummies |

## Drawing

A segment is a poly strip 0.35 um wide. A contact head at each end holds a licon slot of
0.19 by 2 um under li1, with a column of mcons up to a met1 pad. The poly resistor marker runs
from slot to slot, and Magic extracts that length as the segment's l, so the schematic's
l = 135.605 um is the marker's length. The drawn poly is 2.08 um longer at each end. One
n-type poly contact implant and one xhigh_po implant cover the row, and the segments stand
0.21 um apart, the least space Magic allows between precision resistors.

## Value

The kit's model at W 0.35 um has an effective width of 0.294 um, less 0.0672 x (0.69 - 0.35)
um for current crowding, which leaves 0.27115 um. The body is 2000 ohm per square over
l - 0.0592 um, so 7375.94 ohm per um, and each head adds 188.2 / (0.27115 + 1.41) = 111.95 ohm.
A segment of l = 135.605 um is therefore 1.000001 MOhm by hand and the string 10.00001 MOhm.
The `res` bench reads 9.9979 MOhm on the schematic
(`signoff sim signoff/prims.toml res --corner tt_27 --schematic` at commit 110ca07) and
9.99764 MOhm on the extracted cell at tt_27 (the run named under Results).

The model gives the body tc1 = -2.47e-3 per K about 25 C, but the body is a resistor whose
value is an expression of node voltages, and ngspice applies no temperature coefficient to such
a resistor. One segment reads 0.999998 MOhm at 0 C, 0.999997 MOhm at 27 C and 0.999991 MOhm
at 60 C in `doc/study/res_temperature.sp`. Every simulation of this kit
therefore holds `R_th` and R1 flat over temperature, while the plan expects `R_th` to move by
-6.4% at 0 C and +8.5% at 60 C against 27 C. The frequency error over temperature that the
oscillator's corner rows will read leaves that term out, and the hand analysis has to carry it.

## Bench

`benches/res.sp` drives `T0` at half the supply and holds `T10` at 0 V. It prints `total_mohm`
and one `ratio_error_pct` for each active segment, its voltage against the mean of all ten.
Two tests in `crates/forge/tests/hand.rs` hold it on the schematic at tt and 27 C. The first
compares `total_mohm` with the hand value above within 5% and with the plan's 10 MOhm within
1%. The second makes the first segment, then the last, 2% longer and expects +1.8% on it and
-0.2% on the others, which catches a swapped or mis-scaled segment.

## Results

| figure | condition | result | run |
|---|---|---|---|
| `ratio_error_pct` (row `res_ratio`, within 1%) | five corners, extracted | -0.024% to +0.024% | `signoff run signoff/prims.toml` in `.ci/run` on a clean clone of commit 626b2f6 |
| `total_mohm` | tt_27, extracted | 9.99764 MOhm | the same run |

The segments differ by at most 0.05% end to end, and the five corners agree within 2e-7%.
The small slope along the string comes from the model's substrate-voltage term, since the
segments near `T0` sit higher above the substrate, not from the layout.
