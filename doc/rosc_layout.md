# Layout of the oscillator tile

## Design

The tile `rosc` is laid out block by block on a floorplan that is fixed before any block is
drawn. The floorplan is data in `crates/rosc/src/floorplan.rs`: the tile's outline, every
block's outline in nm from the tile's origin, how its layout is turned, whether it sits under
the timing capacitor, the side its ports face, the metals it may use, and where its size comes
from. `forge` draws the same data as the skeleton cell `rosc_floorplan`, which `make views`
writes to `build/gds/rosc_floorplan.gds`, `build/spice/rosc_floorplan.spice` and
`build/lef/rosc_floorplan.lef`. `forge floorplan` prints the block table below from the data.

The tile is 220.05 x 221.605 um, 48,764 um2, with `bias_core` and `threshold` at their drawn
sizes. It is 2.5% under the specification's limit of 50,000 um2, a margin of 1,236 um2, or
5.6 um of height at the tile's width. The blocks do not fit the 36,000 um2 that met3 density
would allow. The capacitor's row sets the tile's width, and the band below it is as high as
`charge_mirror` over `charge_bias` with their channels.

![rosc_floorplan](rosc_floorplan.png)

The picture is drawn by `doc/layout/picture.py` from `build/gds/rosc_floorplan.gds`
(`make pictures`). Block outlines and their names are black frames, the supply straps are the
pink met4 bands, and the capacitor's met3 and met4 fill the top.

The guarded timing capacitor sits along the top of the tile, 1.5 um from either side. Under it,
inside its p-tap ring, lies the whole `threshold` at the right, turned by 180 degrees so that
its channel faces the band and `VTH` leaves its lower right corner towards the comparator. At
the left lie the rest of `quiet_rail` and, above it, `quiet_decap`, which holds the quiet rail's
20 pF decap `CD` and its filter capacitor `CF`.

The band below the capacitor holds along its top `bias_core` at the left, `charge_mirror`, and
the comparator's column at the right end of the capacitor's `TOPB` spine: the reset switch under
`TOPB`, then `guarded_input_pair` and the rest of the comparator. `charge_bias` lies under the
mirror and the comparator. Under the bias core lie the toggle, the reset timer and the logic
row, which takes the bottom left corner, farthest from `ramp` and `VTH`.

Every port of `bias_core` lies on the met2 tracks of the channel along its top edge. The tracks
of `NBIAS`, `EN` and `PBIAS` run from under the right end of the quiet rail, which takes all
three across the ring above it, to the bias core's top right corner. That corner lies 1.07 um
left of the threshold's `NBIAS`, so `NBIAS` rises straight across the ring. The threshold's
ports are also the tracks of a channel along its top edge as drawn. Turned, they face the band,
with `VTH` on the track nearest the devices and `VDD` on the outermost.

Every pin of `charge_mirror` lies on its top edge. Its outputs are at the top right, so `ICHG`
rises straight into `TOPB`. Its bias inputs, `REF`, `VCAS` and `EN32` to `EN1`, lie on the far
side of the mirror's own VSS shield, turn right and run down the 4.61 um channel between the
mirror and the comparator's column to `charge_bias`. `IDIV`, `PBIAS` and `EN` run down the 3 um
channel between the bias core and the mirror.

Under the capacitor the three blocks take 20,339 um2 of the 21,925 um2 inside the ring. The
band's nine blocks take 19,853 um2 of outline in its 24,211 um2, and the other 4,358 um2 holds
the channels and room for the estimates to grow, most of it above the reset timer and the
toggle. The quiet rail sits under the capacitor because the band's top row is full, and the
room beside `charge_bias` holds the toggle, the timer and the logic row but not the rail. The
largest estimates are `charge_bias` at 4,789 um2, whose divider is 31 units of W 4 L 16, and the
reset timer at 1,599 um2, whose start hold holds 200 um2 of nfet capacitor and a stack of
sixteen mirror units. The two-phase toggle's two nodes hold four MOS capacitors of W 10 L 10,
1,004 um2 with its clocked inverters, against 1,822 um2 for the first toggle's state and delay
nodes; its box gave the timer 6 um of its width and the timer grew up to the bias core. The
logic row's eighteen cells take 485 um2. The tile stays 48,764 um2, 1,236 um2 under the
specification's 50,000 um2.

## Blocks

| block | outline (um) | size (um) | turned | under the capacitor | ports face | metals | size from |
|---|---|---|---|---|---|---|---|
| `guarded_timing_capacitor` | (1.5, 116.535) to (218.55, 220.605) | 217.05 x 104.07 | 0° | no | top, bottom | li1, met1, met3, met4 | drawn, `guarded_timing_capacitor` |
| `threshold` | (70.5, 118.5) to (215.455, 215.545) | 144.955 x 97.045 | 180° | yes | bottom | li1, met1, met2 | drawn, `threshold` |
| `quiet_rail` | (3.5, 118) to (67.5, 141) | 64 x 23 | 0° | yes | top, bottom | li1, met1, met2 | estimate, 1444 um2 |
| `quiet_decap` | (3.5, 144) to (67.5, 219) | 64 x 75 | 0° | yes | bottom | li1, met1, met2 | estimate, 4785 um2 |
| `bias_core` | (1, 60.775) to (95.97, 112.515) | 94.97 x 51.74 | 0° | no | top | li1, met1, met2 | drawn, `bias_core` |
| `charge_mirror` | (99.12, 39.5) to (174.44, 112.035) | 75.32 x 72.535 | 0° | no | top | li1, met1, met2 | drawn, `charge_mirror` |
| `reset_switch` | (179.05, 104.035) to (187.05, 112.035) | 8 x 8 | 0° | no | top | li1, met1, met2 | estimate, 60 um2 |
| `guarded_input_pair` | (180.74, 79.345) to (219.05, 101.035) | 38.31 x 21.69 | 0° | no | top, bottom | li1, met1, met2 | drawn, `guarded_input_pair` |
| `comparator` | (179.05, 50.345) to (219.05, 76.345) | 40 x 26 | 0° | no | top, bottom | li1, met1, met2 | estimate, 924 um2 |
| `toggle` | (42, 1) to (81.05, 44) | 39.05 x 43 | 0° | no | left, top | li1, met1, met2 | estimate, 1004 um2 |
| `reset_timer` | (1, 18) to (41, 59) | 40 x 41 | 0° | no | top, bottom | li1, met1, met2 | estimate, 1599 um2 |
| `logic_row` | (1, 1) to (35, 16.5) | 34 x 15.5 | 0° | no | top, right, bottom | li1, met1, met2 | estimate, 485 um2 |
| `charge_bias` | (84.05, 1) to (219.05, 36.5) | 135 x 35.5 | 0° | no | top, left | li1, met1, met2 | estimate, 4789 um2 |

The five drawn blocks take their size from their generators, `bias_core` and `threshold`
through `rosc::drawing::blocks()`. A test holds the floorplan to each size, turned as the table
gives, and holds each of their pins to a side that the table gives.

Every other block is estimated from its schematic. Each gate is grown by 0.5 um on every side
for its contacts, end caps and spacing, and 24 um2 of wiring, taps and ring is added for each
finger. The drawn `charge_mirror` takes 23.0 um2 a finger over its grown gates and `input_pair`
25.8 um2, and a test holds both within 15% of 24 um2. A test also fails any estimated outline
smaller than its estimate.

| block | devices counted | gate area (um2) | fingers | grown gates (um2) | wiring (um2) | resistor (um2) | estimate (um2) |
|---|---|---|---|---|---|---|---|
| `quiet_rail` | all but `CD` and `CF` | 436 | 14 | 619 | 336 | 489 | 1444 |
| `quiet_decap` | `CD` and `CF` of `quiet_rail` | 3300 | 33 | 3993 | 792 | | 4785 |
| `reset_switch` | all | 4 | 2 | 12 | 48 | | 60 |
| `comparator` | all but `input_pair` | 166 | 25 | 324 | 600 | | 924 |
| `toggle` | all | 666 | 38 | 910 | 912 | | 1822 |
| `reset_timer` | all | 30 | 15 | 82 | 360 | | 442 |
| `charge_bias` | all | 2295 | 71 | 3085 | 1704 | | 4789 |

The resistor is `RF`, taken as `threshold_resistor` draws a segment, with two dummies at each
end. The logic row holds 14 kit cells of 31.74 um in all and 3 tap cells on one row 2.72 um
high, with a met1 track of 0.34 um for each of its 20 nets above it, 33.12 x 9.52 um. A test
reads the cells' widths from the kit's `sky130_fd_sc_hd.lef`.

`RF` is one xhigh_po segment of l = 135.605 um. It fits the quiet rail's 64 um width only
folded, as about three series segments of 45 um, which the quiet rail's layout must confirm.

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

VDD is a comb from the left edge, and VSS a comb from the right edge, so neither crosses the
other on met4.

| strap | net | from (um) | to (um) | what it feeds |
|---|---|---|---|---|
| left spine | VDD | (0, 0) | (2, 112.035) | the logic row, the reset timer and the bias core's left end |
| logic finger | VDD | (0, 6) | (81.05, 8) | the logic row and the toggle |
| top finger | VDD | (0, 100) | (96.12, 102) | the bias core, and the feeds of the quiet rail, the threshold and the comparator |
| right spine | VSS | (218.05, 0) | (220.05, 115) | the comparator's column and `charge_bias`, and at its top a via stack and a met1 stub join it to the capacitor's ring at the ring's bottom right corner |
| bottom finger | VSS | (3, 0) | (220.05, 2) | the bottom of the band |
| middle finger | VSS | (3, 37) | (220.05, 39) | the toggle, `charge_bias` and the mirror, along the channel between them |

The VDD fingers keep off the blocks of the quiet rail's domain (`charge_mirror`, `charge_bias`
and `quiet_rail`), so that VDD does not couple into `VDDA` and the mirror's gates. The quiet
rail and the threshold take VDD through met2 feeds that rise across the ring from a stack at the
end of the top finger, and the comparator through a met2 feed along the channel between the
rows. Each block reaches a strap through a via stack whose only met3 is a 1.6 um pad. The
skeleton draws the straps and the stack of the VSS join. The feeds and the blocks' stacks come
with the blocks.

## Tile ports

The ports lie on the bottom edge, for a digital flow's placer. The signal ports sit under the
logic row.

| port | metal | x on the bottom edge (um) | use |
|---|---|---|---|
| `VDD` | met4 | 0 to 2 | power |
| `EN` | met2 | 5.85 to 6.15 | input |
| `CODE2` | met2 | 12.35 to 12.65 | input |
| `CODE1` | met2 | 18.85 to 19.15 | input |
| `CODE0` | met2 | 25.35 to 25.65 | input |
| `OUT` | met2 | 31.85 to 32.15 | output |
| `VSS` | met4 | 216.05 to 220.05 | ground |

The skeleton's LEF also carries the capacitor's `TOPA`, `BOTA`, `TOPB` and `BOTB`, which the
tile joins to `ramp` and VSS. The LEF writer marks every signal pin INOUT and ANALOG. A digital
flow that wants `EN` and `CODE` as inputs and `OUT` as an output needs a writer that gives the
direction and use of a pin, which it does not yet.

## Shielding

No metal that follows VDD (VDD, `VDDA`, `PBIAS`, the enables and the logic) runs over the top
plate, or beside `ramp`, `VTH` or `ICHG` without a VSS shield between. The floorplan keeps to
it in these ways.

- No strap but a VSS strap may reach the capacitor's outline, and the floorplan's check fails one that does. The VDD straps stop 4.5 um below it.
- `ramp` joins `TOPA` to `TOPB` on met5 over the capacitor, 1.6 um wide, from (182.925, 118.07) to (184.525, 219.07), through via4 onto each spine, above the reset switch. That is `ramp` over its own top plate.
- The mirror's outputs and the reset switch rise straight into `TOPB`, and the comparator's `INN` comes off the reset switch, all at the right end of `TOPB`, with the VSS spine on the tile's right edge.
- `VTH` leaves the threshold on met2 between two VSS met2 lines, and crosses the ring down to the pair's `INP` with no other wire beside it.
- Under the capacitor, the met2 feeds of VDD, `PBIAS` and `EN` lie under the met3 bottom plate, which is VSS and shields them from the top plate.
- The logic-level nets `FIRE`, `DONE` and `GATE` run in the channel between the rows under the VSS middle finger, and above the toggle to the timer and the logic row. `GATE` rises to the reset switch in the channel beside the comparator's column, with a VSS line between it and the mirror's bias inputs.
- `IDIV`, the divider's high-impedance input, runs down its channel with VSS lines between it and `PBIAS` and `EN`, as it does inside the threshold.

Only the first of these is checked by code. The others bind the tile's wiring when it is drawn.

## Probed nets

The benches probe these nets. Under a layout fault only the labels in the tile's top cell keep
their names in the extraction, so the tile labels each there, on the metal of the net at the
point given. The sign-off command keeps only labels that are one word, so the toggle's state is
labelled `XTOG_STATE`, the flat name of `XTOG/STATE`. The skeleton marks each point on 236/0 as
`probe:LABEL`, and a test holds the `PBIAS` point to the bias core's track as placed.

| label | net in `rosc` | metal | at (um) | where |
|---|---|---|---|---|
| `RAMP` | `RAMP` | met4 | (183.05, 119.57) | on the capacitor's `TOPB` spine, above the reset switch |
| `VTH` | `VTH` | met2 | (216.5, 114.3) | on `VTH` where it leaves the threshold across the ring |
| `FIRE` | `FIRE` | met1 | (179.55, 56) | on the comparator's output at its block's left edge |
| `DONE` | `DONE` | met1 | (30, 18.5) | on the reset timer's output at its block's bottom edge |
| `GATE` | `GATE` | met1 | (183.05, 104.535) | on the reset switch's gate at its block's bottom edge |
| `XTOG_STATE` | `XTOG/STATE` | met1 | (60, 22) | on the toggle's `STATE` node inside the toggle |
| `PBIAS` | `PBIAS` | met2 | (80, 111.875) | on the bias core's `PBIAS` track at its block's top edge |

## Skeleton

`rosc_floorplan` holds the tile's outline on prBoundary (235/4), the guarded capacitor in
place, the supply straps and the VSS join, the tile's ports, and each block's outline with its
name, the met5 join and the probe points on 236/0. The kit's KLayout decks read no 236/0, and
Magic's GDS input names it `OUTLINE` and ignores it, so it makes no mask and no device, as the
drc and lvs rows below confirm with the outlines in place. Its schematic holds the capacitor's
MiM devices, and declares the tile's ports as ports that may reach no device until the blocks
are drawn. The density deck takes the tile's area from the prBoundary. The `floorplan` bench
drives each group's top plate in turn at 100 kHz with every other port at AC ground, so each
group's figure takes in the straps and the VSS join around it, while the tile's signal ports,
which reach no device yet, sit at ground.

## Results

`signoff run signoff/floorplan.toml` on commit a69584d passed every check, and so did the same
command in the clean-clone CI run of commit 3e03f42, which drew the same floorplan.

| check | result |
|---|---|
| drc | no violation of the kit's KLayout deck or Magic's full rules |
| density | none of the kit's density rules missed |
| lvs | 5 devices and 11 ports match |
| pex | 819.6 fF of wiring |
| lef | size 220.05 by 221.605 um, 11 pins, all metal under a PIN or OBS |
| `capacitor_ratio` | -0.037% and +0.037% at every corner, groups of 15.305 and 15.294 pF, as the `mim` bench reads the capacitor alone |
| `area` | 48,764 um2, at most 50,000 |

The metal of the skeleton and of the finished tile, as shares of the tile's area, come from
`make floorplan-density` on the same commit, which reads `build/gds/rosc_floorplan.gds` and the
GDS of each drawn block. The density deck of the sign-off run above logged the same shares for
the skeleton: met3 at 42.1% and met4 at 9.6%.

| metal | skeleton um2 | skeleton share | finished tile, estimate um2 | finished tile share | cap |
|---|---|---|---|---|---|
| li1 | 262 | 0.5% | 4325 | 8.9% | 60% |
| met1 | 269 | 0.6% | 6416 | 13.2% | 60% |
| met2 | 4 | 0.0% | 9499 | 19.5% | 60% |
| met3 | 20537 | 42.1% | 20599 | 42.2% | 60% |
| met4 | 4701 | 9.6% | 4762 | 9.8% | 60% |

The finished tile's estimate adds to the skeleton each drawn block's own metal, with that of
the cells it places, since `bias_core` and `threshold` are built of subcells. Over each
estimated outline it adds the highest share of each metal among the drawn blocks (li1 16.1% and
met1 15.8% in `guarded_input_pair`, met2 26.9% in `charge_mirror`), and for every block two via
stacks with a 1.6 um pad on each of met1 to met4. Met1 and met2 are also laid over a third of
the band's channels. Met3 stays at the capacitor's share, since no wire but the stacks' pads uses
it.

## Open items

- The straps' feeds into the blocks, and every via stack but the VSS join, are planned and not drawn.
- The estimated blocks are estimates until they are drawn. The band holds 4,358 um2 beside its outlines for channels and growth. Growth that the band cannot take in may add at most 5.6 um to the tile's height, 1,236 um2, before the tile passes the specification's limit.
- The tracks of the channels beside the mirror are not counted. The 3 um channel carries `IDIV`, `PBIAS`, `EN`, `NBIAS` and the comparator's VDD feed, and the 4.61 um channel the mirror's eight bias inputs and `GATE`, each with their VSS lines, on met1 and met2.
- The probe labels are positions for the tile's top cell, which the skeleton marks on 236/0 alone.
- The LEF gives the tile's signal ports no direction.

## bias_core

![bias_core](bias_core.png)

The bias core is 94.97 x 51.74 um, 4,914 um2, drawn by `BiasCore::layout` in
`crates/rosc/src/drawing.rs`. Its GDS holds five subcells. R1 (`bias_resistor`, twelve segments
of 62.17 um with two dummies at each end, in its own p-tap ring) lies along the bottom, turned a
quarter turn so that its two ends face left. `pnp_array` sits above R1's left end. Three cells of
MOS rows, drawn by the primitives' row helper (`prims::mos::block_cell`) with their channels,
straps and body rings, sit beside it.

| cell | devices | arrangement |
|---|---|---|
| `bias_core_nmos` | N1 and N2 (W 4 L 4, two fingers each), N3 (W 2 L 8, two fingers), the start-up switch S3 (W 0.5 L 0.5), the NBIAS decap CN (W 10 L 10) | the pair as D A B B A D, whose dummies are islands of their own because the two sources differ; N3 about a shared drain between shorted dummies, in a row paired with the pair's |
| `bias_core_startup` | S1 and S2 (nfet_01v8_lvt W 2 L 0.5) in series, and the sense device S4 of the same size, which shares S2's gate and source | one island under lvtn, gates and regions on channels of their own on either side, with a VSS shield that ties the ring |
| `bias_core_pmos` | P1, P2 and P3 (W 4 L 1, four fingers each), the disable switch OFF (W 0.5 L 0.5), the PBIAS decap CP (W 10 L 10) | two rows point-symmetric, P1 P2 P3 over P3 P2 P1, each copy two fingers about its drain in each row, a finger held off on VDD at each end; an n-well ring on VDD |

A channel of met2 tracks along the top joins the cells' pins with met1 drops
(`prims::route::Channel`, which refuses a drop that would cross another cell) and carries the
ports `VDD`, `VSS`, `EN`, `PBIAS`, `NBIAS` and `STARTUP`. From the bottom the tracks are `E1`,
`R1TOP`, `NGATE`, `SU2`, `NBIAS`, `VSS`, `VDD`, `EN`, `STARTUP` and `PBIAS`, so the
VSS-referenced nets lie below VSS and VDD and those that follow VDD above them; `STARTUP` sits
at VDD once the core runs. The MOS cells stand 2.3 um apart, where the other gaps are 3 um, so
that the block with S4 keeps within 95.12 um of width and the channel beside the mirror keeps
its 3 um. Inside the n cell `NBIAS` keeps to the VSS side
of its channel and of the straps. R1's ends reach the channel and the array's emitters beside
the left edge on met2 and met1. R1's inner junctions are labelled `R1T1` to `R1T11` in the
block's own cell, so the extraction names them as the schematic does, and the benches that run
the block extracted watch and clamp them by those names.

## threshold

![threshold](threshold.png)

The threshold is 144.955 x 97.045 um, 14,067 um2, and sits under the timing capacitor, where
the floorplan turns it a half turn so that its ports face the band. As drawn,
`threshold_resistor` (ten segments of 135.605 um) lies along the bottom, turned like R1. The
stack cell `threshold_stack` sits above its left part, the lvt decap cell `threshold_decap`
(twelve fingers of W 10 L 10 in three rows of four) to its right, and over the decap's left
part, clear of its straps, the sink `threshold_sink` (W 2 L 8, two fingers about a shared drain)
and the gate decap `threshold_gate_decap` (W 10 L 10 from VDD to `PGATE`).

The stack holds thirteen rows, one unit a row: five W 2 L 16 fingers in series in one island.
The divider's unit is in the middle row, the diode's two units beside it, the threshold copy's
eight in two halves beyond them and a dummy unit, every finger held off on VDD, at each end, so
every copy has its centroid on the middle row. Rows pair about shared channels whose buses
start at their net's first riser. `IDIV` and `VTH` leave at the right end of their rows, so
their buses are short and their straps lie nearest the rows. The sink has no dummies, since it
copies `NBIAS` from the bias core's N3 in another cell.

The ports lie on met2 tracks along the top. From the bottom they run `VTH`, `VSS`, `IDIV`,
`NBIAS`, `VDD` and `PGATE`, so `VTH` has only VSS beside it, `IDIV` lies between VSS-referenced
tracks and `PGATE` beside VDD, which it follows. `R_th`'s junctions are labelled `RT1` to `RT9`.

## Sign-off of the blocks

Both blocks pass drc (the kit's KLayout deck and Magic's full rules), lvs with pins and sizes,
pex and lef in `signoff run signoff/rosc.toml`:

| block | size (um) | area (um2) | lvs | extracted wiring (fF) |
|---|---|---|---|---|
| `bias_core` | 95.12 x 51.26 | 4,876 | 27 devices and 5 ports match | 241.6 |
| `bias_core` with S4 | 94.97 x 51.74 | 4,914 | drc and lvs pass (`signoff run signoff/rosc.toml --only drc,lvs` on the working tree of commit 9ca3d9d) | |
| `threshold` | 144.955 x 97.045 | 14,067 | 29 devices and 5 ports match | 1,584 |

These figures come from `signoff run signoff/rosc.toml --only drawn` on commit c74ca40.

The first drawing of the threshold ran every bus the whole length of its channel, and `IDIV`
picked up about 20 fF from `PGATE`, `VDD` and the stack's inner nodes, which took the psrr row to
33.0 dB at sf_0 in an uncommitted run (`doc/rosc_core.md`). The drawing above couples 3.8 fF to
`IDIV` and 21.7 fF to `VTH` from VDD and the nets that follow it (`doc/rosc_core_extracted.md`).

The allowance for `VTH` comes from the ripple row, which allows a 1% change of the period that
sees a 50 mV square on VDD. That is 4 mV on a 0.4 V threshold, and a 50 mV step divides over the
coupling and the threshold decap's 5.7 pF at the least, so the design allows about 500 fF from
`VTH` to nets that follow VDD. The comparator's input pair takes 54 fF of it (design review
finding 12) and the laid-out threshold 21.7 fF, 0.7 mV for the step together.
