# Characterisation of the oscillator

The tile `rosc` is characterised on its schematic by six benches in `benches/`, all run by
`signoff run signoff/rosc.toml` at the corners of their rows. Each figure below names the run
that made it. The results of every row at every corner are in `doc/results.md`, and the
datasheet in `doc/rosc_datasheet.md`.

## How the benches step the tile

The codes, supply, power, start-up and Monte Carlo benches run the whole tile in one transient
each. A ramp with its reset costs several seconds of CPU, so each bench simulates only the ramps
that its figures need. The deck's control section stops the transient at each edge of `OUT`
that it needs (`stop when v(out)` past half of VDD), alters the sources of the code inputs, and
in the supply bench those of the state's bits, and resumes. A code or supply then changes at
the end of a reset, as the ramp starts, and a period measured right after the change reads as
one measured a period later. In a prototype run of the codes deck that held each code for three
ramps, the first period after each step and the period after it agreed within 0.3% at the
eleven bound corners and within 0.42% at the passive extremes, about the scatter of the period
itself under the bench's 1 ms steps. The control section stops the transient 20 us after the
last edge it needs, so a fast corner or a fast fault costs less than the slow ones.

Until commit 989c253 a counter of XSPICE digital models (`adc_bridge`, `d_dff`, `d_xor`,
`dac_bridge`) did this inside the circuit. Those models make ngspice set `trtol` to 1 for the
whole circuit, which holds the truncation error seven times tighter than its default, so the
benches now step from the control section (the cost section below gives the runs).

| bench | what the transient runs | ramps | figures |
|---|---|---|---|
| `codes` | the first ramp at code 7, then one full period of each code from 0 to 7 | 17 | `error_pct` (8), `step_pct` (7), and for the reset in the middle of each period `ramp_left_mv`, `reset_us`, `timer_us`, `delay_us`, `tail_headroom_v` |
| `supply` | the first ramp, then one ramp each of code 0 at 1.8 and 1.62 V, code 7 at 1.62, 1.8 and 1.98 V, and code 0 at 1.98 V | 7 | `shift_pct` (codes 0 and 7), and at 1.62 V `rail_v`, `follower_gate_v`, `tail_vds_v` |
| `power` | the first ramp at code 7, then one full period, at the row's two supplies | 3 | `idd_na`, `period_ms`, `disabled_na` |
| `startup` | EN rising from the operating point with EN low, up to `OUT`'s first rising edge | 1 | `first_edge_periods`, `first_edge_ms`, `out_early_v` |
| `mc` | the first ramp at code 7, then one ramp of code 0 and one of code 7 | 3 | `freq0_hz`, `freq7_hz` |

The supply and Monte Carlo benches read a rate from one ramp with its reset, as 1 / (2 T),
rather than from a whole period of `OUT`. The two ramps of a period run the same devices, and
the toggle that tells them apart does not enter the ramp, so the ramp carries every supply and
mismatch effect on the rate. In the supply bench the supply follows its level through 100 us of
RC, since a supply stepped in 1 us stalled ngspice's time step at the first step in a prototype
run. The supply's step ends within the reset and the first millisecond of the ramp that
follows, and its states run in an order in which the supply steps three times, because each
step costs as much CPU as a ramp or more.

The power bench lets the first ramp go by. The operating point with the ramp held at 0 V is
not the state a reset leaves, and an average taken from t = 0 read 116 nA at tt_27 and 1.8 V
in a prototype run, below the whole period after the first edge.

The start-up bench begins from the tile's operating point with `EN` low and VDD on, and `EN`
rises in 1 us. It divides the time of `OUT`'s first rising edge by code 7's nominal period,
1/23.8 Hz, rather than by a measured one, which would cost two more ramps. `out_early_v`, the
highest `OUT` reads in the first 10 us, shows that no early glitch is taken for the edge. Until
commit b7e13a5 the bench started every node at 0 V (`uic`). On that commit's CI run ngspice hung
at fs_60 between 60 and 100 us of such a start and made no iteration for the rest of sign-off's
30 minutes; with a print step of 1 ns instead of 1 ms it ran, but `OUT` then read 0.7 to 0.9 V
in the first 10 us, as every inverter of the tile started from 0 V with VDD already on, and at
four corners the glitch passed half of VDD. The operating point with `EN` low is the state a
user's `EN` rises from, and the restart study covers a rise of `EN` from every other state.

## EN low

The first run of the power bench read 936 nA with EN low at tt_27, more than with the tile
running. With the bias off, both copies of I_b that drove the first toggle's delay node were
off, and the node sat at about 0.69 V in the operating point, where its Schmitt trigger and the
standard cells after it conducted. A pfet gated by EN then held that node at VDD. The two-phase
toggle has no node that a copy of I_b drives, and `EN` low empties both of its nodes through
`CLEAR`. `STARTUP` floats while `EN` is low, since both the start-up branch and its load are
off, but it reaches only the gates of the timer's NAND, whose n device in series is then off
and whose p device in parallel is on, so no current flows through it whatever its level. The
disabled current is in `doc/results.md` (`disabled_na`).

## Results

The rows of these benches in the clean-clone CI run of commit a599a35, on the schematic.
`doc/results.md` has every corner.

| row | limit | worst figure | where | margin |
|---|---|---|---|---|
| `supply_shift` | at most 3% | 0.40% | ss_0 | 2.60% |
| `supply_current` | at most 500 nA | 160.3 nA | ff_60, 1.98 V | 340 nA |
| `mismatch_code0` | sigma/mean at most 0.03 | 0.0193 | 30 samples at tt_27 | 0.0107 |
| `mismatch_code7` | sigma/mean at most 0.03 | 0.0180 | 30 samples at tt_27 | 0.0120 |
| `startup` (stretch) | at most 1.5 periods | 0.77 periods | rc_high_27 | 0.73 periods |

From 1.8 to 1.98 V the running current rises by 4.3% at tt_27 but by 2.8% (fs_0) to 21.2% (sf_0)
over the bound corners in that run. The timer and the toggle's delay put slow edges on their
Schmitt triggers and on the standard cells after them, which conduct while those edges pass,
and the share of that current in a period depends on the time steps around the events: the
power deck at tt_27 and 1.8 V reads 123.8 to 127.6 nA as `chgtol` goes from its default to
1e-18 (part "Before and after" below, which names the runs). So a change of a few percent in `idd_na` is within
the bench's resolution. The largest figure, 160 nA, is 32% of the row's 500 nA.

## Hand checks

Each new bench is held at tt_27 by a cargo test in `crates/forge/tests/hand.rs`, tightly enough
that a factor of two or a swapped edge fails. The tests whose names begin with `signoff_run_`
read the run that `signoff run signoff/rosc.toml` made of the same bench at tt_27, from its log in
`build/signoff/rosc/spec`, rather than simulate it again. They are ignored by the plain
`cargo test` and run by `make hand-signoff` after sign-off, as `make test` does. A missing log, a
figure whose value is no number and a figure that the log lacks each fail; the tests
`a_garbled_figure_in_a_run_log_fails`, `a_missing_run_log_or_one_without_figures_fails` and
`a_figure_missing_from_a_run_log_fails` hold that on the logs in `tests/cases/signoff_runs`. The
Monte Carlo check keeps its own deck, since sign-off runs that bench with mismatch on. Every
test that runs a deck of its own runs it with the start-up lines of sign-off for sky130
(`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10`, `ngbehavior=hsa`), as sign-off does.

| test | holds |
|---|---|
| `signoff_run_codes_at_code_0_reads_the_hand_analysis_of_the_loop` | code 0's rate within 2% of the hand analysis, its timer within 0.7 to 1.4 times and its released charge within 0.7 to 1.4 times the hand figures (`doc/rosc_loop.md`) |
| `signoff_run_power_reads_the_bias_branches_and_the_comparator` | `idd_na` at code 7 within 10% of the `bias` bench's supply current at code 7 plus twice its I_b (the comparator's tail and gain load); the period within 3% of the hand analysis; `disabled_na` above 0 and below 1 nA |
| `signoff_run_supply_steps_the_supply_in_order_and_reads_its_shift` | the six supplies and codes in their order, the 1.8 V rates of codes 0 and 7 within 2% of the hand analysis, and `shift_pct` as computed from the printed rates |
| `signoff_run_startup_reads_the_first_edge_after_one_ramp_of_code_7` | the first edge later than one ramp of code 7 by hand and earlier than 1.4 ramps, and `out_early_v` below 10% of VDD |
| `mc_bench_without_mismatch_reads_codes_0_and_7_as_the_hand_analysis` | both rates within 2% of the hand analysis, on its own deck without mismatch |

## The resistor model's spurious solution

The kit writes the body of `res_xhigh_po` as a behavioural resistor of value
r (1.1228 - 0.1228 sqrt(1 + (1.304 |V| E)^2)), where E is about 0.8 / L for the lengths of the
tile, so the value turns negative at |V| = 6.97 / E: 1,088 V across a 124.31 um segment of R1
as it then was and 1,174 V across a 135.6 um segment of the threshold resistor or the rail's
filter. R1 is now twelve segments of 62.17 um, whose pole is at about 544 V. Past that
pole the body passes a current of about 0.8 mA from its lower end to its higher one, whatever
the voltage, so it pumps its two nodes apart. With the small capacitance of a tap, the
equations that ngspice solves at each time step then have a second root past the pole, at any
step, in which the string runs away. Nothing in silicon comes near it, and ngspice can accept
it, since its convergence test is relative to the node's own voltage.

Sample 247 of `make mc500` on commit 2e25e51 reached it. The deck of sample 1 that `signoff sim`
wrote on commit 6b068d5, with its seed set to 247, was run by ngspice with sign-off's start-up
file, once writing every node out and once through the probe of `doc/study/ramp_profile.py`,
which gives every attempt and its iterations; both runs took the same 7,966 iterations. At
53.5088 ms the ramp is about to pass V_th. The next attempt, a step of 3.3 us across the
crossing, took 50 Newton iterations and settled with R1's inner taps at hundreds of kilovolts.
The truncation test rejected it twice, but each retry starts from the solution it rejected, and
the third, 1.1 us long, was accepted: R1's taps at -557 V, +5.6e5 V and -2.8e5 V, E8 at
-2.4e5 V, `PBIAS` at -0.19 V, `NBIAS` at 1.73 V and V_th at 0.60 V. Sample 422, run the same
way, reached it in the threshold resistor, whose fifth tap stood at 7.2e9 V by the end of the
run and gave no edge of `OUT`.
Sample 429 did not: it lost its run to another failure, described in the next part.

Whether the comparator's event or `PBIAS`'s coupling to it threw that step could not be found by
changing one of them. 1 fF added on E8 moved the attempts from the first firing on (its attempt
at 20.30 ms took 85 iterations rather than 101), and the solver changed from KLU to Sparse let
sample 247 run while sample 422 then read 3.4 kHz. Every such change gives another run, so a
single run that passes shows nothing. What every
run shares is the root itself, so the benches remove it.

### The clamps and the check

`forge` writes `views/spice/xhigh_guard_rosc.spice` and two like it, one for each way a bench
instances the blocks. Each holds a behavioural clamp across every xhigh_po body of the tile,
named by the kit's inner nodes `x0.t1` and `x0.t2` of the segment, that passes 1 A per volt
beyond 20 V and nothing below it. The bodies of the tile carry at most tens of millivolts, so
the clamps pass no current in any run that stays out of the solution, and with them no body can
reach its pole. The loop benches, the psrr bench and the bias bench include them. They are
bench elements, never part of a block.

Every one of these benches also prints `largest_v`, the largest magnitude that `PBIAS`,
`NBIAS`, V_th, the rail's filter node and every inner tap of both strings reach in each of its
analyses, and fails its run with the message "the spurious solution of the xhigh_po resistor
model was reached" where that passes 5 V. The cargo tests in `crates/forge/tests/hand.rs` hold
the check and the clamps:

| test | what it runs | holds |
|---|---|---|
| `a_string_started_at_2000_v_without_the_clamps_voids_the_mc_run` | the mc bench without the clamps, with R1's second tap started at 2000 V by `.ic` | the message is printed and `largest_v` passes 1 kV (1.3e11 V) |
| `the_clamps_bring_a_string_started_at_2000_v_back_to_its_bias` | the same start with the clamps | no node passes the planted 2000 V, and code 0 runs within 2% of the hand analysis |
| `mc_bench_without_mismatch_reads_codes_0_and_7_as_the_hand_analysis` | the mc bench as it stands | no message, and `largest_v` between 1 and 1.8 V |

### A false edge of OUT from the toggle's Schmitt trigger

Sample 429 lost its run at its first firing, at 21.098 ms: `OUT` rose, fell and rose again
within 160 ns, so the bench read three edges where the tile made one. One accepted step of 124 ns
held the whole reset: the comparator firing, the timer, `GATE`, `SETB` and the toggle's state
node rising to 0.656 V. In it ngspice settled the Schmitt trigger that reads the state half
switched, its output at 0.49 V, though the state was still below the trigger's threshold, and
the steps after it pulled that output back high before the state crossed for real. No
continuous path does that, so it is a wrong root of the time step, as the string's was. The
step control let it through because it ignores any charge below `chgtol`, 1e-14 C by default,
while the logic nodes of the reset hold a few femtofarads and swing 2 to 9e-15 C. `[spice]
options` now sets `chgtol=1e-16`, so the control sees them. With it the three lost samples
oscillate, with or without the clamps for sample 247. A run of the 500 decks of the mc bench with the clamps and without
the new `chgtol` (sign-off's deck of sample 1 with only its seed changed, run by ngspice with
sign-off's start-up file) lost sample 429 alone.

### Before and after

Each column below is a set of `signoff sim signoff/rosc.toml` runs of the codes, supply and
power benches at tt_27, ss_0 and fs_60 and of the mc bench with 30 samples at tt_27: before, on
commit 6b068d5; with the clamps alone, on this change's benches with `chgtol` at its default;
and with both, on commit c4655fe. `doc/study/compare_runs.py` pairs the figures run by run. A
change of a figure named `*_pct`, a percentage of a rate, is given in points.

| bench | runs | clamps alone | clamps and `chgtol=1e-16` |
|---|---|---|---|
| codes, `error_pct` and `step_pct` | tt_27, ss_0, fs_60 | 0.151, 0.148 and 0.037 points at the most | 0.229, 0.254 and 0.157 points at the most |
| codes, `delay_us` and `ramp_left_mv` of each reset | the same | up to 28% | up to 75% (`delay_us` of one code at ss_0) |
| supply, `shift_pct` and `rate_hz` | the same | 0.292 points and 0.351% at the most (ss_0) | 0.329 points and 0.400% at the most (ss_0) |
| power, `idd_na` | the same at 1.8 and 1.98 V | +1.08% at the most (fs_60, 1.98 V) | -5.18% (ss_0, 1.98 V) to +0.99% |
| mc, each sample's rates | 30 samples | 0.36% at the most | 0.36% at the most |
| mc, sigma/mean at codes 0 and 7 | 30 samples | 0.01954 and 0.01842 before, 0.01946 and 0.01832 | 0.01934 and 0.01799 |

The figures move by more than the 0.1% that the change was to keep to. The clamps alone pass no
current in these runs, so they act only through the solver's rounding, yet they move codes 2 to
7 at tt_27 by up to 0.15 points. The tt_27 codes deck that `signoff sim` wrote
with the clamps and without `chgtol`, run by ngspice with sign-off's start-up file and `chgtol`
set in it to 1e-15, 1e-16 and 1e-17, moves its codes by up to 0.35 points from one run to
another. The power deck at tt_27 and 1.8 V reads 127.6 nA in the run with the clamps alone, and
123.8, 125.1 and 127.0 nA with `chgtol` at 1e-16 (the run on commit c4655fe) and at 1e-17 and
1e-18 (that run's deck with `chgtol` set by hand). The figures do not settle as the control tightens. So the loop
benches resolve a rate to about 0.3 points, the supply current to a few percent and the
comparator's delay to tens of percent, set by the steps at the events, and any change to a deck
moves a figure by that much. This is a listed miss: the 0.1% is not met by the clamps or by
`chgtol`, and no change of a deck can meet it until the events are resolved more finely.

## Repeatable runs

`make repeatability` (`doc/study/run_repeatability.sh`) writes the tt_27 codes deck and the
deck of Monte Carlo sample 1 with `signoff sim`, copies each eight times into folders of their
own, starts the eight copies of a deck at once under sign-off's start-up file, and compares
every figure they print, as printed. `doc/study/repeatability.py` fails on a missing deck, a
garbled figure or a run without figures, and its cases are in `tests/cases/repeatability`.

| deck | copies | figures each | agree to every printed digit |
|---|---|---|---|
| codes at tt_27 | 8 | 152 | yes |
| mc, sample 1 | 8 | 8 | yes |

That is the run of `make repeatability` on commit c4655fe, which took 5 minutes on eight cores.
A run's figures thus depend on its deck alone, which is why a change of a deck that should be
neutral, such as the clamps, shows as a change of its figures rather than as noise between
runs.

## Restarts from any state

`make restart` runs `doc/study/restart.sp` through `signoff sim doc/study/restart.toml`, a
configuration that adds the deck to `signoff/rosc.toml` as a bench of its own, so each run has
sign-off's models, options and start-up file. The tile runs at code 0. The twenty starts after
`EN` low run at the eleven bound corners and both passive extremes at 1.8 V and at ss_0 and
ff_60 with 1.62 and 1.98 V, and the 96 set states at tt_27, tt_0, tt_60 and ss_0, 724 runs in
all. The set states at the other nine corners, 864 runs of about 40 s of CPU each, were not run
for time, which leaves them open in `project:restart_after_en`. Starts 1 to 96 set every
combination of the loop's memories by `.ic` at the operating point, with `EN` high throughout:
the ramp at 0 V, at 0.43 V (V_th at tt_27) or at 1.0 V, `MASTER`, `STATE`, the timer's node,
the start hold's node and the comparator's output, each low or high. Starts 97 to 116 take
`EN` low for 1 us, 3 us, 30 us, 1 ms or 10 ms, once in a ramp (at 5 ms, from the ramp at
0.2 V) and once in a reset (3 us after a start with the ramp at 1.0 V), each with `OUT` low and
with `OUT` high. The deck prints the first four crossings of half of VDD by `OUT` after the
start or after `EN` returns, the comparator's first two firings a ramp apart, the end of the
start hold, and `V_th` there and at the end of the run.

`doc/study/restart_table.py` writes `doc/rosc_restart.md`. It takes the last interval between
the four edges as the run's steady half-period, and fails a run whose earlier intervals include
one shorter than 0.7 of it. A start after `EN` low also fails when its first edge does not end
the comparator's first firing after `EN` rises, when that edge comes earlier than 0.7 of the
steady half-period after `EN` rises, when the start hold does not end, or when `V_th` where it
ends is more than 2% from its value at the end of the run. A start from a set state is held to
the interval rule alone, since a state with the ramp at or past `V_th` fires at once and ends
the reset that is under way, as the loop would. A missing run or figure fails the table. Its
tests (`tests/cases/restart_table`, in `make rules-test`) hold a case just past each bound
either way, a corner named for the least figure in either order, a missing run and a garbled
figure.

Four of the runs run in `make test` on every landing, through `doc/study/run_restart_check.sh`
(`make restart-check`), with the table's check: at ss_0, `EN` low for 3 us and for 1 ms in the
first ramp, the two restarts that failed on commit c4655fe, and at ss_0 with 1.62 V, `EN` low for
1 us with `OUT` high, in a ramp and in a reset (design review finding 20).

On commit c4655fe, with the toggle of one state node and a delay node and no start hold, a 3 us
low pulse on `EN` at ss_0 gave a 138 us pulse of `OUT` 5.5 ms after `EN` returned, because the
bias core restarted for 5.5 ms, the comparator fired on a `V_th` still near 0 V, and the reset
outlasted the toggle's 100 us delay, so the toggle was written twice. `EN` low for 1 ms gave a
first edge 5.5 ms after `EN` returned. The two-phase toggle and the start hold
(`doc/rosc_loop.md`) remove both. In `make restart`'s runs on commit b7e13a5, every start
after `EN` low passes at every corner and supply: the first edge comes 1.085 to 1.651 steady
half-periods after `EN` rises, every later interval is at least 0.993 of the steady half-period,
and `V_th` where the hold ends is within 0.46% of its settled value (`doc/rosc_restart.md`). In
five of those runs the comparator's output, high when `EN` fell in a reset, stayed high through
`EN` low and fell about 0.1 ms after `EN` returned, with a partial rise as it released: its
disable pfet is weaker than the gain stage that its hysteresis holds on. `HOLD` kept phase 1
closed and `OUT` did not move, and the check counts no firing before the hold ends.

The 96 set states ran on commit 9aadcfc, whose logic row had the delay cell where commit b7e13a5
has a buffer, at tt_27, tt_0, tt_60 and ss_0. 380 pass. Four fail at tt_60, starts 41, 42, 49
and 50: the ramp at 0.43 V lies below that corner's `V_th` of 0.48 V, so no firing comes at
once, and `MASTER` differs from `STATE`. Phase 2 is open through the ramp, so `STATE` takes
`MASTER` at once and `OUT` changes, and the firing 3.7 ms later ends a pulse of 0.114 of the
half-period. In operation phase 2 keeps `STATE` equal to `MASTER` through every ramp, so only a
disturbance of `MASTER` in a ramp reaches this state, but a phase 2 that closes once `STATE` is
written would hold `OUT` until the next reset. That is a listed miss of the design
(`project:restart_after_en`), as are the set states at the other nine corners, which were not run
for time.

## Five hundred samples

`make mc500` on commit c4655fe ran all 500 samples at tt_27 in 36 minutes on eight cores (281
CPU-minutes), and `doc/study/mc_summary.py` wrote `doc/mc500.md`: sigma/mean of 0.0169 at code 0
and 0.0161 at code 7, against the row's 0.03, with the five slowest and fastest samples, their
seeds and a histogram of each rate. Samples 247, 422 and 429 oscillate in it, at 15.287, 15.038
and 15.202 Hz for code 0, and no sample's watched nodes pass 1.38 V. The summary now also reads
each sample's seed from its deck, and fails where a deck holds no seed or two.

## Cost of a ramp

`doc/study/ramp_profile.py` counts the Newton iterations of one run of a loop bench and splits
them by the events of each ramp. ngspice loads every device once per iteration, and a voltage
source whose value is `external` calls back into libngspice's host at each load, with the time
of the point being tried. The script adds such a source on a node of its own to the run.sp that
`signoff sim` writes, runs it through libngspice with the lines of sign-off's `.spiceinit`, and
takes every callback as one iteration. Calls at one time form one attempt at a time point; an
attempt followed by one at an earlier time was rejected, and one of 101 iterations failed to
converge, since ngspice tries at least 100 before it gives up a point, whatever `itl4` says. The
probe touches no node of the circuit: its total must equal ngspice's own `rusage` count, or the
script fails. It then reads the ramp, `V_th`, the comparator's output, the timer's `DONE` and
the toggle's `STATE` (the delay node `NEXT` on decks of the first toggle) at every accepted
point and sorts the attempts into windows, and counts the attempts of each firing from the
previous firing's done window to the end of its own.

| window | from | to |
|---|---|---|
| approach | 50 us before the ramp passes `V_th` | the comparator's firing |
| fire | the firing | 0.5 us before the comparator falls again |
| release | there | 0.5 us before the timer ends the reset |
| done | there | 20 us after the end of the reset |
| toggle | 50 us before the toggle's node changes | 50 us after |
| ramp | every other time | |

`make ramp-profile` (`doc/study/run_ramp_profile.sh`) runs the codes bench at tt_27 as sign-off
runs it and prints the table. On commit b3481d5 it reads:

| window | attempts | accepted | failed | iterations | share | a ramp |
|---|---|---|---|---|---|---|
| operating point | 1 | 1 | 0 | 55 | 0.1% | 3 |
| approach | 606 | 487 | 79 | 14,118 | 19.6% | 830 |
| fire | 3,471 | 2,448 | 119 | 30,898 | 42.9% | 1,818 |
| release | 464 | 318 | 15 | 3,860 | 5.4% | 227 |
| done | 701 | 502 | 38 | 7,334 | 10.2% | 431 |
| next | 600 | 408 | 37 | 7,201 | 10.0% | 424 |
| ramp | 978 | 825 | 45 | 8,518 | 11.8% | 501 |
| all | 6,821 | 4,989 | 333 | 71,984 | 100% | 4,234 |

The 17 ramps of the run take 71,929 transient iterations, as ngspice counts them too. The 333
failed attempts cost 33,633 iterations, 47% of the run; the 1,498 attempts that converged and
were rejected for their truncation error cost another 14,600, and the 4,989 accepted points
23,743. The quiet part of a ramp costs almost nothing: a run of the same deck to 15 ms, inside
the first ramp, takes 72 iterations for 26 points. Every failure lies within a millisecond of a
firing; the 45 of the ramp window come in the millisecond before the crossing, as the
comparator's first stage starts to move. Ahead of an event, ngspice runs in steps of 0.1 to
1 ms. When a node switches inside a step, Newton's method does not converge in 100
iterations, the step is cut by eight, and so on until it is near the 10 to 100 ps in which a
Schmitt trigger or a kit cell switches. A reset holds about eight such
edges in sequence (the comparator's Schmitt trigger, the timer's discharge and trigger, `DONE`,
`GATE`, `SETB` or `CLEAR`, the toggle's state and `OUT`, and at every second reset the code and
the decoder), and four trips of a Schmitt trigger on a slow input: the comparator's output in
the approach and again as it releases, the timer's node as it refills, and the toggle's delay
node. Each such trip costs three to six failed attempts. The bench's XSPICE counter also sets
ngspice's `trtol` to 1 for the whole circuit (its log says "Reducing trtol to 1 for xspice 'A'
devices"), so the truncation error is held seven times tighter than ngspice's default.

The target is a third of the baseline, 24,000 iterations or fewer. It is not met: the accepted
points alone cost 23,743. The attempts below were each run on the tt_27 codes deck of commit
2954a24, with sign-off's start-up file, and counted by the probe or by `rusage`. None of them is
in the design.

| attempt | iterations | what moved | why it fell short |
|---|---|---|---|
| baseline | 71,929 | | |
| `itl4` of 5, 20 or 40 | 71,929 | nothing | ngspice tries 100 iterations before it rejects a point whatever `itl4` is |
| `trtol` of 1, 14 or 50 | 71,929 | nothing | the bench's XSPICE devices set it to 1 |
| `set xtrtol=7` | 57,641 | code 4 by 0.32% of its rate | past the 0.3% allowed |
| `set xtrtol=7` and steps of at most 100 us | 56,058 | codes by 0.22% at most at tt_27, ss_0 and fs_60; code 0's timer 3.79 us against 7.42 us and its ramp left +0.001 mV against -0.668 mV; `idd_na` up to 4.7% (fs_60, 1.98 V); `shift_pct` by 0.39 points (tt_27); one Monte Carlo sample by 0.36% | the rates hold but the events do not: the timer ends code 0's middle reset after 3.79 us, and in a run of the toggle prototype below under the same setting the timer's Schmitt trigger switched with its input at 0.60 V, far below its threshold; why was not examined |
| `chgtol` of 1e-13 or 1e-12 | 63,962 or 53,042 | code 2 by 0.41 or 1.2 points | past the 0.3% allowed |
| `reltol` of 1e-4, `maxord` of 1, KLU off | 107,603, 149,164, 78,415 | | more iterations |
| trapezoidal integration | 65,069 | codes by 0.05 points at most | the loop note keeps Gear for the hysteresis and the held nodes; 10% is far from a third |
| steps of at most 100 us | 75,688 | | every quiet millisecond costs points and the failures stay |
| the comparator's hysteresis switched by the inverse of its output rather than by its gain stage, so the approach is not regenerative | 71,880 | code 3 by 0.17 points | the approach fell from 830 to 477 iterations a ramp and the fire and release windows rose by as much |
| the toggle's next value sampled by `GATE` on a node of its own, with no delay node or its Schmitt trigger | 53,627 | codes 6 and 7 read -100% | the transient stopped after 14 firings rather than 17, so the bench's counter saw more edges of `OUT` than `OUT` made full swings; a short pulse on `OUT` as `NEXT` changes at `GATE`'s fall is the likely cause, which was not examined; with the hysteresis change above it ran all codes at 62,905 (within 0.07 points), but a cause not found is not a fix |
| an 80 fF MOS load on every Schmitt trigger's output, their feedback devices or their input devices at L 2, about 9 fF of MOS gate on `GATE`, `SETB`, `CLEAR` and `DONE`, or code edges of 1 ns | 69,874 to 84,159 | code 0 by 6.4 points with the gate loads | none gains more than 3%, within the spread of the count itself |

The table below sets the option attempt with the lowest count that kept every rate beside the
baseline: `set xtrtol=7` with steps of at most 100 us, put into the codes, supply, power and
Monte Carlo decks. Both columns come from `signoff sim signoff/rosc.toml codes supply power` at
each corner and `signoff sim signoff/rosc.toml mc --samples 30` at tt_27, before on commit
2954a24 and after on the same commit with the option, all with sign-off's start-up file. The
rates move by 0.22% of their value at the most, within the 0.3% allowed, but `shift_pct` moves
by 0.39 points at tt_27, `idd_na` by 4.7% at fs_60 and 1.98 V and sigma/mean by 1.2% of its
value, and one Monte Carlo sample's rate by 0.36%. The supply current and the supply shift are
therefore not settled to that accuracy by the step control of either run; that was not
examined further.

| figure | tt_27 before | tt_27 after | ss_0 before | ss_0 after | fs_60 before | fs_60 after |
|---|---|---|---|---|---|---|
| `error_pct` code 0 | 0.555 | 0.539 | 0.281 | 0.097 | 1.825 | 1.799 |
| `error_pct` code 1 | 0.291 | 0.333 | -0.061 | -0.035 | 1.564 | 1.544 |
| `error_pct` code 2 | -0.376 | -0.357 | -0.824 | -0.771 | 0.906 | 0.908 |
| `error_pct` code 3 | 1.341 | 1.316 | 0.874 | 0.835 | 2.610 | 2.606 |
| `error_pct` code 4 | -0.045 | -0.039 | -0.360 | -0.506 | 1.240 | 1.231 |
| `error_pct` code 5 | 0.676 | 0.660 | 0.211 | 0.185 | 1.958 | 1.942 |
| `error_pct` code 6 | 0.928 | 0.924 | 0.453 | 0.410 | 2.226 | 2.195 |
| `error_pct` code 7 | 0.756 | 0.722 | 0.482 | 0.261 | 2.045 | 2.088 |
| `step_pct` codes 0 to 1 | 6.236 | 6.297 | 6.151 | 6.376 | 6.242 | 6.248 |
| `step_pct` codes 1 to 2 | 5.807 | 5.783 | 5.702 | 5.730 | 5.825 | 5.848 |
| `step_pct` codes 2 to 3 | 8.351 | 8.304 | 8.340 | 8.240 | 8.313 | 8.308 |
| `step_pct` codes 3 to 4 | 5.058 | 5.091 | 5.212 | 5.099 | 5.093 | 5.087 |
| `step_pct` codes 4 to 5 | 7.284 | 7.259 | 7.126 | 7.256 | 7.271 | 7.264 |
| `step_pct` codes 5 to 6 | 6.782 | 6.795 | 6.772 | 6.754 | 6.795 | 6.780 |
| `step_pct` codes 6 to 7 | 6.334 | 6.302 | 6.545 | 6.357 | 6.327 | 6.403 |
| `shift_pct` code 0 | 0.044 | 0.285 | 0.335 | 0.158 | 0.157 | 0.039 |
| `shift_pct` code 7 | 0.012 | 0.397 | 0.347 | 0.106 | 0.076 | 0.005 |
| `idd_na` at 1.8 V | 127.6 | 129.6 | 110.1 | 107.1 | 142.0 | 140.6 |
| `idd_na` at 1.98 V | 128.0 | 129.9 | 128.4 | 126.5 | 156.8 | 164.1 |
| `freq0_hz` sigma/mean, 30 samples | 0.01954 | 0.01935 | | | | |
| `freq7_hz` sigma/mean, 30 samples | 0.01842 | 0.01819 | | | | |

Two runs that change the circuit more than a design could show where the cost is not. With
`rosc_core` replaced by ideal sources the run takes 72,643 iterations, though it loads in 25 s
rather than 62 s; the core costs device evaluations but not iterations. With every Schmitt
trigger a plain inverter and no hysteresis it takes 60,023, of which 27,019 in 3,956 attempts
fall in the 5 us before each firing. Small changes of the deck move the count by up to 11%: one
`stop` and `resume` at 100 ms, inside a quiet ramp, took 79,870.

A cut to a third needs a reset whose edges fall in fewer clusters and whose regenerative
elements never see a slow input, with a toggle that needs no delay node and makes no extra
edge on `OUT`.

### The redesigned reset and toggle

The budget for the codes run at tt_27 is 24,000 Newton iterations, about 1,400 a ramp. The
profiles below are of `make ramp-profile`, the codes bench at tt_27 as sign-off runs it with its
start-up file: before, on commit 989c253, with the toggle's delay node and the XSPICE counter
(the toggle window is 50 us about `NEXT`); after, on commit 9ca3d9d, with the two-phase toggle,
the start hold and the codes stepped from the control section (the toggle window is 50 us about
`STATE`, whose change falls in the done window).

| window | before: failed | before: iterations | before: a ramp | after: failed | after: iterations | after: a ramp |
|---|---|---|---|---|---|---|
| operating point | 0 | 55 | 3 | 0 | 58 | 3 |
| approach | 59 | 12,522 | 737 | 31 | 6,206 | 345 |
| fire | 150 | 56,531 | 3,325 | 22 | 5,536 | 308 |
| release | 16 | 6,158 | 362 | 29 | 5,785 | 321 |
| done | 24 | 6,953 | 409 | 16 | 4,234 | 235 |
| toggle | 30 | 7,583 | 446 | 86 | 17,896 | 994 |
| ramp | 46 | 8,604 | 506 | 47 | 7,448 | 414 |
| all | 325 | 98,351 | 5,789 | 231 | 47,105 | 2,620 |

After the redesign the script finds 18 firings where the bench makes 17 ramps: at 378.28 ms the
comparator's output rose to 0.92 V, fell back to 0.44 V and rose again 0.4 us later. The ramp
crossed `V_th` with 3.3 mV of overdrive, the timer and the switch acted while the comparator's
output was half way up, the ramp fell 40 mV in 20 ns, and the comparator's first stage turned
back before its hysteresis took hold. The toggle wrote once all the same, since phase 1 only
repeats the same write, but the comparator's output is a runt for 0.4 us there; this is a listed
weakness of the comparator for the issue that draws it. Per firing, with firing 15 being that
runt (0 iterations of its own):

| firing | before | after |
|---|---|---|
| 1 | 6,270 | 3,588 |
| 2 | 5,323 | 2,554 |
| 3 | 5,394 | 2,393 |
| 4 | 5,171 | 2,958 |
| 5 | 6,500 | 2,745 |
| 6 | 3,001 | 3,181 |
| 7 | 6,225 | 2,439 |
| 8 | 4,952 | 1,999 |
| 9 | 8,124 | 1,597 |
| 10 | 5,004 | 2,514 |
| 11 | 5,935 | 2,708 |
| 12 | 5,152 | 2,137 |
| 13 | 7,425 | 4,564 |
| 14 | 5,391 | 3,873 |
| 15 | 6,473 | 0 |
| 16 | 5,297 | 2,587 |
| 17 | 6,512 | 2,242 |
| 18 | | 2,721 |

Each attempt below ran the tt_27 codes deck as sign-off wrote it, with its start-up file, and
was counted by ngspice's `rusage` or the probe. "Moved" compares the rates with the first row,
which has the redesigned tile and the XSPICE counter.

| attempt | iterations | what moved | kept |
|---|---|---|---|
| the redesigned reset and toggle, with the XSPICE counter (commit 9ca3d9d's tile, first form of the start hold) | 82,519 | | |
| the same with `set xtrtol=7`, which lets the circuit keep `trtol` at 7 beside the XSPICE devices | 55,918 | code 0 by 0.26 points, the others by 0.09 at most | no: the counter was dropped instead |
| the counter replaced by the control section, which stops at each rising edge of `OUT` and alters the code sources, so `trtol` stays at its default of 7 | 52,448 | code 0 by 0.13 points, code 4 by 0.09, the others by 0.03 at most | yes, in the codes, supply, power, start-up and Monte Carlo benches |
| the same with the code steps through 1 MOhm and 0.1 pF, a 100 ns edge like the counter's | 55,487 | the script found 18 firings | no |
| the same with `chgtol` at its default of 1e-14 | 42,348 | code 4 by 0.18 points, the others by 0.05 at most | no: `chgtol=1e-16` keeps the step control seeing the logic nodes (finding 16), and going back to the default needs the restart study and the 500 samples run again |
| the final tile (start hold of I_b / 64 read by inverters, delay cell on phase 2) with the control section's steps | 47,105 | | this is the design |

The budget is not met: 47,105 iterations, 2,620 a ramp against 1,400. The final tile, with the
buffer in phase 2's return, took 53,104 by ngspice's count on the codes deck of commit afa3aac at
tt_27, the count's own spread between small changes of a deck being about 10%. The failed attempts fell
from 325 to 231, and the fire window from 3,325 iterations a ramp to 308, since the reset no
longer holds the delay node's slow trip and the bench's `trtol` is no longer 1. What remains
is spread over the ramp's events: the comparator's approach and release (the regenerative trips
on slow inputs that the architecture keeps), the timer's refill into its Schmitt trigger, and
994 iterations a ramp, 38% of the run, in the 30 us after the done window. The bench steps the
code at the rising edge of `OUT` at the end of every second reset, and the charge array's
enables and cascode gates settle in that time; how the 994 split between that settling and the
rest was not examined. `project:ramp_cost` keeps the figure, and the comparator's and the
timer's trips are left for the issue that draws the loop's blocks.

### Rows before and after

The rows' worst figures at tt_27, ss_0 and fs_60, before from the clean-clone CI run of commit
3e03f42 (the first toggle, XSPICE counters) and after from the clean-clone CI run of commit
afa3aac (`doc/results.md`). Each cell is the figure nearest the row's limit at that corner.

| row | unit | tt_27 before | tt_27 after | ss_0 before | ss_0 after | fs_60 before | fs_60 after |
|---|---|---|---|---|---|---|---|
| `code_error` | % | 1.324 | 1.351 | 0.8708 | 1.093 | 2.754 | 2.671 |
| `code_step` | % | 5.074 | 5.305 | 5.19 | 4.869 | 5.254 | 5.05 |
| `supply_shift` | % | 0.04395 | 0.2321 | 0.1478 | 0.3051 | 0.0731 | 0.1568 |
| `supply_current` | nA | 128.1 | 121.2 | 121.6 | 105.9 | 151.2 | 135.8 |
| `startup` | periods | 0.611 | 0.5906 | 0.7582 | 0.7553 | 0.5652 | 0.5791 |
| `mismatch_code0` |  | 0.01761 | 0.01732 |   |   |   |   |
| `mismatch_code7` |  | 0.01735 | 0.01736 |   |   |   |   |

Every row stays met at every bound corner. The rates move by 0.32 points at the most (code_step
at ss_0), about the 0.3 points to which `project:run_resolution` puts the benches' resolution,
and the supply shift by up to 0.19 points, which that row holds only to a few tenths. The supply
current falls by 7 to 16 nA; which branch of the first loop drew it was not examined. The
Monte Carlo spread is unchanged within 0.0003.

## Cost and the CI budget

Sign-off runs each bench at the corners of its rows, and the runs of one bench side by side.
The table counts the ramps, each with its reset, that one `signoff run signoff/rosc.toml`
simulates, beside the design's budget.

| bench | runs | ramps a run | ramps | budget |
|---|---|---|---|---|
| `codes` | 13 corners (the stretch rows add the two passive extremes) | 17 | 221 | 234 |
| `supply` | 11 corners | 7 | 77 | 145 |
| `power` | 11 corners at 1.8 and 1.98 V | 3 | 66 | 48 |
| `startup` | 13 corners | 1 | 13 | 35 with the ripple bench |
| `mc` | 30 samples at tt_27 | 3 | 90 | 132 |
| faults on `code_error_tt` | 2, one after the other | 17 | 34 | 54 |
| all | | | 501 | 648 |

Four figures were cut from what the design first asked, to keep CI within 60 minutes on two
cores. The supply and Monte Carlo benches read one ramp of each code and supply rather than a
whole period of `OUT`, the power bench averages over one whole period rather than two, and the
start-up bench counts in nominal periods of code 7 rather than in a measured one. A first
clean-clone run with whole periods in the supply and Monte Carlo benches, held to two cores
while the other six carried a second CI and a Monte Carlo run, was stopped after 52 minutes
with the power, start-up and Monte Carlo benches and the faults still to run; how much the
load on the other cores slowed it was not measured. None of the cuts changes what a row judges: a
ramp carries the rate's dependence on supply and mismatch, a period's average current is the
average over any number of whole periods, and the measured period at code 7 lies within 3% of
nominal at the bound corners.

On a clean clone of commit 2e25e51, `.ci/run` took 3383 s for `make test` held to two cores
(`taskset -c 0,1`) with the rest of the machine idle, against CI's 60 minutes: the hand tests
743 s, the oscillator's rows 2074 s and its faults 174 s.

The hand checks of the codes, supply, power and start-up benches now read sign-off's runs
rather than simulate the same benches again. Clean clones of commit b3481d5 ran `.ci/run` with
an empty HOME, once on all eight cores and once held to two with the other six idle:

| part of `make test` | 8 cores, b3481d5 | 2 cores, b3481d5 | 2 cores, 2e25e51 |
|---|---|---|---|
| hand tests with decks of their own (`cargo test`) | 80 s | 247 s | 743 s |
| the oscillator's rows (`spec` of `signoff/rosc.toml`) | 324 s | 1088 s | 2074 s |
| its faults | 83 s | 103 s | 174 s |
| hand checks that read sign-off's runs (`make hand-signoff`) | 6 s | 5 s | |
| `make test` | 562 s | 1580 s | 3383 s |

`make test` held to two cores is within 30 minutes on this machine, with 220 s to spare. The
rows ran the same decks as in the run of 2e25e51, and took 1088 s against 2074 s, so this
machine runs them about 1.9 times as fast; the iterations above do not depend on the machine,
and a machine as slow as that of the earlier run would take about 3,000 s. The hand tests' cut
is a third on either.

The runs of each bench in the eight-core run, timed from the deck written to the log last
written in each run's folder, show where the rows' time goes. Each run holds one ngspice on one
core, so on two cores a bench takes about half its CPU time of the wall.

| bench | runs | ramps | CPU | share of 60 minutes on two cores |
|---|---|---|---|---|
| `codes` | 13 | 221 | 1020 s | 14% |
| `mc` | 30 | 90 | 460 s | 6% |
| `supply` | 11 | 77 | 439 s | 6% |
| `power` | 22 | 66 | 247 s | 3% |
| `startup` | 13 | 13 | 76 s | 1% |
| `psrr` | 13 | | 18 s | 0.3% |
| faults on `code_error_tt` and `psrr` | 3 | 34 | | 3% (103 s of wall) |

The clamps, the check and `chgtol=1e-16` raised the cost of the codes run at tt_27 from 71,929
to 96,468 Newton iterations (`make ramp-profile` on commit c4655fe). Clean clones of the
following commits ran `.ci/run` with an empty HOME:

| part of `make test` | 8 cores, a599a35 | 2 cores, d7ccaae | 8 cores, 3e03f42 | 2 cores, aa05a20 |
|---|---|---|---|---|
| hand tests with decks of their own (`cargo test`) | 79 s | 286 s | 82 s | 335 s |
| the oscillator's rows (`spec` of `signoff/rosc.toml`) | 537 s | 1431 s | 535 s | 1643 s |
| its faults | 140 s | 140 s | 118 s | 153 s |
| hand checks that read sign-off's runs (`make hand-signoff`) | 7 s | 6 s | 11 s | 12 s |
| `make test` | 831 s | 2015 s | 825 s | 2311 s |

Commit d7ccaae differs from a599a35 only in study scripts and documents, so both ran the same
decks, and so do 3e03f42 and aa05a20. The later two lay out the bias core and the threshold,
which the psrr rows run extracted, add the floorplan's sign-off, and draw R1 as twelve segments,
so the loop benches clamp and watch 25 resistor bodies rather than 19. Held to two cores,
`make test` now takes 39 minutes, past the 30 minutes aimed at for the schematic and within
CI's 60.

A ramp with its reset costs about 4.8 s of CPU on the schematic, measured before `chgtol` was
set. The extracted tile has not been run. Its parasitics add nodes and capacitance to every event; if a ramp then costs twice as
much, the rows and faults would take about 2,400 s on two cores of this machine and `make test`
about 2,800 s, within the 60 minutes but not within 30. That estimate is no measurement; the cost of
a ramp on the extracted tile is to be measured on the tile's first skeleton with
`make ramp-profile`.

After the redesign, a clean clone of commit afa3aac ran `.ci/run` held to two cores
(`taskset -c 0,1`) in 2855 s of `make test`, with the other cores idle but for two runs of the
codes deck for four minutes near its end: the hand tests 390 s of cargo's own, the oscillator's
rows 1957 s and its faults 157 s, and the four restarts of `make restart-check` the rest. That is
past the 25 minutes asked for the schematic and the 2311 s of commit aa05a20, though within CI's
60 minutes. Iterations do not measure CPU here: the codes deck of that commit at tt_27, run
alone on one core, took 106 s of CPU for 53,104 iterations stepped from its control section,
and 218 s for 84,096 with the XSPICE counter in its place. Why the rows took longer than on
commit aa05a20 was not examined; `project:ramp_cost` carries the figure. On eight cores a clean
clone of commit b8fafd1 took 1295 s of `make test`, the rows 770 s and the faults 125 s, against
825 s, 535 s and 118 s on commit 3e03f42.
