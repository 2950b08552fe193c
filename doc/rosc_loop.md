# The oscillator loop

The tile `rosc` closes the loop around `rosc_core`. The charging current `ICHG` joins the ramp
node, which carries both groups of `timing_capacitor`. The comparator watches the ramp against
`V_th`. When the ramp passes it, the comparator empties the timer's node, the timer closes the
reset switch, and the ramp falls to VSS. Once the comparator has fallen again, a copy of `I_b`
refills the timer's node, and the switch opens when that node passes a Schmitt trigger. The
toggle takes one step in each reset that the comparator starts, so `OUT` runs at half the ramp
rate. All blocks are typed descriptions in `crates/rosc/src/looped.rs` and run as schematics
until the tile is laid out.

## Blocks

| block | what it does | ports |
|---|---|---|
| `comparator` | `input_pair` (pfet W 3 L 4, four fingers a side) with a tail of I_b from `PBIAS`, an nfet mirror load (W 2 L 8, two fingers), a gain stage (nfet W 2 L 8, four fingers, with an I_b load), hysteresis and a Schmitt trigger | `VDD`, `VSS`, `EN`, `INP`, `INN`, `PBIAS`, `OUT` |
| `reset_switch` | two nfet W 2 L 1 in series from the ramp to VSS | `RAMP`, `GATE`, `VSS` |
| `reset_timer` | node X on an nfet capacitor (W 3 L 4), emptied by the comparator and refilled by a copy of I_b, with a Schmitt trigger and an inverter; the start hold's node START on 200 um2 of nfet capacitor, charged by a stack of sixteen units of the bias mirror, a copy of I_b / 64, once the bias core's start-up branch is off, read by three inverters | `VDD`, `VSS`, `EN`, `FIRE`, `PBIAS`, `STARTUP`, `DONE`, `HOLD`, `READY` |
| `toggle` | the nodes `MASTER` and `STATE`, each on an nfet and a pfet capacitor of W 10 L 10, written by a clocked inverter on its phase and emptied by `CLEAR`, and two inverters from `STATE` to `OUT` | `VDD`, `VSS`, `CLEAR`, `PHASE1`, `PHASE1B`, `PHASE2`, `PHASE2B`, `OUT` |
| `logic_row` | eighteen sky130_fd_sc_hd cells: the code decoder, `GATE`, `CLEAR` and the toggle's two phases | `VDD`, `VSS`, `EN`, `CODE2` to `CODE0`, `FIRE`, `DONE`, `HOLD`, `GATE`, `CLEAR`, `PHASE1`, `PHASE1B`, `PHASE2`, `PHASE2B`, `EN16` to `EN1` |
| `rosc` | the tile | `VDD`, `VSS`, `EN`, `CODE2`, `CODE1`, `CODE0`, `OUT` |

The bias core gives the timer one more port, `STARTUP`: a copy of its second start-up diode
(S4, the lvt diode's size) whose drain the timer loads with one unit of the bias mirror, a copy
of I_b / 4. `STARTUP` is
low while the start-up branch conducts and rises once the branch is off.

The comparator takes `V_th` on `INP` and the ramp on `INN`, as finding 15 of the design review
asks. Its first stage's output rises as the ramp passes `V_th`, and the gain device, which is
the load device at twice its multiplier, sinks the I_b of its load at the load diode's voltage,
so the stages meet without a systematic offset. Once the comparator has fired, a switched copy
of I_b / 4 holds the first stage's output up, so it releases only when the ramp is tens of
millivolts below `V_th`. Before firing that copy is off, and it moves no crossing. The Schmitt
trigger after the gain stage gives the standard cells an edge of nanoseconds. Its `EN` is the
timer's `READY`, so a pfet holds the gain stage's output high, and the comparator low, while
`EN` is low and through the start hold.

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

## The reset, the start hold and the toggle

Every memory in the loop is a node with capacitance on it that a current can move only so far
in one time step. Latches of standard cells and of our own lost their state in ngspice under
the ramp's 1 ms steps in the first loop, and a kit `dfrbp_1` clocked by the reset still did on
the codes deck of commit 989c253 (`doc/rosc_characterisation.md`).

The reset is held by the timer's node itself: the comparator empties it and the copy of I_b
refills it, so the switch stays closed while the comparator is high and for the refill after.
`GATE` is the NAND of `EN`, `DONE` and the inverse of `HOLD`.

The start hold keeps the reset on after `EN` rises. `EN` low empties START, and so does
`STARTUP` low, through the NAND of the two. Once `EN` is high and the start-up branch is off,
a copy of I_b / 64 charges START, and `HOLD` falls when START passes half of VDD, about 4.2 ms
later by hand at 27 C (the hand analysis below). That copy is a stack of sixteen whole units of
the bias mirror rather than one narrow or long device, whose threshold would differ from the
mirror's: a pfet of W 1 L 1 passed about four times its share in weak inversion in a run at
ff_60. The hold thus ends on a level that shows
the bias core running and then a time set by the running `I_b`, not on a charge that a
restarting `I_b` could deliver while it is a few percent of its value (design review finding
21). Three inverters read START rather than a Schmitt trigger: START rises over milliseconds in
steps of a tenth of one, and a trigger inside its hysteresis band has two solutions. In a
restart run at ss_0 with a trigger there, ngspice took the other one in a step of 0.3 ms, with
START at 0.57 V, and the hold ended with `V_th` at 12% of its value.

The toggle holds two nodes, `MASTER` and `STATE`, each on an nfet and a pfet capacitor of 100 um2,
of which one is inverted at either level, about 0.9 pF. The
logic row makes two phases from the comparator's output `FIRE`, `GATE` and `HOLD`:

| phase | open while | then |
|---|---|---|
| 1 | `FIRE` is high, `HOLD` is low, and phase 2 is closed | `MASTER` takes the inverse of `STATE` |
| 2 | `GATE` is low and phase 1 is closed | `STATE` takes `MASTER`, and `OUT` follows `STATE` |

Each phase is a NOR gate whose output reaches the toggle through two inverters. The far
inverter's output is the line that closes the phase's nfet, and it is what the other phase's
NOR waits for, so at the toggle the two never overlap. Phase 2's line passes a buffer
(`buf_1`) on its way back, since without it phase 1 opened 0.07 ns after phase 2 closed at ff_60
and 1.98 V. The kit's delay cell `dlygate4sd3_1` gave 0.35 ns there, but drew 1.36 uA at ss_60
and 1.98 V in the models, with `EN` high or low, through an hvt pfet of L 0.5 held off, which the
first CI run of the redesign caught on the supply current row; the row's other cells have no
device longer than 0.15 um. Phase 1 closes when the comparator falls, about 4 us into the reset, and
phase 2 opens when the timer ends it, 6 to 9 us later. So one reset writes `OUT` once however
long it lasts, a reset that the start hold or `EN` holds writes nothing, and the first edge of
`OUT` after `EN` rises ends the comparator's first firing (design review finding 20), provided
`EN` rises after VDD is up. `EN` low holds phase 1 closed through `HOLD`, phase 2 closed
through `GATE`, and both nodes at VSS through `CLEAR`. There is no delay node.

Neither node has a keeper. Each is written by a clocked inverter whose clocked devices sit
beside the node, with L of 1 um, and emptied by a `CLEAR` nfet of L 1 um; the description
refuses a shorter one. Off, these leave the node to drift by leakage alone, and no solution of
a 1 ms step can carry it across half of VDD (design review finding 22). `doc/study/toggle.sp`,
run by `make toggle-study` (on commit b7e13a5 for the table below), writes each node high and
low, holds it for 33 ms, a half-period at code 0, and reads the phases:

| figure | ss_0, 1.62 V | ff_60, 1.98 V |
|---|---|---|
| phase 2 closed to phase 1 open, ns (10% of the swing) | 0.302 | 0.114 |
| phase 2 closed to phase 1 open, ns (half of VDD) | 0.366 | 0.158 |
| phase 1 closed to phase 2 open, ns | 9,999.8 | 9,999.8 |
| `MASTER` held high, droop over 33 ms, mV | 0.99 | 54.5 |
| `MASTER` held low, rise over 33 ms, mV | 8.2 | 31.3 |
| `STATE` held high, droop over 33 ms, mV | 0.94 | 52.6 |
| `STATE` held low, rise over 33 ms, mV | 7.9 | 30.7 |

The study drives the row's `FIRE`, `DONE` and `HOLD` from sources, so the gap from phase 1's
close to phase 2's open is the 10 us that its `DONE` waits, where the tile's timer gives 6 to
9 us. In the tile `MASTER` holds for a whole ramp and `STATE` only through a reset, so the
table's 33 ms for `STATE` is a bound. The largest droop, 54.5 mV, is 6% of the 0.99 V that
takes a node to its reader's threshold. The gap from phase 2's close to phase 1's open is a
gate delay, 0.114 ns at ff_60 and 1.98 V; the write of `MASTER` through devices of L 1 um takes
far longer than that to reach `MASTERB`, which is what phase 2 would pass on.

## The codes bench

`benches/codes.sp` runs the eight codes in one transient. Its control section stops the
transient at each rising edge of `OUT` (`stop when`), alters the sources of the code inputs and
resumes, so each code steps in at the end of a reset and holds for one full period of `OUT`.
The first ramp from the operating point runs at code 7, and its rising edge of `OUT` steps the
code to 0. The run ends 20 us after the rising edge that ends code 7's period. The tile starts
from its operating point with `EN` high, the ramp held at 0 V and both toggle nodes at VSS by
`.ic`, and `.nodeset` starts that operating point from the core's bias near tt. A period that
runs at another code than expected in its middle, or that does not end before 70% of the codes'
nominal time, reads -100%, which is outside the row. `error_pct` is against 15.3 Hz times
1.06515 to the power of the code, and `step_pct` is each code's rate over the code below.

An earlier form of the bench gave each code a slot of four ramps at 70% of its nominal rate,
with the code sources stepping at fixed times in the middle of a ramp. A step there disturbed
the shared cascode bias, so each slot let one ramp go by and then counted a period, 5.7 nominal
ramps a code. With the code stepping at the end of a reset instead, the first period at the new
code reads as the one after it: in a prototype run that held each code for three ramps, the two
agreed within 0.3% at the eleven bound corners and within 0.42% at the passive extremes. The
bench now runs 17 ramps a corner where it ran 46. Before that, a form that ran one transient per
code, each from its own operating point, ended in an ngspice error in the resistor strings'
voltage-dependent model in two clean-clone CI runs (commits 1ca6a95 and 9731338), which is why
the bench finds one operating point per corner. Until commit 989c253 a counter of XSPICE
digital models stepped the codes; those models set ngspice's `trtol` to 1 for the whole
circuit, and the control section now does it instead (`doc/rosc_characterisation.md`, cost of
a ramp).

Besides `error_pct` and `step_pct` it prints, for the reset in the middle of each code's period,
the ramp 2 us after the switch opens (`ramp_left_mv`), the reset's length (`reset_us`), its part
after the comparator falls (`timer_us`), the comparator's delay from the crossing (`delay_us`)
and what the comparator's tail keeps of VDD at that crossing (`tail_headroom_v`). The Gear
method and KLU keep the hysteresis and the held nodes from ringing under the ramp's long steps.

## Hand analysis of the loop

`make analysis` prints the loop's terms beside the core's. Each ramp runs from the voltage that
the switch's released charge leaves, waits for the comparator's delay and then for the reset.

| term | hand formula |
|---|---|
| released charge | one switch device's channel charge at VDD less its threshold (half of the ramp-side device's directly, and half of what both leave on the node between them), and the gate-drain overlap swinging by VDD, on C_T |
| comparator delay | the first stage's output current grows as gm (V_ramp - V_th) on the gain device's gate capacitance until that gate has risen n U_T ln 2, so sqrt(2 C ln 2 n U_T / (gm slope)) |
| timer | the timer capacitor above the nfet threshold and the Schmitt trigger's input gates, charged by the copy of I_b to the trigger's upper threshold, taken as (VDD + V_T) / 2 |
| phases | phase 1 is open while the comparator is high and phase 2 opens when the timer ends the reset, so `OUT` changes at the end of the reset and the period is the sum above; the gap from phase 1's close to phase 2's open is the timer's term |
| start hold | after the start-up branch turns off, the hold capacitor above the nfet threshold and its inverter's gates, charged by the copy of I_b / 64 to VDD / 2, 4.18 ms at 27 C; it adds to the first ramp alone |

The cargo test `signoff_run_codes_at_code_0_reads_the_hand_analysis_of_the_loop` reads code
0's figures from the codes run that `signoff run signoff/rosc.toml` makes at tt_27 on the
schematic, and holds the rate within 2% of the hand analysis with these terms (finding 5), the
timer's part within 0.7 to 1.4 times its hand figure, and the ramp's start between 0.7 and 1.4
times the released charge over C_T, below zero. `make hand-signoff` runs it after sign-off. The delay is held within 0.6 to 1.5 times the hand figure by the test
`codes_bench_reads_the_comparator_delay_as_the_hand_analysis`, which reads the same run, is a
listed miss and does not run in CI: the bench read 121 us when it counted the first ramp and 216 us now that it
counts the second, against 130 us by hand, and its delays wander from 86 to 256 us over codes
and corners with steps of up to 1 ms. The rate's 2% holds all the same, since the delay is
under 1% of a ramp. The cargo test `the_start_hold_lasts_past_a_quarter_millisecond_by_hand`
holds the start hold's formula to its terms and between 3 and 6 ms, and the restart study gives
the hold as simulated (`doc/rosc_restart.md`).

## Results

These figures come from the codes bench in the clean-clone CI run of commit 2e25e51 held to two
cores, on the schematic at 1.8 V, with the first toggle and no start hold; `doc/results.md` gives
every row at every corner for the redesigned loop, from a later CI run that it names. The resistors are flat over temperature, as every simulation
here holds them (finding 14). The worst error is the code whose error is largest in size, and
the least step the smallest rate step between neighbouring codes. The last three columns are
read at the reset in the middle of each code's period. `doc/results.md` has every row of the
specification at every corner.

| corner | worst error (code) | least step (codes) | ramp left, mV | reset, us | delay, us |
|---|---|---|---|---|---|
| tt_27 | +1.34% (3) | 5.06% (3 to 4) | -0.83 to -0.66 | 11.1 to 12.1 | 186 to 219 |
| tt_0 | -0.88% (2) | 5.26% (3 to 4) | -0.82 to -0.63 | 12.0 to 13.2 | 155 to 240 |
| tt_60 | +1.89% (3) | 5.11% (3 to 4) | -0.83 to -0.67 | 9.7 to 10.9 | 163 to 191 |
| ss_0 | +0.87% (3) | 5.21% (3 to 4) | -0.79 to -0.59 | 11.9 to 13.4 | 121 to 245 |
| ss_60 | +1.96% (3) | 5.08% (3 to 4) | -0.83 to -0.65 | 9.9 to 11.1 | 168 to 200 |
| ff_0 | -0.97% (2) | 5.17% (3 to 4) | -0.83 to -0.65 | 12.2 to 13.1 | 160 to 242 |
| ff_60 | +1.81% (3) | 5.11% (3 to 4) | -0.69 to -0.67 | 9.6 to 11.1 | 146 to 192 |
| sf_0 | -1.79% (2) | 4.93% (3 to 4) | -0.85 to -0.66 | 12.1 to 13.2 | 144 to 245 |
| sf_60 | +1.13% (3) | 5.09% (3 to 4) | -0.87 to -0.67 | 10.0 to 11.1 | 158 to 192 |
| fs_0 | +1.67% (3) | 5.07% (3 to 4) | -0.77 to -0.58 | 11.6 to 13.3 | 141 to 244 |
| fs_60 | +2.61% (3) | 5.09% (3 to 4) | -0.66 to -0.65 | 10.3 to 10.6 | 165 to 191 |
| rc_low_27 | +35.41% (3) | 5.09% (3 to 4) | -0.76 to -0.73 | 9.7 to 10.6 | 118 to 186 |
| rc_high_27 | -23.12% (2) | 4.98% (3 to 4) | -0.75 to -0.58 | 12.7 to 14.1 | 149 to 258 |

Every code lies within 2.61% of its nominal rate at the eleven bound corners, against the row's
30%, and every step is at least 4.93%, against the row's 0. The errors follow the N table's
rounding (code 3 is 0.85% fast and code 2 0.84% slow by N alone) on an offset of about +0.6% at
tt_27, of which the hand analysis with the loop's terms finds the rate 0.8% slower. The passive
extremes move R_th C_T and with it every code by up to +35.4% (rc_low_27) and down to -23.1%
(rc_high_27), so the stretch row `passive_extremes` is not met at rc_low_27 and `accuracy_10pct`
is not met at either extreme; the trim DAC of the next phase is there to take this spread out.
The delay varies from code to code with the time steps around the crossing. Every reset leaves
the ramp -0.87 to -0.58 mV 2 us after the switch opens, the released charge. The earlier slotted
bench read 0.00 mV there at one or two codes of eight corners, at the first reset after a code's
step; why was not examined, and the reset now read is one at which the code does not change.

The reset switch has 4.1 kOhm at ss 0 C with its gate at 1.62 V, a time constant of 0.125 us
on C_T, so the shortest reset read in these runs, 5.8 us, is 46 of them and the longer ones
about 80. Off, with the ramp at 0.444 V, it leaks 0.49 pA at ff 60 C and 1.98 V, 0.13% of the
code-0 charging current (`doc/study/run_reset_switch.sh`).

At 1.62 V the supply bench reads the comparator's tail at 0.319 V (sf_0) at the least over the
bound corners, against the 0.15 V that finding 11 asks (the clean-clone CI run of commit 2e25e51
held to two cores, `doc/rosc_characterisation.md`).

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
faults 366 s). The slots of 5.7 nominal ramps that followed brought the codes bench to 684
ramps with its faults, which left no room on two cores for the supply, power, Monte Carlo and
start-up benches. With the code stepped at `OUT`'s edges the bench simulates 17
ramps a corner, 255 with its two faults, and a run at tt_27 took 136 s of CPU in a prototype
that held each code for three ramps (24 in all), against 195 s for the slotted deck.
`doc/rosc_characterisation.md` gives the ramps of every bench and the CI time.
