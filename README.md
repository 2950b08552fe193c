# cistern-forge

cistern-forge is analog IP for SKY130. Its first product is a programmable ultra-low-power
relaxation oscillator, 15.3 to 23.8 Hz in eight geometric codes, laid out as one tile for a
pacing group's stimulator. The tile is built from a library of layout primitives that the
group's next blocks will reuse. One Rust program holds a typed description of each cell and
writes its SPICE subcircuit, its GDS (through gds21) and its LEF (through lef21) from that one
description, so the three views cannot drift apart.

Release 0.1 is the primitive library. The generator core, the two central cells (the
charge-array mirror and the timing capacitor), the differential pair, the resistor array, the
PNP array and the guard rings with their rule check are drawn and pass sign-off but for two
items that the sign-off command cannot judge (below). Release 0.2 has the oscillator at
schematic level: the analog core `rosc_core` (bias core, quiet rail, threshold and charge
array), the comparator, reset switch, reset timer, toggle and logic row that close the loop,
the tile `rosc`, the hand analysis as code, and the benches of every row of the specification
that the schematic can meet: supply rejection, codes, supply, power, start-up and Monte Carlo.
The results table is `doc/results.md` and the first datasheet `doc/rosc_datasheet.md`. The
tile's layout, the ripple bench and the Verilog model come in release 1.0. Everything not built
yet is listed in `signoff/pending`.

## Cells

| cell | what it is | ports | size |
|---|---|---|---|
| `charge_mirror` | cascoded binary-weighted PMOS mirror: units of W 3 um, L 4 um in weights 32, 16, 8, 4, 2 and 1, a diode-connected reference of 32 units, one cascode per weight group (W 0.5 um, L 1 um, 8, 4, 2, 1, 1 and 1 fingers, 8 for the reference), dummy fingers at every row end, in a common-centroid grid of eight rows with n-tap bands between them, inside an n-tap ring; the output buses lie between two VSS shields | `VDDA`, `VSS`, `REF`, `VCAS`, `EN32` to `EN1`, `OUT32` to `OUT1` | 75.3 x 72.5 um |
| `timing_capacitor` | common-centroid MiM array: 60 cap_mim_m3_1 units of 15.7 um in two groups of 30, columns in A B B A order, one met3 bottom plate per group, a ring of narrow dummy plates tied to their bottom plates | `TOPA`, `BOTA`, `TOPB`, `BOTB` | 214.0 x 101 um |
| `input_pair` | the comparator's differential pair: pfet_01v8, four fingers of W 3 um and L 4 um a side, in rows A B B A over B A A B that share a channel, a shorted dummy finger at every row end, inside an n-tap ring | `INP`, `INN`, `DP`, `DN`, `TAIL`, `BODY` | 33.2 x 16.6 um |
| `threshold_resistor` | the oscillator's `R_th` of 10 MOhm: ten res_xhigh_po_0p35 segments of l = 135.605 um in series, every junction a tap, two dummy segments at each end, inside a p-tap ring | `T0` to `T10`, `VSS` | 9.7 x 141.8 um |
| `pnp_array` | the bias core's 1:8 array: nine pnp_05v5_W3p40L3p40 of our own drawing in a 3 x 3 grid, the single device in the centre, shared p-tap collector strips and an outer p-tap ring | `E1`, `E8`, `B`, `C` | 21.6 x 21.6 um |
| `ptap_ring` | p-tap guard ring on VSS around an empty 20 x 10 um region | `VSS` | 21.1 x 11.1 um |
| `deep_nwell_ring` | deep-n-well guard ring on VDD around an empty 20 x 10 um region: deep n-well under the region, an n-well and n-tap band over its edge | `VDD` | 22.9 x 12.9 um |
| `guarded_timing_capacitor` | `timing_capacitor` inside a p-tap ring, as the tile will hold it | `TOPA`, `BOTA`, `TOPB`, `BOTB`, `VSS` | 217.1 x 104.1 um |
| `guarded_input_pair` | `input_pair` inside a deep-n-well ring and a p-tap ring, as the comparator will sit in the tile; the pair's well is on `VDD` | `INP`, `INN`, `DP`, `DN`, `TAIL`, `VDD`, `VSS` | 38.3 x 21.7 um |

In `charge_mirror` the reference current is drawn out of `REF`, which ties the unit gates to the
drain of the reference cascode. `VCAS` is the reference cascode's gate. Each output's cascode
gate is its enable: at the cascode bias it passes the group's current to `OUTn`, and pulled up
to `VDDA` it turns the group off. The unit drains of each group (`D32` to `D1`, `DREF`) are
inner nets. `VSS` holds only the shields: the outputs join the ramp in the oscillator, so no
enable, bias or rail bus runs beside them.

In `timing_capacitor` each group has its own met3 bottom plate, a comb whose fingers carry that
group's columns. Group A's plates are joined along the top edge and group B's along the bottom
edge, with the met4 top-plate spine of each group beside its bottom-plate spine. Where a finger
faces the other group, half of its edge steps out by 0.2 um (group A's upper half, group B's
lower half), for the reason given under Results.

The differential pair, resistor array and PNP array are primitives with parameters: the pair
draws pfet_01v8 or nfet_01v8 with any multiple of four fingers a side, the resistor array any
number of segments in series or in parallel, and the PNP array any odd grid with or without a
dummy ring. The cells above are the instances the oscillator will use. Their design notes are
`doc/differential_pair.md`, `doc/resistor_array.md` and `doc/pnp_array.md`.

The two guard rings are drawn around any rectangle. A guarded cell marks the region it guards
on the kit's text layer, and the rule check `rules/guard_rings.py` (KLayout Python) fails unless
a timing capacitor has a closed p-tap ring around it and a comparator a closed deep-n-well ring
and a closed p-tap ring, with tap, implant, contacts, li1 and met1 all closed. Their design
note, with what the check does not judge, is `doc/guard_rings.md`.

## Results

These figures come from `signoff run signoff/prims.toml` on the extracted netlists, run by
`.ci/run` on a clean clone of commit 626b2f6, at the five corners of the specification. The
`mirror_ratio` row comes from the same command on commit 152a7c3, which redrew the mirror.

| row | limit | result | where |
|---|---|---|---|
| `mirror_ratio` | within 2% | -0.014% to +0.71% over the six outputs, four operating points and five corners (commit 152a7c3) | worst at ff_60 |
| `mim_ratio` | within 1% | -0.037% and +0.037% | every corner (the MiM model has no process corner) |
| `pair_offset` | 3 sigma within 10 mV | -4.33 mV to +3.83 mV, the mean less and plus 3 sigma | tt_27, 30 samples |
| `res_ratio` | within 1% | -0.024% to +0.024% over the ten segments | every corner alike |
| `pnp_dvbe` | within 3% | +2.34% to +2.86% | worst at ss_0 |

The five cells of the table pass drc (the kit's KLayout deck and Magic's full rules), lvs with
sizes and pins, pex and lef. The extracted wiring is 778 fF on `timing_capacitor`. A group of it
reads 15.305 pF in the `mim` bench at tt_27, against 15.073 pF from the kit's 2 fF/um2 over
(15.7 + 0.15 um) squared for 30 units; the difference is the extracted wiring of that group.

In the `.ci/run` of a clean clone of commit 8706738, the four ring cells pass drc, pex and lef
too, and both guarded cells pass lvs with their rings. The sign-off command's lvs fails a cell
whose schematic holds no device, as `ptap_ring` and `deep_nwell_ring` are. A cargo test finds
each ring alone one net with its pin, and the two items stay open in `signoff/pending` with
reasons that start with `tool:`. The run therefore ends in `SIGNOFF OPEN`, and the library is
not signed off while they stand. The guard-ring rule check passes on both guarded cells.

The Magic of this machine (8.3.629) crashed in the drc check of `.ci/run` on four of the five
clean clones made of commits 66134da and 4250355, which draw the same layout, with a
segmentation fault after "Loading DRC CIF style". Run under gdb, the crash is in Magic's check
of capm.11 (MiM cap to unrelated met3, with `surround_ok`). That rule takes its count from one
list and reads its rectangles from another that holds eight, so where a straight met3 edge
passed all five rows of plates it read up to ten and walked rectangles of whatever lay past the
list. Whether that crashes depends on the heap, so it came and went with the environment and
the path of the clone. The timing capacitor's plate edges that face the other group now step
out over half their height, which keeps every such edge beside at most four rows. On the
flattened layout of the drc check, `doc/study/run_magic_capm11.sh` (Magic under gdb) then
counts no read past the list, where commit 4250355 counted 72, and three clean clones of
commit 626b2f6 passed `.ci/run`. A test in `crates/prims/src/mim.rs` holds the steps. With
the guarded capacitor in the drc check too (the layouts of commit dce4ea4), the study again
counts no read past the list.

The `mirror` bench runs the mirror at the oscillator's operating point: 11.47 pA a unit, the
outputs at 0.2 V and 0.444 V, on the 0.95 V rail and on one sagged to 0.85 V. It also prints the
capacitance from each output to the rail, the cascode bias and each enable. In runs of commit
152a7c3 the outputs see 7.87 to 8.55 fF in all over the five corners, where the first drawing
saw 38.0 to 38.5 fF, and thirty samples with mismatch give the code-0 group 1.21% sigma against
its reference. `doc/charge_mirror.md` explains the mirror's sizing and layout and gives these
figures with the runs that made them.

The planted fault `short_cascode16` joins the source and drain of the 16 weight's cascode in
the layout alone, and lvs fails on it, as the faults check of the same run shows. The faults
`no_ptap_ring` and `no_deep_nwell_ring` take a ring out of a guarded cell, and the guard-ring
rule check fails on each.

Two limits of the kit's models bear on everything simulated here. The threshold mismatch of a
MOS device, and the PNP's, is divided by the root of the model's `mult`, which ngspice's `m`
does not set, so the netlist writer gives every MOS and PNP device `mult` equal to `m`
(`doc/differential_pair.md`). And ngspice applies no temperature coefficient to the
res_xhigh_po body, so every simulation holds the resistors flat over temperature
(`doc/resistor_array.md`).

The generator wrote all views of the first two cells in a median of 9 ms of wall time and 8 ms
of CPU time (10 runs after one warm-up, release build of commit 5b1e32e,
`target/release/forge build --out DIR`). The run of `.ci/run` at 626b2f6 took 81 s
for `make test`, and the run at 8706738, with the four ring cells and the rule check, 75 s.

## Oscillator core

`rosc_core` joins five blocks, each a typed description in `crates/rosc` or, for
`charge_mirror`, in `crates/prims`. `bias_core` and `threshold` are laid out from the
primitives (`crates/rosc/src/drawing.rs`, `doc/rosc_layout.md`) and pass drc, lvs, pex and lef
in `signoff run signoff/rosc.toml`; `quiet_rail` and `charge_bias` have no layout yet and run as
schematics. Their design note is `doc/rosc_core.md`.

| block | what it does | ports |
|---|---|---|
| `bias_core` | PTAT core on `pnp_array` with R1 of 5.5 MOhm from the resistor array, I_b of 9.78 nA by hand at 27 C, a start-up that turns itself off, and a VSS-referenced NMOS bias | `VDD`, `VSS`, `EN`, `PBIAS`, `NBIAS` |
| `quiet_rail` | `VDDA` from an lvt follower W 80 L 4 with its body on VSS, its gate from a diode stack through an RC filter, and 20 pF of MOS decap | `VDD`, `VSS`, `PBIAS`, `NBIAS`, `VDDA` |
| `threshold` | a long-L pfet mirror that puts 4 I_b into `threshold_resistor` and I_b / 2 into the divider, with 6.8 pF of MOS decap on `VTH` | `VDD`, `VSS`, `NBIAS`, `VTH`, `IDIV` |
| `charge_bias` | the divider of 27 to 2 units that feeds the mirror's reference, the cascode bias, and the level stages and switches that put each cascode gate on `VCAS` or `VDDA` | `VDDA`, `VSS`, `IDIV`, `EN32` to `EN1`, `REF`, `VCAS`, `CG32` to `CG1` |
| `rosc_core` | all of the above with `charge_mirror`, whose outputs join at `ICHG` | `VDD`, `VSS`, `EN`, `EN32` to `EN1`, `ICHG`, `VTH`, `PBIAS`, `NBIAS` |

The rate is f = N / (2 K R_th C_T) with K = 8 x (27 / 2) x 32 = 3456. `make analysis` prints the
hand analysis from the descriptions: the code table at 0, 27 and 60 C, with the resistors flat
as sign-off simulates them and with the kit's temperature coefficient, the supply current by
branch and the mismatch budget, 1.62% sigma of f at code 0 without the comparator.

The `psrr` bench of `signoff/rosc.toml` reads the charging current through a 0 V source at
`ICHG`, with the timing node held at 0.2 V and 1 V of ripple on `VDD` at 100 kHz. It instances
the blocks one by one, so `bias_core`, `threshold` and `charge_mirror` run as their extractions
and the other two as schematics. With the bias core and the threshold extracted it reads 45.6 dB
(sf_0, code 0) to 49.2 dB over every corner, against the row's 34 dB and the stretch row's
46 dB; with them as schematics it reads 49.1 to 54.5 dB (`make core-extracted` on commit c74ca40,
`doc/rosc_core_extracted.md`). Sign-off reports the row open all the same, because it judges
`psrr` on layouts and two blocks have none. The planted fault `short_cascode16_psrr` is caught
on the same row, at 25.3 to 29.2 dB in the `.ci/run` of a clean clone of commit b18b80a.
`make bias-study` writes the operating points of the core at every corner and supply to
`doc/rosc_core_bias.md`, and `make core-extracted` the core's operating point at tt_27 with the
two laid-out blocks extracted beside their schematics.

## Oscillator loop

The tile `rosc` joins `rosc_core`, both groups of `timing_capacitor` on the ramp, and the loop's
blocks, each a typed description in `crates/rosc/src/looped.rs` with no layout yet. Their
design note is `doc/rosc_loop.md`.

| block | what it does | ports |
|---|---|---|
| `comparator` | `input_pair` as its PMOS input stage, an NMOS mirror load, a gain stage with hysteresis and a Schmitt trigger, biased from I_b | `VDD`, `VSS`, `EN`, `INP`, `INN`, `PBIAS`, `OUT` |
| `reset_switch` | two nfet W 2 L 1 in series from the ramp to VSS | `RAMP`, `GATE`, `VSS` |
| `reset_timer` | a node that the comparator empties and a copy of I_b refills, which holds the switch closed while the comparator is high and for about 8 us after; and the start hold, which keeps the reset on after `EN` rises until the bias core's start-up branch is off and about 4 ms more | `VDD`, `VSS`, `EN`, `FIRE`, `PBIAS`, `STARTUP`, `DONE`, `HOLD`, `READY` |
| `toggle` | two nodes held on MOS capacitance, `MASTER` and `STATE`, written on two phases that never overlap, so that one reset that the comparator starts writes `OUT` once | `VDD`, `VSS`, `CLEAR`, `PHASE1`, `PHASE1B`, `PHASE2`, `PHASE2B`, `OUT` |
| `logic_row` | eighteen sky130_fd_sc_hd cells: the code decoder, the switch's gate, `CLEAR`, and the toggle's two phases | `VDD`, `VSS`, `EN`, `CODE2` to `CODE0`, `FIRE`, `DONE`, `HOLD`, `GATE`, `CLEAR`, `PHASE1`, `PHASE1B`, `PHASE2`, `PHASE2B`, `EN16` to `EN1` |
| `rosc` | the tile | `VDD`, `VSS`, `EN`, `CODE2`, `CODE1`, `CODE0`, `OUT` |

The reset and the toggle keep their state on capacitors rather than in latches, because
latches of the kit's cells and of our own lost their state under ngspice's long time steps in
prototype runs and in a run of the kit's `dfrbp_1` (`doc/rosc_loop.md`). The toggle's nodes have
no keeper, and every device that touches them has L of 1 um or more. The comparator is held off
through the start hold, whose end waits for a level from the bias core, so the first edge of
`OUT` after `EN` rises ends the comparator's first firing, whatever state the loop was in,
provided `EN` rises after VDD is up.

Six benches of `signoff/rosc.toml` run the tile. In the codes, supply, power, start-up and Monte
Carlo benches the deck's control section stops the transient at the edges of `OUT` it needs,
alters the code (and the supply's state) for the next period, and ends the transient after the
last edge, so each bench runs only the ramps its figures use. Sign-off reports every row open because it
judges the rows on layouts and the tile has none; `doc/results.md` gives each row's figure at
every corner from the clean-clone CI run of commit 3e03f42. In the clean-clone CI run of commit 2e25e51, every code lies within
2.61% of its nominal rate at the eleven bound corners and every step between codes is 4.93% or
more; the rate moves by 0.41% at most over 1.62 to 1.98 V, the supply current is 164 nA (ff_60,
1.98 V) at most, Monte Carlo with 30 samples gives sigma/mean of 0.0195 at code 0 and 0.0184 at
code 7, and the first edge comes 0.77 periods after `EN` at the latest. The passive extremes
move every code by -23.1% to +35.4%, so the stretch rows `passive_extremes` and `accuracy_10pct`
are not met there. `doc/rosc_characterisation.md` describes the new benches, their hand checks
and the CI budget.
The planted faults `half_mirror_width` and `half_timing_capacitor` take half the charging
current or half the timing capacitor and are caught on `code_error_tt` in the same run, whose
`make test` took 3383 s held to two cores.

The hand checks of the codes, supply, power and start-up benches read the runs that sign-off
made at tt_27 rather than simulate them again. A profile of the codes run at tt_27
(`make ramp-profile` on commit b3481d5) counts 71,929 Newton iterations, 47% of them in time points that fail to
converge at the loop's events, and the cut of that count to a third is not met; the profile,
the attempts and why each fell short are in `doc/rosc_characterisation.md`, and the miss stays
open as `project:ramp_cost`. On clean clones of commit b3481d5, `make test` took 562 s on eight
cores and 1580 s held to two.

The kit's xhigh_po body has a spurious solution past about 1,100 V across a segment, which lost
Monte Carlo samples 247 and 422, and a step that held a whole reset settled the toggle's Schmitt
trigger half switched in sample 429. The loop, psrr and bias benches now include clamps across
every xhigh_po body (across each segment where a bench runs a laid-out block as its
extraction), which pass nothing below 20 V, and fail a run whose bias or string nodes
pass 5 V with a message naming the solution. Every simulation of `signoff/rosc.toml` runs with
`chgtol=1e-16`, so the time-step control sees the reset's logic nodes. With them `make mc500`
on commit c4655fe ran all 500 samples (`doc/mc500.md`), eight copies of a deck run at once give
the same figures, and the tile recovered from 26 starting states on commit c4655fe, though at
ss_0 a short low pulse on `EN` gave a pulse of `OUT`, which the redesign below removes. These
changes moved the loop benches' figures by up to 0.33 points of rate and 5.2% of supply
current, about the benches' own resolution (`doc/rosc_characterisation.md`,
`project:run_resolution`). The codes run at tt_27 now takes 96,468 Newton iterations
(`make ramp-profile` on commit c4655fe), and on clean clones `make test` took 831 s on eight
cores (commit a599a35) and 2015 s held to two (commit d7ccaae). With the bias core and the
threshold laid out it took 825 s on eight cores (commit 3e03f42) and 2311 s held to two (commit
aa05a20).

The reset and the toggle were then redesigned (design review findings 20 to 23,
`doc/rosc_loop.md`): the two-phase toggle, the start hold that ends on a level from the bias
core, and benches that step from their control sections rather than with XSPICE devices, which
set ngspice's `trtol` to 1 for the whole circuit. In the restart study every start after `EN` low passes at every corner and supply, and
four of the 384 set states run fail at tt_60, where a `MASTER` unlike `STATE` in a ramp reaches
`OUT` at once (`doc/rosc_restart.md`, `project:restart_after_en`). The codes run at tt_27 takes 47,105
Newton iterations (`make ramp-profile` on commit 9ca3d9d) against 98,351 on commit 989c253 and
the budget of 24,000, which stays open as `project:ramp_cost`. On a clean clone of commit afa3aac, `make test` took 2855 s held to two cores, past the 25 minutes asked, and on one of commit b8fafd1 1295 s on eight cores (`doc/rosc_characterisation.md`).

## Tile floorplan

The tile's floorplan is fixed before its blocks are drawn (`doc/rosc_layout.md`). It is data in
`crates/rosc/src/floorplan.rs`, from which `forge` draws the skeleton cell `rosc_floorplan`: the
tile's outline, the guarded timing capacitor in place, the met4 supply straps, the tile's ports,
and every block's outline on 236/0, which makes no mask. With `bias_core` and `threshold` at
their drawn sizes the tile comes to 220.05 x 221.605 um, 48,764 um2, over the 36,000 um2 aimed
at and under the specification's 50,000 um2.
`signoff run signoff/floorplan.toml` on commit a69584d passed drc with the kit's density rules,
lvs, pex, lef, the floorplan's area and the capacitor's ratio as the tile holds it.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view into `build/`: `build/gds`, `build/spice` and `build/lef` |
| `make test` | runs the generator's tests (`cargo test`), the own checks' tests, the guard-ring rule check on the guarded cells, then `signoff run signoff/prims.toml`, `signoff run signoff/rosc.toml` and `signoff run signoff/floorplan.toml`, then the hand checks that read sign-off's runs (`make hand-signoff`), then four restarts of the tile held to the restart study's check (`make restart-check`) |

`make ramp-profile` runs the codes bench at tt_27 as sign-off runs it and prints its Newton
iterations by event of a ramp (`doc/rosc_characterisation.md`). `make repeatability` starts eight
copies each of the tt_27 codes deck and of one Monte Carlo sample at once and compares their
figures, and `make restart` restarts the tile after `EN` low at every corner and from every set
state of its memories at four, and writes `doc/rosc_restart.md`. None of the three is part of `make test`; `make test`
runs four of those starts through `make restart-check`. `make toggle-study` prints the toggle's
phases and its nodes' droop at ss_0 with 1.62 V and ff_60 with 1.98 V.
`make mc500` runs the mc bench with 500 samples at tt_27 and writes its summary to
`doc/mc500.md`, and `make results` writes `doc/results.md` from the values that the last
sign-off run left in `build/`; neither is part of `make test`.
`make floorplan-density` prints the metal of the built floorplan and of the finished tile's
estimate against the kit's density cap, and `make pictures` draws the floorplan, `bias_core`
and `threshold` to `doc/rosc_floorplan.png`, `doc/bias_core.png` and `doc/threshold.png`.
`make core-extracted` runs the psrr bench at every corner and the core's operating point at
tt_27 with `bias_core` and `threshold` extracted and as schematics, and writes
`doc/rosc_core_extracted.md`. None of the three is part of `make test`.
`make refresh` copies the small views just built over the committed ones in `views/`, which the
`rebuilt` check compares with every build. `make analysis` prints the oscillator's hand analysis,
and `make bias-study` runs the `bias` bench at every corner and at 1.62, 1.8 and 1.98 V and writes
`doc/rosc_core_bias.md`; neither is part of `make test`. `make guard-rings` runs the guard-ring rule check
and `make rules-test` its tests, with the Python named by `PYTHON_EXE`, which must import
KLayout's module. `.ci/run` installs what CI needs, runs `make test` and prints
`signoff/pending`.

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off: drc, lvs, pex, lef, the specification rows on the extracted netlists, the planted faults and the lock of the specification. Only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the run ends in `SIGNOFF OPEN` and nothing is signed off. |
| Rust (cargo) | the generator |
| ngspice, Magic, Netgen, KLayout | called by `signoff`; ngspice also by the hand-check tests, and its shared library libngspice by `make ramp-profile` |
| Python with KLayout's module (`klayout.db`) | the guard-ring rule check and its tests, the layout pictures of `make pictures` (`klayout.lay`, with no display), and the tables of `make bias-study`, `make mc500` and `make results`; `.ci/run` takes the machine's, or installs the `klayout` package from PyPI into `build/python` where it has none |
| the sky130A kit under `PDK_ROOT` | models, decks and layers |

The crates gds21 and lef21 are used as named, at version 0.2.0 from crates.io. lef21 0.2.0
writes its macro line as `MACRO name ;`, which is not LEF and which its own reader refuses, so
the writer in `crates/layout/src/lef.rs` mends that line.

## Layout of the repository

| path | holds |
|---|---|
| `crates/units` | lengths in integer nanometres on the 5 nm grid; W, L, multiplier and finger count as distinct types; terminals and net names |
| `crates/sky130` | GDS layers, the drawing rules used, the six device kinds with model names and legal sizes |
| `crates/layout` | rectangles, cells, pins and texts; GDS out and back through gds21, LEF out and back through lef21 |
| `crates/netlist` | SPICE subcircuits with the kit's device names |
| `crates/prims` | the primitives: MOS rows and channels, the binary mirror, the MiM array, the differential pair, the resistor array, the PNP array, the guard rings and the guarded cells |
| `crates/rosc` | the oscillator's blocks as descriptions, the tile's floorplan, and the hand analysis |
| `crates/forge` | the command line that writes every view and prints the hand analysis, and the tests across views and against simulation |
| `benches` | ngspice decks for the specification rows, fed from `{vdd}` |
| `signoff` | the sign-off configurations of the library, of the oscillator and of its floorplan, the locked limits files and the pending list |
| `rules` | the project's own layout rule checks in KLayout Python: the guard-ring check |
| `tests/cases` | test inputs and tests the project writes: the guard-ring check's cases, the tests of the bias, Monte Carlo, results and restart tables, of the ramp profile, of the repeatability study, of the before-and-after comparison and of the picture script, and the run logs that the reader of sign-off's runs is tested on |
| `tests/faults` | planted faults, each a patch that says in its first lines that it is a deliberate test bug |
| `views` | the committed LEF and SPICE views, written by `forge`; the oscillator's blocks have SPICE only, and the three `xhigh_guard_*` files hold the clamps that the benches include |
| `doc` | the design review table, and design notes on each cell with the small study decks behind them; `doc/layout/picture.py` draws a cell of a GDS file to a PNG |
