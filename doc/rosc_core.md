# Analog core of the oscillator

`rosc_core` holds the blocks that set the oscillator's rate: the PTAT bias core, the quiet rail
`VDDA` for the charge array, the threshold `V_th` and the charge array, which is `charge_bias`
and `charge_mirror`. Each block is a typed description in `crates/rosc/src/blocks.rs`, written
as SPICE by `forge` with the subcircuits it instances. The blocks have no layout yet, so they run
as schematics in sign-off, while `charge_mirror` runs as its extracted layout wherever a bench
instances it directly.

The rate is f = N / (2 K R_th C_T). The bias current `I_b` sets both the threshold and the
charging current, so it cancels. `K` is the product of three ratios of matched units: 8 from the
threshold copy to the divider input, 27 to 2 across the divider, and 32 from the mirror's
reference to one unit, so K = 3456.

## Ports

| port | direction | what it is |
|---|---|---|
| `VDD`, `VSS` | supply | 1.62 to 1.98 V, and ground |
| `EN` | input | high runs the core; low pulls `PBIAS` to `VDD`, which stops every current |
| `EN32` to `EN1` | input | the weight groups at the logic's VDD level, high for on |
| `ICHG` | output | the joined outputs of the charge mirror, the charging current into the ramp |
| `VTH` | output | the threshold, 0.39 V at 27 C by the hand analysis |
| `PBIAS`, `NBIAS` | output | the bias core's PMOS gate and a VSS-referenced NMOS diode at `I_b`, for the comparator and the reset timer |

## Blocks

| block | devices | what it does |
|---|---|---|
| `bias_core` | `pnp_array`, R1 of twelve xhigh_po segments of l = 62.17 um (5.50 MOhm) with end dummies, an nfet pair W 4 L 4 x 2, a pfet mirror W 4 L 1 x 4 | I_b = (kT/q) ln 8 / R1, 9.78 nA by hand at 27 C |
| | two lvt diodes W 2 L 0.5 and a switch on `EN` from `PBIAS` to the NMOS gate | start-up, which conducts only while `PBIAS` is far above the NMOS gate |
| | a pfet copy into an nfet diode W 2 L 8 x 2 | `NBIAS` |
| `quiet_rail` | lvt follower W 80 L 4 with its body on VSS; its gate from a copy of I_b into a stack of an lvt diode and two nfet diodes, through 1 MOhm of xhigh_po and 4.7 pF; 20 pF of nfet decap on `VDDA`; a bleeder of two NBIAS devices in series | `VDDA` of 0.86 to 1.11 V over the corners and supplies |
| `threshold` | an nfet sink at `NBIAS` draws I_b from a pfet mirror whose unit is five W 2 L 16 in series; the diode has two units, the copy into `threshold_resistor` eight and the copy to the divider one | `V_th` = 4 I_b R_th, with an lvt decap W 10 L 10 x 12 on `VTH` |
| `charge_bias` | a divider of nfet units W 4 L 16, 27 in the diode and two to `REF`; the cascode bias from a pfet diode W 0.5 L 8 on `VDDA`, fed by two divider units, with a pfet decap of 0.67 pF to `VDDA`; for each group two inverters on `VDDA` and a switch pair | the mirror's reference, `VCAS`, and each cascode gate on `VCAS` or on `VDDA` |
| `charge_mirror` | the signed-off primitive (`doc/charge_mirror.md`) | I_c = N x I_u into `ICHG` |

### Sizing choices

Every ratio is between whole units, and a unit is a stack only where every copy is the same
stack. In the kit's BSIM4 models a stack of identical devices does not carry 1/k of one
device's current: two nfet W 4 L 15 in series carry 1/1.82 of one, and three 1/2.62
(`doc/study/series_stack.sp`). A ratio of a stack against a single device would be off by 10 to
20%.

The threshold mirror's units run at 4.9 nA in moderate inversion (gm/Id 15 /V), where 160 um2
of pfet gives 0.70% a unit. The divider's units run at 0.18 nA in weak inversion. Two output
units against 27 give 0.80%, where one against 27 would give 1.1% from the same unit. Both stages
are sized to the 0.8% each that the mismatch budget gives them.

The enables drive the cascode gates through two inverters on `VDDA`. A switch whose gate sits at
the logic's VDD couples the supply ripple into the cascode gate. A prototype deck that drove
the switches from the enables directly read 18 dB at code 0; that deck is not kept. The first
inverter's gate still sees VDD, and an off pfet couples its gate to its well, `VDDA`, through
its whole oxide, so that inverter is of the smallest size (W 0.42 L 0.15).

At their biases at tt_27 the decaps read 20.5 pF on `VDDA`, 4.66 pF at the follower's gate and
0.67 pF from `VCAS` to `VDDA` (`doc/study/decaps.sp`). The cascode decap is a pfet with only
0.74 V across it, short of strong inversion, so it gives about a quarter of its oxide's 2.5 pF; the psrr figures
below are simulated with it as it is.

The quiet rail's gate is a stack of diodes, so `VDDA` follows the corners: 0.86 V at sf_60 to
1.11 V at fs_0. The mirror's own bench signs it off on rails of 0.85 and 0.95 V. At fs_0 and
1.62 V the copy that feeds the stack keeps 0.10 V, the edge of saturation in weak inversion,
and `VDDA` is still 1.10 V.

The start-up diodes are lvt, W 2 L 0.5. Diodes of nfet_01v8 W 0.5 L 4 took 60 to 80 ms to
start the core at ss_0 with 1.62 V, in a 100 ms transient of the netlist of commit 7a6f370.
These start it within 16 ms at ss_0, sf_0, fs_0 and ff_0 with 1.62 V and within 1 ms at tt_27
(`doc/study/run_core_startup.sh` on commit b18b80a). Running, they pass 23.6 pA at the most, at
ff_60 and 1.98 V, which is 0.2% of I_b (`doc/rosc_core_bias.md`).

## Hand analysis

`make analysis` (`forge analysis`) prints the hand analysis from the descriptions alone: R1,
R_th and C_T by the kit's models, `I_b`, `V_th`, `K`, `I_u` and `I_c`, the code table at 0, 27
and 60 C with the resistors flat and with the kit's temperature coefficient, the supply current
by branch and the mismatch budget. Its gm/Id figures take the slope factor and the specific
current per square from `doc/study/gm_over_id.sp`.

The `bias` bench (`benches/bias.sp`) runs the core whole as its schematic, with the charging
current read by a 0 V source into a timing node held at mid-ramp, 0.2 V. It prints I_b (the
core's diode-connected PMOS), `V_th`, the quiet rail and its follower's gate, the headroom left
to the copy that feeds that gate, the mirror's gate and cascode bias, and the charging current
at codes 0 and 7. The rate is I_c / (2 C_T V_th), so `code0_na_per_v` and `code7_na_per_v`,
I_c over `V_th`, carry all of it but the capacitor, for a run with mismatch. `startup_leak_pa`
is what the start-up diodes pass while the core runs, and with `EN` low the core must draw no
more than leakage. The core's `STARTUP` port, which the reset timer loads with a copy of
I_b / 4 in the tile, is tied to VDD through 1 GOhm in the bench.

| figure | hand analysis | bias bench, tt_27 |
|---|---|---|
| `I_b` | 9.78 nA | 10.04 nA |
| `V_th` | 0.391 V | 0.425 V |
| `I_c` at code 0 | 0.362 nA | 0.398 nA |
| `I_c` at code 7 | 0.566 nA | 0.622 nA |
| `I_c` / `V_th` at code 0 | 0.926 nA/V | 0.938 nA/V |
| supply current at code 7 | 96.6 nA | 103.0 nA |

The bench column is from `make bias-study` on commit ab067b6. The simulated `I_b` is 2.7% above
the hand figure, because the array's delta VBE is 2.6% above kT/q ln 8 at 10 nA
(`doc/pnp_array.md`). `V_th` and `I_c` are 9 to 10% above, because the copy that feeds `NBIAS`
has its drain 0.65 V lower than the core's diode, and a pfet of L 1 um passes about 6% more
there. Both come from that copy, so their ratio, which sets the rate with C_T, is 1.3% from the
hand figure. The cargo test `bias_bench_reads_the_core_as_the_hand_analysis` holds `I_b`, `V_th`
and `I_c` to the analysis within 8, 10 and 15%, `I_c` / `V_th` within 3%, and the supply current
within 15%.

The mismatch budget by hand, sigma of f at code 0:

| contributor | sigma |
|---|---|
| threshold copy against the divider input | 0.74% |
| divider output against its input | 0.80% |
| code-0 group against the mirror's reference | 1.20% |
| root sum of squares | 1.62% |

Thirty samples of the bias bench with mismatch (`signoff sim signoff/rosc.toml bias --samples
30` on commit b18b80a, schematic) read 1.67% for `I_c` / `V_th` at code 0 and 1.58% at code 7.
The comparator's offset and the capacitor are in neither figure, and the mc rows wait for the
loop.

## Supply rejection

The `psrr` bench instances the four blocks and the extracted `charge_mirror`, holds `ICHG` at
0.2 V through a 0 V source, and puts 1 V of ripple on `VDD` at 100 kHz. `EN` and the enables
that are high follow `VDD`, ripple included. These figures come from `signoff run
signoff/rosc.toml` in the `.ci/run` of a clean clone of commit b18b80a; the run of commit
00fb261 read the same figures.

| corner | I_c code 0 (nA) | psrr code 0 (dB) | I_c code 7 (nA) | psrr code 7 (dB) | `VDDA` ripple, code 0 (dB) |
|---|---|---|---|---|---|
| tt_27 | 0.398 | 50.6 | 0.622 | 52.8 | -77.4 |
| tt_0 | 0.353 | 49.7 | 0.551 | 51.8 | -77.5 |
| tt_60 | 0.455 | 51.6 | 0.710 | 53.7 | -77.2 |
| ss_0 | 0.350 | 49.6 | 0.547 | 51.5 | -77.5 |
| ss_60 | 0.452 | 51.4 | 0.706 | 53.4 | -77.3 |
| ff_0 | 0.355 | 49.9 | 0.555 | 52.1 | -77.4 |
| ff_60 | 0.458 | 51.7 | 0.715 | 53.9 | -77.1 |
| sf_0 | 0.348 | 49.1 | 0.543 | 50.9 | -77.4 |
| sf_60 | 0.450 | 51.0 | 0.702 | 52.8 | -77.1 |
| fs_0 | 0.357 | 50.3 | 0.558 | 52.6 | -77.6 |
| fs_60 | 0.460 | 52.3 | 0.718 | 54.5 | -77.3 |
| rc_low_27 | 0.465 | 51.6 | 0.727 | 53.9 | -76.8 |
| rc_high_27 | 0.348 | 49.9 | 0.544 | 51.9 | -77.9 |

The row `psrr` (34 dB) holds at every bound corner, 49.1 dB at the least (sf_0, code 0), and
the stretch row `psrr_46db` holds at every corner. Sign-off still reports `psrr` open: it judges
the row on layouts, and four of the five blocks in the chain run as schematics, so their own
wiring is not in the figure. Only the charge mirror's extracted coupling is. That coupling, about
8 fF from the outputs to nodes that follow the rail (`doc/charge_mirror.md`), and the rail's
ripple account for the figure: 8 fF at 100 kHz on a rail at -77.4 dB carries 0.68 pA per volt,
against 0.221 nA per volt of I_c / VDD at code 0, which is 50.3 dB by hand against 50.6 dB
simulated at tt_27.

### With the bias core and the threshold laid out

`bias_core` and `threshold` are laid out (`doc/rosc_layout.md`), and the psrr bench instances
them directly, so they run as their extractions beside the extracted `charge_mirror`. `make
core-extracted` runs the bench at every corner both ways and writes
`doc/rosc_core_extracted.md`. With both blocks extracted the row holds at every bound corner,
45.6 dB at the least (sf_0, code 0), 3.4 to 5.3 dB under the schematic blocks' figures (`make
core-extracted` on commit c74ca40). The stretch row `psrr_46db` is missed at sf_0 code 0 alone.
The operating point at tt_27 is the same to four digits both ways, since sign-off extracts
capacitance alone.

A first drawing of the threshold, run through the psrr bench at sf_0 and not committed, read
33.0 dB, under the row. Its `IDIV` bus ran the whole length of a stack channel beside `PGATE`
and `VDD` buses, about 20 fF in all, and every femtofarad of that reaches the divider's input, a
node of a few megohms. Buses that start at their net's first riser, `IDIV`'s strap beside the
devices and its track between VSS-referenced tracks brought the coupling of `IDIV` to 3.8 fF and
the figure to 43.8 dB in the same kind of run. Keeping `NBIAS` on the VSS side of the bias
core's channel, away from `PBIAS` and `EN`, gave the rest. What the layout still adds is the
coupling of `PGATE` and `PBIAS` to VSS-referenced nets (20.6 fF and 24.3 fF, 11.9 fF and 12.8 fF
of it to VSS), which lets the mirrors' gates move against VDD, and `VDDA`'s ripple is 2.4 dB
higher, from the same cause in the rail's gate copy.

The planted fault `short_cascode16_psrr` shorts the 16 weight's cascode in the layout. Sign-off
catches it on `psrr`, 25.3 to 29.2 dB over the bound corners in the same run: the unit drains of
that group, whose bus runs beside `REF` and `VDDA` for 57 and 11 fF in the fault's extracted
netlist (clean-clone run of commit b533de9), then sit on the timing node.
The earlier estimate expected no catch (design review finding 4), for a short in the 32 weight.

## Bias over corners and supply

`make bias-study` runs the `bias` bench at every corner of the specification at 1.62, 1.8 and
1.98 V and writes `doc/rosc_core_bias.md`. Sign-off does not run this bench, since no row
reads it. The headroom of design review finding 7, at 1.62 V:

| corner | follower gate (V) | `VDDA` (V) | headroom of the gate copy (V) |
|---|---|---|---|
| ss_0 | 1.484 | 1.073 | 0.136 |
| sf_0 | 1.329 | 0.978 | 0.291 |
| fs_0 | 1.521 | 1.098 | 0.099 |
| tt_27 | 1.337 | 0.987 | 0.283 |

The core draws 86.5 to 124.5 nA over the corners and supplies, and 1.1 to 26.6 pA with `EN` low. The
threshold decap reads 5.7 pF at the least at the cold corners' lowest threshold, 0.355 V
(`doc/study/run_threshold_decap.sh`).

## What is not checked here

`quiet_rail` and `charge_bias` have no layout yet, so their own wiring is in no figure, and
the figures above hold the psrr bench's blocks apart: the timing capacitor's bottom plate over
the threshold, where the floorplan puts it, adds coupling to VSS that only the tile's extraction
will show. `V_th` moves by 9% from
1.62 to 1.98 V, because the core's L 1 um mirror and the `NBIAS` copy follow the supply; the
charging current moves with it, and `I_c` / `V_th` moves by 0.1% (`doc/rosc_core_bias.md`), but
the comparator's input range must allow for it. Start-up is simulated only as the bias core's
settling, not as the first edge of the loop. The mismatch budget is by hand and by thirty
schematic samples; the mc rows wait for the loop.
