# Layout of the oscillator tile

## Design

The tile `rosc` is laid out block by block on a floorplan that is fixed before any block is
drawn. The floorplan is data in `crates/rosc/src/floorplan.rs`: the tile's outline, every
block's outline in nm from the tile's origin, whether it sits under the timing capacitor, the
side its ports face, the metals it may use, and where its size comes from. `forge` draws the
same data as the skeleton cell `rosc_floorplan`, which `make views` writes to
`build/gds/rosc_floorplan.gds`, `build/spice/rosc_floorplan.spice` and
`build/lef/rosc_floorplan.lef`. `forge floorplan` prints the block table below from the data.

The tile is 220.05 x 221.605 um, 48,764 um2. The blocks do not fit the 36,000 um2 that met3
density would allow, and the tile is sized to what they need. It is 2.5% under the
specification's limit of 50,000 um2, a margin of 1,236 um2, or 5.6 um of height at the tile's
width.

![rosc_floorplan](rosc_floorplan.png)

The picture is drawn by `doc/layout/picture.py` from `build/gds/rosc_floorplan.gds`
(`make pictures`). Block outlines and their names are black frames, the supply straps are the
pink met4 bands, and the capacitor's met3 and met4 fill the top.

The guarded timing capacitor sits along the top of the tile, 1.5 um from either side. Under it,
inside its p-tap ring, lie the whole `threshold` at the left, with `VTH` leaving its lower left
corner towards the comparator, and `quiet_decap` at the right, which holds the quiet rail's
20 pF decap `CD` and its filter capacitor `CF`. The band below the capacitor holds two rows.
The top row is as tall as `charge_mirror`, 72.535 um. From the left it holds the comparator's
column (the reset switch under the left end of the capacitor's `TOPB` spine, then
`guarded_input_pair` and the rest of the comparator), `charge_mirror` with its outputs under
`TOPB`, `bias_core`, and the column of the toggle and the reset timer. The bottom row, 35.5 um
high, holds `charge_bias` under the mirror and the comparator, the rest of `quiet_rail` under
the bias core, and the logic row at the bottom right, farthest from `ramp` and `VTH`.

Every pin of `charge_mirror` lies on its top edge. Its outputs are at the top right corner, so
`ICHG` rises straight into `TOPB`, and its cascode gates, `REF` and `VCAS`, on the far side of
the mirror's own VSS shield, turn right and run down the 3 um channel between the mirror and
the bias core to `charge_bias`.

The band's blocks take 20,689 um2 of outline. A band 75 um high across the tile would hold
16,350 um2, so the band is 111 um high, two rows and a 3 um channel between them, and the
capacitor's row sets the tile's width. The largest estimates are `charge_bias` at 4,789 um2,
whose divider is 31 units of W 4 L 16, and the toggle at 1,822 um2, whose state and delay
nodes hold six MOS capacitors of W 10 L 10.

## Blocks

| block | outline (um) | size (um) | under the capacitor | ports face | metals | size from |
|---|---|---|---|---|---|---|
| `guarded_timing_capacitor` | (1.5, 116.535) to (218.55, 220.605) | 217.05 x 104.07 | no | top, bottom | li1, met1, met3, met4 | drawn, `guarded_timing_capacitor` |
| `threshold` | (3.5, 118.5) to (153.5, 213.5) | 150 x 95 | yes | bottom | li1, met1, met2 | estimate, 14250 um2 |
| `quiet_decap` | (156.5, 118.5) to (216.5, 198.5) | 60 x 80 | yes | bottom | li1, met1, met2 | estimate, 4785 um2 |
| `reset_switch` | (33, 104.035) to (41, 112.035) | 8 x 8 | no | top | li1, met1, met2 | estimate, 60 um2 |
| `guarded_input_pair` | (1, 79.345) to (39.31, 101.035) | 38.31 x 21.69 | no | top, bottom | li1, met1, met2 | drawn, `guarded_input_pair` |
| `comparator` | (1, 50.345) to (41, 76.345) | 40 x 26 | no | top, bottom | li1, met1, met2 | estimate, 924 um2 |
| `charge_mirror` | (44, 39.5) to (119.32, 112.035) | 75.32 x 72.535 | no | top | li1, met1, met2 | drawn, `charge_mirror` |
| `bias_core` | (122.32, 42.035) to (182.32, 112.035) | 60 x 70 | no | bottom | li1, met1, met2 | estimate, 4200 um2 |
| `toggle` | (185.32, 57.535) to (219.05, 112.035) | 33.73 x 54.5 | no | bottom | li1, met1, met2 | estimate, 1822 um2 |
| `reset_timer` | (185.32, 41.035) to (219.05, 54.535) | 33.73 x 13.5 | no | left, bottom | li1, met1, met2 | estimate, 442 um2 |
| `charge_bias` | (1, 1) to (136, 36.5) | 135 x 35.5 | no | top, right | li1, met1, met2 | estimate, 4789 um2 |
| `quiet_rail` | (139, 1) to (182.05, 36.5) | 43.05 x 35.5 | no | top | li1, met1, met2 | estimate, 1444 um2 |
| `logic_row` | (185.05, 1) to (219.05, 15) | 34 x 14 | no | top, bottom | li1, met1, met2 | estimate, 315 um2 |

The three drawn blocks take their size from their generators, and a test holds the floorplan to
it and holds each of their pins to a side that the table gives. The layouts of `threshold` and
`bias_core` are being drawn to about 150 x 95 um and 60 x 70 um. Their sizes are kept in
`THRESHOLD_SIZE_UM` and `BIAS_CORE_SIZE_UM` at the top of `floorplan.rs`, to be replaced by
their generators' boxes when those layouts land.

Every other block is estimated from its schematic. Each gate is grown by 0.5 um on every side
for its contacts, end caps and spacing, and 24 um2 of wiring, taps and ring is added for each
finger. The drawn `charge_mirror` takes 23.0 um2 a finger over its grown gates and `input_pair`
25.8 um2, and a test holds both within 15% of 24 um2. A test also fails any estimated outline
smaller than its estimate.

| block | devices counted | gate area (um2) | fingers | grown gates (um2) | wiring (um2) | resistor (um2) | estimate (um2) |
|---|---|---|---|---|---|---|---|
| `quiet_decap` | `CD` and `CF` of `quiet_rail` | 3300 | 33 | 3993 | 792 | | 4785 |
| `reset_switch` | all | 4 | 2 | 12 | 48 | | 60 |
| `comparator` | all but `input_pair` | 166 | 25 | 324 | 600 | | 924 |
| `toggle` | all | 666 | 38 | 910 | 912 | | 1822 |
| `reset_timer` | all | 30 | 15 | 82 | 360 | | 442 |
| `charge_bias` | all | 2295 | 71 | 3085 | 1704 | | 4789 |
| `quiet_rail` | all but `CD` and `CF` | 436 | 14 | 619 | 336 | 489 | 1444 |

The resistor is `RF`, taken as `threshold_resistor` draws a segment, with two dummies at each
end. The logic row holds 14 kit cells of 31.74 um in all and 3 tap cells on one row 2.72 um
high, with a met1 track of 0.34 um for each of its 20 nets above it, 33.12 x 9.52 um. A test
reads the cells' widths from the kit's `sky130_fd_sc_hd.lef`.

`RF` is one xhigh_po segment of l = 135.605 um. It fits the bottom row only folded, as about four
series segments of 34 um, which the quiet rail's layout must confirm.

## Under the capacitor

The capacitor holds a met3 bottom plate on VSS under a met4 top plate on `ramp`, and nothing on
met2 or below but its p-tap ring on tap, li1 and met1. Blocks under it use li1, met1 and met2
alone, and lie inside the ring less the ring's 0.505 um clearance, from (2.54, 117.575) to
(217.51, 219.565). Their wires cross the ring on met2, over the ring's tap, li1 and met1.
`TOPA` and `BOTA` lie on the capacitor's top edge and `TOPB` and `BOTB` on its bottom edge.

## Supplies

`VDD` and `VSS` enter on the tile's bottom edge and run as met4 straps 2 um wide over the band.
Every block uses li1 to met2, so a strap on those metals would need a channel of its own, while
met4 runs over the blocks and costs no area. Met3 is kept for the capacitor: its 20,535 um2 is
42.1% of this tile, and would be 57% of a 36,000 um2 tile. The tile draws about 130 nA
(`doc/rosc_datasheet.md`), so 2 um of met4, about 5 ohm along the whole tile, drops under a
microvolt. The width is set instead by a via stack's 1.6 um pad with room on either side, and
by the logic row's switching current.

VSS is a comb from the left edge, and VDD a comb from the right edge, so neither crosses the
other on met4.

| strap | net | from (um) | to (um) | what it feeds |
|---|---|---|---|---|
| left spine | VSS | (0, 0) | (2, 115) | the comparator's column; at its top a via stack and a met1 stub join it to the capacitor's ring at the ring's bottom left corner |
| bottom finger | VSS | (0, 0) | (217.05, 2) | the bottom row |
| middle finger | VSS | (0, 37) | (217.05, 39) | both rows, along the channel between them |
| right spine | VDD | (218.05, 0) | (220.05, 112.035) | the toggle's column and the logic row |
| logic finger | VDD | (185.05, 6) | (220.05, 8) | the logic row |
| top finger | VDD | (122.32, 74) | (220.05, 76) | the bias core and the toggle |

The VDD fingers keep off the blocks of the quiet rail's domain (`charge_mirror`, `charge_bias`
and `quiet_rail`), so that VDD does not couple into `VDDA` and the mirror's gates. The
comparator, the threshold and the quiet rail take VDD through met2 feeds from the VDD comb. Each
block reaches a strap through a via stack whose only met3 is a 1.6 um pad. The skeleton draws
the straps and the stack of the VSS join. The feeds and the blocks' stacks come with the
blocks.

## Tile ports

The ports lie on the bottom edge, for a digital flow's placer. The signal ports sit under the
logic row.

| port | metal | x on the bottom edge (um) | use |
|---|---|---|---|
| `VSS` | met4 | 0 to 4 | ground |
| `VDD` | met4 | 218.05 to 220.05 | power |
| `EN` | met2 | 187.85 to 188.15 | input |
| `CODE2` | met2 | 194.35 to 194.65 | input |
| `CODE1` | met2 | 200.85 to 201.15 | input |
| `CODE0` | met2 | 207.35 to 207.65 | input |
| `OUT` | met2 | 213.85 to 214.15 | output |

The skeleton's LEF also carries the capacitor's `TOPA`, `BOTA`, `TOPB` and `BOTB`, which the
tile joins to `ramp` and VSS. The LEF writer marks every signal pin INOUT and ANALOG. A digital
flow that wants `EN` and `CODE` as inputs and `OUT` as an output needs a writer that gives the
direction and use of a pin, which it does not yet.

## Shielding

No metal that follows VDD (VDD, `VDDA`, `PBIAS`, the enables and the logic) runs over the top
plate, or beside `ramp`, `VTH` or `ICHG` without a VSS shield between. The floorplan keeps to
it in these ways.

- No strap but a VSS strap may reach the capacitor's outline, and the floorplan's check fails one that does. The VDD straps stop 4.5 um below it.
- `ramp` joins `TOPA` to `TOPB` on met5 over the capacitor, 1.6 um wide, from (35.5, 118.07) to (37.1, 219.07), through via4 onto each spine. That is `ramp` over its own top plate.
- The mirror's outputs and the reset switch rise straight into `TOPB`, and the comparator's `INN` comes off the reset switch, all inside the comparator's column and the mirror's top edge, with the VSS spine on the tile's left edge.
- `VTH` leaves the threshold on met2 between two VSS met2 lines, and crosses the ring to the pair's `INP` with no other wire beside it.
- Under the capacitor, a VDD feed on met2 lies under the met3 bottom plate, which is VSS and shields it from the top plate.
- The logic-level nets `FIRE`, `DONE` and `GATE` run in the channel between the rows under the VSS middle finger. `GATE` rises to the reset switch along the comparator's column with a VSS line beside it.

Only the first of these is checked by code. The others bind the tile's wiring when it is drawn.

## Probed nets

The benches probe these nets. Under a layout fault only the labels in the tile's top cell keep
their names in the extraction, so the tile labels each there, on the metal of the net at the
point given. The sign-off command keeps only labels that are one word, so the toggle's state is
labelled `XTOG_STATE`, the flat name of `XTOG/STATE`. The skeleton marks each point on 236/0 as
`probe:LABEL`.

| label | net in `rosc` | metal | at (um) | where |
|---|---|---|---|---|
| `RAMP` | `RAMP` | met4 | (36, 119.57) | on the capacitor's `TOPB` spine, above the reset switch |
| `VTH` | `VTH` | met2 | (6, 114.3) | on `VTH` where it leaves the threshold across the ring |
| `FIRE` | `FIRE` | met1 | (40.5, 63.345) | on the comparator's output at its block's right edge |
| `DONE` | `DONE` | met1 | (190, 41.535) | on the reset timer's output at its block's bottom edge |
| `GATE` | `GATE` | met1 | (37, 104.535) | on the reset switch's gate at its block's bottom edge |
| `XTOG_STATE` | `XTOG/STATE` | met1 | (188, 85) | on the toggle's `STATE` node inside the toggle |
| `PBIAS` | `PBIAS` | met1 | (152.32, 42.535) | on the bias core's `PBIAS` port at its block's bottom edge |

## Skeleton

`rosc_floorplan` holds the tile's outline on prBoundary (235/4), the guarded capacitor in
place, the supply straps and the VSS join, the tile's ports, and each block's outline with its
name, the met5 join and the probe points on 236/0. The kit's KLayout decks read no 236/0, and
Magic's GDS input names it `OUTLINE` and ignores it, so it makes no mask and no device, as the
drc and lvs rows below confirm with the outlines in place. Its schematic holds the capacitor's
MiM devices, and declares the tile's ports as ports that may reach no device until the blocks are drawn. The density deck
takes the tile's area from the prBoundary.

## Results

`signoff run signoff/floorplan.toml` on commit b9aeac9 passed every check.

| check | result |
|---|---|
| drc | no violation of the kit's KLayout deck or Magic's full rules |
| density | none of the kit's density rules missed |
| lvs | 5 devices and 11 ports match |
| pex | 815.7 fF of wiring |
| lef | size 220.05 by 221.605 um, 11 pins, all metal under a PIN or OBS |
| `capacitor_ratio` | -0.037% and +0.037% at every corner, groups of 15.305 and 15.294 pF, as the `mim` bench reads the capacitor alone |
| `area` | 48,764 um2, at most 50,000 |

The metal of the skeleton and of the finished tile, as shares of the tile's area, come from
`make floorplan-density` on the same commit, which reads `build/gds/rosc_floorplan.gds`. The
density deck of the sign-off run above logged the same shares for the skeleton: met3 at 42.1%
and met4 at 9.5%.

| metal | skeleton um2 | skeleton share | finished tile, estimate um2 | finished tile share | cap |
|---|---|---|---|---|---|
| li1 | 262 | 0.5% | 6032 | 12.4% | 60% |
| met1 | 269 | 0.6% | 7952 | 16.3% | 60% |
| met2 | 4 | 0.0% | 12469 | 25.6% | 60% |
| met3 | 20537 | 42.1% | 20599 | 42.2% | 60% |
| met4 | 4612 | 9.5% | 4673 | 9.6% | 60% |

The finished tile's estimate adds to the skeleton each drawn block's own metal, over each
estimated outline the highest share of each metal in the drawn `charge_mirror` and
`guarded_input_pair` (li1 16.1%, met1 15.8%, met2 26.9%), two via stacks a block with a 1.6 um
pad on each of met1 to met4, and met1 and met2 over a third of the band's channels. Met3 stays
at the capacitor's share, since no wire but the stacks' pads uses it.

## Open items

- The straps' feeds into the blocks, and every via stack but the VSS join, are planned and not drawn.
- The sizes of `threshold` and `bias_core` are estimates until their layouts land, and the other estimated blocks are estimates until they are drawn. Growth past 1,236 um2 in the band takes the tile over the specification's limit.
- The probe labels are positions for the tile's top cell; the skeleton marks them on 236/0 alone.
- The LEF gives the tile's signal ports no direction.
