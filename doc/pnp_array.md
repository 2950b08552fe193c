# PNP array

`pnp_array` is the 1:8 array of the PTAT bias core, drawn by the library's PNP array primitive.
Nine sky130_fd_pr__pnp_05v5_W3p40L3p40 devices stand in a 3 x 3 grid at the kit device's pitch
of 6.70 um, the single device in the centre and the eight others around it, so both groups
share one centroid. Each device has a p+ emitter of 3.40 um square (11.56 um2), an n-tap base
ring 0.345 um from it and 0.36 um wide, and a 5.17 um square n-well, the size the model's
capacitances assume. One PNPID marker covers the array. The p-tap strips between the wells are
shared and join an outer p-tap ring of the same width, which is the collector.

| port | pin | use |
|---|---|---|
| `E1` | met2, top edge | the centre emitter |
| `E8` | met2, bus at the bottom | the eight outer emitters |
| `B` | met1, left edge | every base |
| `C` | met1, right side of the outer ring | the collector, the substrate tie |

In the bias core `B` and `C` both go to VSS. The array is 21.62 by 21.62 um.

## No dummy ring

Every emitter has the same base ring, the same well and 1.27 um of p-tap on all four sides,
because the outer ring is as wide as the strips between wells. The outer devices therefore
differ from the centre one only beyond their own collector, and the model has no term that a
dummy would change. A dummy ring would take the array from 467 um2 to 1,226 um2, the generator's bounding box with
`dummy_ring = true` at commit 110ca07. The primitive
still draws one when asked (`dummy_ring = true`, sixteen devices with all terminals on `C`), but
that variant is not part of `signoff/prims.toml`.

## Bench

`benches/pnp.sp` drives `E1` and `E8` with 10 nA each, the plan's branch current at 27 C, with
base and collector at 0 V. It prints `dvbe_mv` and `dvbe_error_pct`, the error against kT/q ln 8
at the simulation's temperature, and the same pair of figures at 100 nA a branch.

The error is not zero at 10 nA. The eight devices run at an eighth of the centre's current
density, where the recombination base current takes a larger share of the emitter current, and
the model's reverse Early voltage (4.3 V) adds a little. A test in `crates/forge/tests/hand.rs`
solves each device's VBE from the model's own Gummel-Poon equations at tt and 27 C, and holds
the simulated 55.174 mV to that hand figure (55.173 mV) within 0.5%. Against plain kT/q ln 8
(53.79 mV) the simulation reads 2.58% high, so a comparison with kT/q ln 8 within 2% at this
current would fail. At 100 nA a branch it reads 1.52% high.

## Results

From the extracted netlist, in `signoff run signoff/prims.toml` in `.ci/run` on a clean clone of commit 626b2f6.

| corner | `dvbe_mv` | `dvbe_error_pct` (row `pnp_dvbe`, within 3%) | `dvbe_100n_error_pct` |
|---|---|---|---|
| tt_27 | 55.174 | 2.583 | 1.524 |
| ss_0 | 50.347 | 2.860 | 1.590 |
| ff_60 | 61.094 | 2.339 | 1.468 |
| sf_27 | 55.106 | 2.458 | 1.443 |
| fs_27 | 55.200 | 2.631 | 1.550 |

The row is met at every corner, with the least margin at ss_0 (0.14%). The error enters the bias
current `I_b` = dVBE / R1, which cancels out of the frequency, so it costs supply current and
threshold voltage but not rate. A higher branch current cuts it, to 1.52% at 100 nA a branch at tt_27 in the same run,
for more supply current.
