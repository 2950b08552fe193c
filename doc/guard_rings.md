# Guard rings

## Design

The oscillator keeps substrate noise from its logic row away from the two nodes that set its
rate: `ramp` on the timing capacitor and the comparator's inputs. The plan puts a p-tap ring
around the timing capacitor and around the comparator, and a deep-n-well ring around the
comparator. Both rings are primitives in `crates/prims/src/guard.rs`, drawn around any
rectangle that is given to them, which they leave free.

The p-tap ring is a closed band of tap 0.41 um wide under P+ implant. Along every side it has a
row of licons to li1 at 0.34 um pitch and a row of mcons to met1 at 0.36 um pitch, with li1 and
met1 over the whole band. It is tied to VSS and carries a 2 um met1 pin in the middle of its
bottom side.

The deep-n-well ring puts deep n-well under the guarded region and closes an n-well band over
the deep n-well's edge, from 1.03 um inside it (nwell.6) to 0.4 um outside it (nwell.5a). An
n-tap band wired like the p-tap ring runs along the middle of the n-well band and is tied to
VDD. The ring takes 1.43 um on each side of the region. Any n-well inside the ring merges with
the deep n-well and so is on VDD, which is the comparator's input well in the plan (design
review finding 2). Where no n-well is drawn, the inside of the ring is a p-well isolated from
the substrate.

| ring | net | band | layers closed around the region |
|---|---|---|---|
| p-tap | VSS | 0.41 um of tap, 0.66 um of P+ implant | tap, psdm, licon, li1, mcon, met1 |
| deep n-well | VDD | 1.43 um of n-well over the deep n-well's edge, an n-tap band in its middle | dnwell under the region, nwell, tap, nsdm, licon, li1, mcon, met1 |

A ring refuses a region with no area or off the 5 nm grid, a deep-n-well ring refuses a region
under 0.94 um a side (its deep n-well would be under dnwell.2's 3 um), and either refuses to be
drawn within 0.505 um of diffusion, tap, poly, li1, met1 or an implant already in the cell,
which is an implant's space beyond its enclosure of the tap.

## Cells

Four cells are signed off in `signoff/prims.toml`. The two rings alone guard an empty region of
20 x 10 um. The two guarded cells hold a signed-off cell as it will sit in the tile. The sizes are
those that the lef check of the sign-off run under Results reports.

| cell | what it holds | ports | size |
|---|---|---|---|
| `ptap_ring` | the p-tap ring around an empty 20 x 10 um region | `VSS` | 21.07 x 11.07 um |
| `deep_nwell_ring` | the deep-n-well ring around an empty 20 x 10 um region, which is isolated p-well | `VDD` | 22.86 x 12.86 um |
| `guarded_timing_capacitor` | `timing_capacitor` inside a p-tap ring 1 um from its box | `TOPA`, `BOTA`, `TOPB`, `BOTB`, `VSS` | 217.05 x 104.07 um |
| `guarded_input_pair` | `input_pair` inside a deep-n-well ring, inside a p-tap ring 0.6 um further out | `INP`, `INN`, `DP`, `DN`, `TAIL`, `VDD`, `VSS` | 38.31 x 21.69 um |

In `guarded_input_pair` the pair's n-well port `BODY` becomes `VDD`. N-well is drawn over the
whole of the pair's box, so the pair's own well, its straps and the ring's band make one well
and no isolated p-well is left floating between them. The comparator's NMOS devices will sit in
isolated p-well inside the same ring with taps of their own, which is drawn with the comparator.

In the sign-off run under Results, the rings cost 976 um2 around the timing capacitor and 281 um2
around the pair, against 2,200
um2 for all guard rings in the plan's area budget. The comparator is larger than its pair, so its
rings will cost more.

Every ring's met1 is closed, so signals reach the inside on met2 and above. The pins of the
guarded cells stay where the inner cell has them.

## The guard-ring rule check

A guarded cell marks the region it guards with a rectangle and the text `guard:NAME` on the
kit's text layer (83/44), which Magic reads as a comment and which connects nothing. The rule
check `rules/guard_rings.py`, in KLayout Python, reads a GDS, finds each marked region and
judges it by its name. A `timing_capacitor` needs a p-tap ring, and a `comparator` needs a
deep-n-well ring and a p-tap ring. `make guard-rings` runs it on both guarded cells.

A p-tap ring is tap under psdm, off n-well and deep n-well, merged into one shape whose hole
holds the whole region. Within that shape, li1 and met1 must each close a loop around the
region, and so must the licons and the mcons, where two cuts count as joined when they are at
most 0.5 um apart. That is less than one missing cut at the pitch drawn here (0.51 um for licon,
0.55 um for mcon). A ring must guard its region alone: one whose hole holds another marked
region counts for neither. A deep-n-well ring needs one deep n-well that covers the region, n-well over
the whole outline of that deep n-well, and an n-tap ring closed as a p-tap ring is. The check
prints a line for each region and ring, with the margin from the region to the ring and the
largest gap between cuts, and ends in `guard rings: PASS` or `guard rings: FAIL`. A missing or
unreadable GDS, a GDS with no marked region, a mark with no text or a text with no mark, an
unknown name and an expected name that is not marked each fail with a message.

The check's own tests in `tests/cases/guard_rings/` draw each case with KLayout into a temporary
folder and run the check on it (`make rules-test`). They cover a gap just past each limit and
one just inside it, rings of the wrong kind, two regions with unequal margins in both orders,
a broken ring in either of two regions, one ring around two regions, and the missing and
garbled inputs.

The check does not judge everything a ring should be:

- A ring that encloses a marked region and other circuits counts. A ring around two marked
  regions counts for neither, but a p-tap ring around the timing capacitor and the logic row
  would pass the capacitor with its own ring taken out, and only the printed margin would show
  it. The plan sets no limit on that margin.
- Each layer is judged as a loop of its own. Nothing checks that a licon lies under li1, or that
  an mcon lands on li1 and met1. Which net a ring is on, and its widths and spacings, are left to
  lvs and drc.
- The n-tap ring of a deep-n-well ring need not lie in that deep n-well's n-well band.

## Results

These come from `.ci/run` on a clean clone of commit 8706738, which ran the rule check, its 33
tests and `signoff run signoff/prims.toml`. All four cells pass drc (the kit's KLayout deck and Magic's full rules), pex and lef.
Both guarded cells pass lvs with the rings in them. The rings alone fail signoff's lvs, which
refuses a cell whose schematic holds no device, and Magic extracts each of them as its one port
and nothing more. Both stay as `tool:` rows in `signoff/pending`, and a cargo test stands in
(`each_ring_alone_is_one_net_with_its_port`): it joins the ring's shapes through their cuts and
wells and finds one net with the pin.

| check | guarded_timing_capacitor | guarded_input_pair |
|---|---|---|
| guard-ring rule check, deep-n-well ring | | pass, margin 0.510 um, largest cut gaps 0.325 um (licon) and 0.365 um (mcon) |
| guard-ring rule check, p-tap ring | pass, margin 1.000 um, largest cut gaps 0.365 um and 0.415 um | pass, margin 2.030 um, largest cut gaps 0.315 um and 0.265 um |
| extracted coupling to the ring's net | `BOTA` 167.9 fF, `BOTB` 139.8 fF, `TOPA` 26.1 fF, `TOPB` 24.1 fF to VSS | `INN` 11.3 fF, `INP` 5.7 fF to VDD |

The largest cut gaps sit at the rings' corners, where the rows of two sides meet. The planted
faults `no_ptap_ring` and `no_deep_nwell_ring` take each ring out of the generator's source in a
copy of the project, and the rule check then prints `timing_capacitor ptap: FAIL` and
`comparator dnwell: FAIL` as the faults check of `signoff run signoff/prims.toml` requires.

The pair's inputs couple unequally to its well, 11.3 fF from `INN` and 5.7 fF from `INP` in the
extracted wiring, near the 10.8 fF and 4.8 fF to `BODY` of `input_pair` alone. Inside the deep-n-well ring that
well is VDD. `V_th` has 5 pF or more of decap to VSS and `ramp` has `C_T` of 30 pF, so the
comparator should take `V_th` on `INP`, where the same supply ripple moves it less.
