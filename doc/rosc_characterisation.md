# Characterisation of the oscillator

The tile `rosc` is characterised on its schematic by six benches in `benches/`, all run by
`signoff run signoff/rosc.toml` at the corners of their rows. Each figure below names the run
that made it. The results of every row at every corner are in `doc/results.md`, and the
datasheet in `doc/rosc_datasheet.md`.

## How the benches step the tile

The codes, supply, power, start-up and Monte Carlo benches run the whole tile in one transient
each. A ramp with its reset costs several seconds of CPU, so each bench simulates only the ramps
that its figures need. A bench-side counter, made of the XSPICE digital models that ngspice
carries (`adc_bridge`, `d_dff`, `d_xor`, `dac_bridge`), counts the edges of `OUT` and sets the
code inputs, and in the supply bench the supply, for what follows. A code or supply then changes
during a reset, while the switch holds the ramp at VSS, and a period measured right after the
change reads as one measured a period later. In a prototype run of the codes deck that held each
code for three ramps, the first period after each step and the period after it agreed within
0.3% at the eleven bound corners and within 0.42% at the passive extremes, about the scatter of
the period itself under the bench's 1 ms steps. The counter then stops the transient 20 us after
the last edge it needs, so a fast corner or a fast fault costs less than the slow ones.

| bench | what the transient runs | ramps | figures |
|---|---|---|---|
| `codes` | the first ramp at code 7, then one full period of each code from 0 to 7 | 17 | `error_pct` (8), `step_pct` (7), and for the reset in the middle of each period `ramp_left_mv`, `reset_us`, `timer_us`, `delay_us`, `tail_headroom_v` |
| `supply` | the first ramp, then one ramp each of code 0 at 1.8 and 1.62 V, code 7 at 1.62, 1.8 and 1.98 V, and code 0 at 1.98 V | 7 | `shift_pct` (codes 0 and 7), and at 1.62 V `rail_v`, `follower_gate_v`, `tail_vds_v` |
| `power` | the first ramp at code 7, then one full period, at the row's two supplies | 3 | `idd_na`, `period_ms`, `disabled_na` |
| `startup` | EN rising on a tile whose nodes all start at 0 V, up to `OUT`'s first rising edge | 1 | `first_edge_periods`, `first_edge_ms`, `out_early_v` |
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

The start-up bench begins from every node at 0 V (`uic`) with VDD on and EN rising in 1 us. It
divides the time of `OUT`'s first rising edge by code 7's nominal period, 1/23.8 Hz, rather than
by a measured one, which would cost two more ramps. `out_early_v`, the highest `OUT` reads in
the first 10 us while the discharged logic settles, shows that no early glitch is taken for the
edge.

## EN low

The first run of the power bench read 936 nA with EN low at tt_27, more than with the tile
running. With the bias off, both copies of I_b that drive the toggle's delay node were off, and
the node sat at about 0.69 V in the operating point, where its Schmitt trigger and the standard
cells after it conduct. A pfet W 0.5 L 0.5 gated by EN now holds the node at VDD while EN is
low, the level that the cleared state gives it, and the toggle has an `EN` port for it. With it
the disabled current reads 0.04 to 0.30 nA over the corners at 1.8 and 1.98 V (the clean-clone
CI run of commit 2e25e51 held to two cores).

## Results

The rows of these benches in the clean-clone CI run of commit 2e25e51 held to two cores, on the
schematic. `doc/results.md` has every corner.

| row | limit | worst figure | where | margin |
|---|---|---|---|---|
| `supply_shift` | at most 3% | 0.41% | ff_0 | 2.59% |
| `supply_current` | at most 500 nA | 164.1 nA | ff_60, 1.98 V | 336 nA |
| `mismatch_code0` | sigma/mean at most 0.03 | 0.0195 | 30 samples at tt_27 | 0.0105 |
| `mismatch_code7` | sigma/mean at most 0.03 | 0.0184 | 30 samples at tt_27 | 0.0116 |
| `startup` (stretch) | at most 1.5 periods | 0.77 periods | rc_high_27 | 0.73 periods |

From 1.8 to 1.98 V the running current rises by 0.3% at tt_27 but by up to 22.1% (fs_0) over the
bound corners. Why it moves so unevenly was not examined. The timer and the toggle's delay put
slow edges on their Schmitt triggers and on the standard cells after them, which conduct while
those edges pass, and the share of that current in a period may depend on the time steps around
the events. The largest figure, 164 nA, is 33% of the row's 500 nA.

## Hand checks

Each new bench is held at tt_27 by a cargo test in `crates/forge/tests/hand.rs`, tightly enough
that a factor of two or a swapped edge fails.

| test | holds |
|---|---|
| `power_bench_reads_the_bias_branches_and_the_comparator` | `idd_na` at code 7 within 10% of the `bias` bench's supply current at code 7 plus twice its I_b (the comparator's tail and gain load); the period within 3% of the hand analysis; `disabled_na` above 0 and below 1 nA |
| `supply_bench_steps_the_supply_in_order_and_reads_its_shift` | the six supplies and codes in their order, the 1.8 V rates of codes 0 and 7 within 2% of the hand analysis, and `shift_pct` as computed from the printed rates |
| `startup_bench_reads_the_first_edge_after_one_ramp_of_code_7` | the first edge later than one ramp of code 7 by hand and earlier than 1.4 ramps, and `out_early_v` below 10% of VDD |
| `mc_bench_without_mismatch_reads_codes_0_and_7_as_the_hand_analysis` | both rates within 2% of the hand analysis |

## A spurious solution in the threshold resistor

In one prototype run of the supply bench at tt_27, `V_th` read -6673 V at the comparator's
crossing, and the tile stayed in reset from then on while the toggle rang. The kit writes the
res_xhigh_po body as r (1.1228 - 0.1228 sqrt(1 + (1.304 |V| / L)^2)) with L the body's length in
um, which turns negative beyond about 940 V across a 135.6 um segment, so the string has an
equilibrium at hundreds of volts that a wild Newton iteration can land in. Runs of the same
deck failed at different times, and one stopped at 70 ms ran clean, as ngspice's runs here are
not always repeatable. The two runs of the
codes bench at rc_high_27 that read -100% in earlier CI runs (`doc/rosc_loop.md`) may be the
same failure; that was not examined. A run that lands there reads a code at -100% or misses a
figure, so it fails its row and is never read as a pass. This is a listed miss: the benches
cannot keep ngspice out of that solution, and CI can fail on it by chance.

## Five hundred samples

`make mc500` ran on commit 2e25e51 (`signoff sim signoff/rosc.toml mc --corner tt_27 --samples
500`, all eight cores). In samples 247, 422 and 429 the bench read -1 Hz for a code: in sample
247 the loop stopped after its first reset and ran no second ramp. Sign-off then gave no figure
for the 500, and `doc/study/mc_summary.py` refuses a run with a missing sample, so there is no
report yet. Whether these samples meet the spurious solution above or a mismatch that stops the
loop was not examined. It is a listed miss and stays open in `signoff/pending`
(`project:mc500`); a loop that can stop for 0.6% of parts would matter far more than the rate's
spread.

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
743 s, the oscillator's rows 2074 s and its faults 174 s. That leaves about three minutes, so
the next bench must come with a cut of its own.
