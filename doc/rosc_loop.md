# The oscillator loop

The tile `rosc` closes the loop around `rosc_core`. The charging current `ICHG` joins the ramp
node, which carries both groups of `timing_capacitor`. The comparator watches the ramp against
`V_th`. When the ramp passes it, the comparator empties the timer's node, the timer closes the
reset switch, and the ramp falls to VSS. Once the comparator has fallen again, a copy of `I_b`
refills the timer's node, and the switch opens when that node passes a Schmitt trigger. Each
reset writes the toggle, so `OUT` runs at half the ramp rate. All blocks are typed
descriptions in `crates/rosc/src/looped.rs` and run as schematics until the tile is laid out.

## Blocks

| block | what it does | ports |
|---|---|---|
| `comparator` | `input_pair` (pfet W 3 L 4, four fingers a side) with a tail of I_b from `PBIAS`, an nfet mirror load (W 2 L 8, two fingers), a gain stage (nfet W 2 L 8, four fingers, with an I_b load), hysteresis and a Schmitt trigger | `VDD`, `VSS`, `EN`, `INP`, `INN`, `PBIAS`, `OUT` |
| `reset_switch` | two nfet W 2 L 1 in series from the ramp to VSS | `RAMP`, `GATE`, `VSS` |
| `reset_timer` | node X on an nfet capacitor (W 3 L 4), emptied by the comparator and refilled by a copy of I_b, with a Schmitt trigger and an inverter | `VDD`, `VSS`, `EN`, `FIRE`, `PBIAS`, `DONE` |
| `toggle` | the state node with 3.4 pF of MOS capacitance, written during the reset and held by a keeper of a fraction of a nanoamp, and a delay node that gives `NEXT` about 100 us after `OUT` changes | `VDD`, `VSS`, `SETB`, `CLEAR`, `PBIAS`, `NBIAS`, `OUT`, `NEXT` |
| `logic_row` | fourteen sky130_fd_sc_hd cells: the code decoder, `GATE`, and the toggle's write | `VDD`, `VSS`, `EN`, `CODE2` to `CODE0`, `DONE`, `NEXT`, `GATE`, `SETB`, `CLEAR`, `EN16` to `EN1` |
| `rosc` | the tile | `VDD`, `VSS`, `EN`, `CODE2`, `CODE1`, `CODE0`, `OUT` |

The comparator takes `V_th` on `INP` and the ramp on `INN`, as finding 15 of the design review
asks. Its first stage's output rises as the ramp passes `V_th`, and the gain device, which is
the load device at twice its multiplier, sinks the I_b of its load at the load diode's voltage,
so the stages meet without a systematic offset. Once the comparator has fired, a switched copy
of I_b / 4 holds the first stage's output up, so it releases only when the ramp is tens of
millivolts below `V_th`. Before firing that copy is off, and it moves no crossing. The Schmitt
trigger after the gain stage gives the standard cells an edge of nanoseconds, and with `EN`
low a pfet holds the gain stage's output high.

The decoder turns `CODE2` to `CODE0` into the enables of the N table. The 32 group is on at
every code and takes `EN`.

| code | N | groups on | decoder |
|---|---|---|---|
| 0 | 32 | 32 | |
| 1 | 34 | 32, 2 | `EN2` = `CODE0` when `CODE2` is low |
| 2 | 36 | 32, 4 | `EN4` = `CODE1` when `CODE2` is low |
| 3 | 39 | 32, 4, 2, 1 | `EN1` = `CODE1` and `CODE0` when `CODE2` is low |
| 4 | 41 | 32, 8, 1 | `EN8` = `CODE2` and not both `CODE1` and `CODE0` |
| 5 | 44 | 32, 8, 4 | `EN4` = `CODE1` xor `CODE0` when `CODE2` is high |
| 6 | 47 | 32, 8, 4, 2, 1 | `EN2` = `CODE1` and `EN1` = not `CODE0` when `CODE2` is high |
| 7 | 50 | 32, 16, 2 | `EN16` = all three |

The cargo test `the_decoder_switches_the_groups_of_the_n_table` evaluates the gates of the
row at every code and compares them with the groups of the hand analysis.

`EN` low closes the reset switch through `GATE`, clears the toggle through `CLEAR`, fills the
timer's node and turns the bias core off, as `rosc_core` already does.

## Memories held on capacitors

The first design of the loop had a reset latch set by the comparator and a toggle flip-flop,
both of standard cells. Prototype runs of that loop outside the repository, with the kit's
`dfrbp` and `dlrbp` cells and with cross-coupled latches of our own, lost a latch's state in
most runs at tt, ss, ff, sf and fs. During the ramp the time steps grow to a millisecond, and
when the comparator or the reset moved, ngspice's Newton iterations settled a latch in its other
state, or at its midpoint, though its inputs held still. One kit latch showed an inner node at
4.8 V on a 1.8 V supply. Tighter tolerances (`abstol`, `chgtol`, `trtol`), `maxord=1`, KLU and a
step limit of 20 us each moved the failures but left some at every setting.

So every memory in the loop is a node with capacitance on it that a current can move only so
far in one step. The reset is held by the timer's node itself: the comparator empties it and
the copy of I_b refills it, so the switch stays closed while the comparator is high and for
the refill after. The toggle's state node has 3.4 pF. It is written hard while `GATE` is high
and otherwise held by a keeper of about 0.1 nA (pfet) and 0.6 nA (two nfet in series), which
can move it by no more than 0.2 V in a 1 ms step, so one step cannot carry it across the
Schmitt trigger that reads it. The keeper outweighs the off write devices' leakage, which
first drew the state node back within 0.6 ms at ff and fs, 60 C, when the write devices had
L 0.15 um. `NEXT`, the value written, follows `OUT` inverted through a current-starved stage
on 1.7 pF and a Schmitt trigger, so it changes about 100 us after a write, long after the
reset that wrote it has ended.

The codes bench runs with Gear integration and KLU, which the prototype runs found needed to
keep the hysteresis from ringing with trapezoidal steps.

## The codes bench

`benches/codes.sp` runs the eight codes in one transient, each in a slot of four ramps at 70%
of its nominal rate, with the code sources stepping at the slot boundaries. The tile starts
from its operating point with `EN` high, the ramp held at 0 V and the toggle's state node at
VSS by `.ic`, and `.nodeset` starts that operating point from the core's bias near tt. A
code's step moves the cascode gates of the groups it switches and disturbs the shared cascode
bias, so each slot lets one ramp go by. The comparator's first edge after the ramp's second
crossing of `V_th` in the slot is the first reset counted at that code, and one full period of
`OUT` runs from its first edge after that crossing to its third. A slot that holds no full
period prints -100%, which is outside the row. With the period taken after the first ramp
instead, ss_0 read code 6 at +2.04%, where runs with one transient for each code read +0.45% and
+0.53%.

An earlier form of the bench ran one transient per code, each from its own operating point.
In clean-clone CI runs of commits 1ca6a95 and 9731338, one such operating point at tt_60 (and
at sf_60 in the second) ended in an ngspice error in the resistor strings' voltage-dependent
model, which voids the run, while the same deck run again by hand did not; with one operating
point per corner that exposure is one eighth as large.

Besides `error_pct` and `step_pct` it prints, for the first reset of each code, the ramp 2 us
after the switch opens (`ramp_left_mv`), the reset's length (`reset_us`), its part after the
comparator falls (`timer_us`), the comparator's delay from the crossing (`delay_us`) and what
the comparator's tail keeps of VDD at the crossing (`tail_headroom_v`).

## Hand analysis of the loop

`make analysis` prints the loop's terms beside the core's. Each ramp runs from the voltage that
the switch's released charge leaves, waits for the comparator's delay and then for the reset.

| term | hand formula |
|---|---|
| released charge | one switch device's channel charge at VDD less its threshold (half of the ramp-side device's directly, and half of what both leave on the node between them), and the gate-drain overlap swinging by VDD, on C_T |
| comparator delay | the first stage's output current grows as gm (V_ramp - V_th) on the gain device's gate capacitance until that gate has risen n U_T ln 2, so sqrt(2 C ln 2 n U_T / (gm slope)) |
| timer | the timer capacitor above the nfet threshold and the Schmitt trigger's input gates, charged by the copy of I_b to the trigger's upper threshold, taken as (VDD + V_T) / 2 |

The cargo test `codes_bench_at_code_0_reads_the_hand_analysis_of_the_loop` runs the codes
bench at code 0 on the schematic at tt and 27 C and holds the rate within 2% of the hand
analysis with these terms (finding 5), the timer's part within 0.7 to 1.4 times its hand
figure, and the ramp's start between 0.7 and 1.4 times the released charge over C_T, below
zero. The delay is held within 0.6 to 1.5 times the hand figure by the test
`codes_bench_reads_the_comparator_delay_as_the_hand_analysis`, which is a listed miss and does
not run in CI: the bench read 121 us when it counted the first ramp and 216 us now that it
counts the second, against 130 us by hand, and its delays wander from 86 to 256 us over codes
and corners with steps of up to 1 ms. The rate's 2% holds all the same, since the delay is
under 1% of a ramp.

## Results

These figures come from runs of the codes deck as committed with this table, at each corner
with `doc/study/run_codes_corner.sh`, which writes the deck as sign-off does and runs ngspice
alone, at 1.8 V on the schematic. The resistors are flat over temperature, as every
simulation here holds them (finding 14). The worst error is the code whose error is largest
in size, and the least step the smallest rate step between neighbouring codes.

| corner | worst error (code) | least step (codes) | ramp left, mV | reset, us | delay, us |
|---|---|---|---|---|---|
| tt_27 | +1.34% (3) | 5.06% (3 to 4) | -0.91 to 0.00 | 10.2 to 12.1 | 175 to 216 |
| tt_0 | -0.90% (2) | 5.17% (3 to 4) | -0.86 to 0.00 | 7.3 to 13.6 | 180 to 222 |
| tt_60 | +1.89% (3) | 5.11% (3 to 4) | -0.70 to 0.00 | 10.3 to 11.9 | 146 to 193 |
| ss_0 | +1.12% (3) | 4.81% (3 to 4) | -0.81 to 0.00 | 11.0 to 13.8 | 191 to 245 |
| ss_60 | +2.07% (3) | 4.96% (3 to 4) | -0.90 to 0.00 | 8.9 to 11.9 | 130 to 202 |
| ff_0 | -0.88% (2) | 4.94% (3 to 4) | -0.88 to 0.00 | 12.0 to 12.9 | 114 to 225 |
| ff_60 | +1.82% (3) | 5.15% (3 to 4) | -0.93 to 0.00 | 9.7 to 11.5 | 122 to 172 |
| sf_0 | -1.73% (2) | 5.22% (3 to 4) | -0.90 to 0.00 | 7.2 to 13.4 | 191 to 237 |
| sf_60 | +1.09% (3) | 5.13% (3 to 4) | -0.93 to -0.69 | 10.4 to 11.6 | 102 to 190 |
| fs_0 | +1.76% (3) | 5.02% (3 to 4) | -0.78 to -0.59 | 12.8 to 14.3 | 180 to 248 |
| fs_60 | +2.62% (3) | 5.07% (3 to 4) | -0.89 to -0.65 | 9.6 to 12.0 | 87 to 195 |
| rc_low_27 | +35.45% (3) | 5.09% (3 to 4) | -0.79 to -0.74 | 8.5 to 11.0 | 138 to 182 |
| rc_high_27 | -23.12% (2) | 5.61% (1 to 2) | -0.82 to -0.57 | 10.0 to 14.7 | 196 to 256 |

Every code lies within 2.7% of its nominal rate at the eleven bound corners, against the row's
30%, and every step is above 4.8%, against the row's 0. The errors follow the N table's
rounding (code 3 is 0.85% fast and code 2 0.84% slow by N alone) on an offset of about +0.6%
at tt_27, of which the hand analysis with the loop's terms finds the rate 0.8% slower. The
passive extremes move R_th C_T and with it every code by +33% to +35% (rc_low_27) and -22% to
-23% (rc_high_27), so the stretch row `passive_extremes` is not met at rc_low_27 and
`accuracy_10pct` is not met at either extreme; the trim DAC of the next phase is there to take
this spread out. The delay and reset columns vary from code to code with the time steps around
the crossing. At eight corners one or two codes read the ramp at 0.00 mV 2 us after `DONE`
rose, so the switch was still closed then, and at tt_0 and sf_0 such a reset read 7.2 to
7.3 us. The rates of those codes are in line with the others. Why the switch stayed closed
there was not examined.

The reset switch has 4.1 kOhm at ss 0 C with its gate at 1.62 V, a time constant of 0.125 us
on C_T, so the shortest reset read in these runs, 5.8 us, is 46 of them and the longer ones
about 80. Off, with the ramp at 0.444 V, it leaks 0.49 pA at ff 60 C and 1.98 V, 0.13% of the
code-0 charging current (`doc/study/run_reset_switch.sh`).

At 1.62 V, code-0 runs at tt, ss, ff, sf and fs at 60 C and at ss, sf and fs at 0 C read the
comparator's tail headroom at 0.319 V at the least (sf_0) and 0.328 V at 60 C (sf_60), against
the 0.15 V that finding 11 asks. Full runs at ss_0 and sf_0 with 1.62 V kept every code within
1.8%. These 1.62 V runs were made while the deck was being written, before commit 1ca6a95
pinned its operating point and commit c4e9b4a reset the circuit before each code.

A first version of the `half_mirror_width` fault wrote the output units at half their width
(W 1.5 um). The codes bench then read code 0 at +4.7% at tt_27, against +0.6% without it: a
W 1.5 unit of pfet_01v8 at L 4 passes about as much current as a W 3 unit at the same gate
voltage in weak inversion, in this kit's models. The fault now halves each output group's
units, and every ratio of the design is set by counts of one unit size.

## Simulation cost

A code-0 run of the codes deck of commit c4e9b4a, which ran one transient for each code, on the
schematic at tt_27 with ngspice alone through `doc/study/run_codes_corner.sh`, took a median of
28.7 s of CPU over three runs (22.1 to 33.2 s) on this machine, and the same deck with a 2 us
transient took 3.7 s, which is reading the kit and the operating point. That 140 ms run holds
4.3 nominal ramps and three resets, so one ramp with its reset costs about 5.8 s, against the
10 s that the design review assumed. Most of it is spent around the events: the comparator's
approach to the threshold, the reset and the toggle's delay node each need short steps, while
the ramp itself runs in steps of 1 ms.

On clean clones of commit 1ca6a95, with 4.3 nominal ramps a code, `.ci/run` took 1461 s for
`make test` held to six cores (spec 714 s, faults 402 s) and 2797 s held to two (spec 1576 s,
faults 366 s), and on commit 9731338 it took 1050 s on all eight cores. Sign-off runs the
corners of a bench side by side but the faults one after another. The bench now gives each code
5.7 nominal ramps in one transient for each corner: 593 ramps at the thirteen corners (the
eleven bound corners and the two passive extremes of the stretch rows) and 91 for the two rate
faults at tt_27, 684 ramps or about 66 CPU-minutes at 5.8 s a ramp. Scaled from the runs above,
that is about 55 minutes of `make test` on two cores, within CI's 60 minutes but with nothing to
spare; this form was not timed on two cores. The supply, power, Monte Carlo, start-up and ripple
benches, which the design's budget put at 360 ramps, do not fit beside it on two cores as it
stands: the codes bench's slots, or the corners that only stretch rows need, must be shortened
first.
