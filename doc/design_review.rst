Design review of the oscillator plan
====================================

The plan of the oscillator went through a design review in three parts: ordinary operation;
limits, errors and mode changes; and the budgets. This table keeps its eight findings, the fix
the plan now carries, and the test or run that covers each. A covering test that belongs to a
later part of the work is named and marked as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 3 24 7 26 24 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A reset pulse from standard cells is about 20 ns, while the stacked reset switch needs
       0.75 us at ss 0 C on 30 pF. The loop would stop after one ramp or run about 50 times
       fast.
     - high
     - The comparator sets a latch that closes the switch, and a one-shot of our own,
       current-starved from the bias current, clears it after at least ten time constants at
       the slowest corner (about 10 us). Reset time and the voltage left on the ramp enter the
       hand analysis.
     - The codes bench at every corner, printing the residual on the ramp at the end of reset,
       and the supply bench at ss_0 with 1.62 V.
     - Not yet run: the oscillator and its benches are not built (pending rows
       ``rosc:spec:code_error`` and ``rosc:spec:supply_shift``).
   * - 2
     - The supply-rejection bench counted the comparator's input gate current, whose n-well is
       on VDD inside the deep-n-well ring. It read -25 dB while the real effect on the ramp is
       15 uV for a 50 mV step.
     - high
     - The charging current is read by a 0 V source in series with the charge-array output,
       as the psrr row now states. The ripple bench shows the comparator's real coupling.
     - The psrr bench at every bound corner and the ripple bench.
     - Not yet run (pending rows ``rosc:spec:psrr`` and ``rosc:spec:ripple``).
   * - 3
     - Shared devices of tens of um2 gave 3.5 to 3.9% sigma of the rate, over the 3% row.
     - high
     - Every stage is sized from A_vt and its gm/I. Stages of tens of nA use long L in moderate
       to strong inversion, sub-nA stages use nfet near 90 um2, and the budget totals 2.2% with
       about 3,000 um2 of gate.
     - The mc rows with 30 samples in CI, ``make mc500``, and the ``pair_offset`` and
       ``mirror_ratio`` rows of the primitive library.
     - ``mirror_ratio`` runs in CI (``signoff run signoff/prims.toml``) and is met at every
       corner. It holds the systematic ratio only; mismatch is not simulated in that row.
       ``pair_offset`` runs in CI with 30 samples on the extracted ``input_pair``, sized from
       A_vt at 48 um2 a side, and is met (``doc/differential_pair.md``). The netlist writer
       gives every MOS device ``mult`` beside ``m``, because the kit's mismatch divides by the
       root of ``mult`` and a schematic device of several fingers would otherwise draw the
       mismatch of one. The mc rows and ``make mc500`` are not yet run (pending rows
       ``rosc:spec:mismatch_code0``, ``rosc:spec:mismatch_code7`` and ``project:mc500``).
   * - 4
     - A planted cascode short was expected to fail psrr, but moved it by only 0.2 dB, and a
       short in the 32 weight's cascode changes no code.
     - high
     - The short is planted in the 16 weight's cascode. LVS fails on it, and 16 units stay on
       at codes 0 to 6, so ``code_error_tt`` fails. The psrr entry is simulated and, if not
       caught, stays a listed miss; the rail is never weakened to catch it.
     - ``[[fault]]`` entries on lvs, on ``spec:code_error_tt`` and on ``spec:psrr``.
     - The lvs entry ``short_cascode16`` runs in CI in ``signoff/prims.toml`` and is caught.
       The entries on ``code_error_tt`` and ``psrr`` are not yet run (pending rows
       ``rosc:faults:short_cascode16_codes`` and ``rosc:faults:short_cascode16_psrr``).
   * - 5
     - ngspice's default gmin of 1e-12 S puts about 50 pA into the ramp from the 63 unit
       drains, so code 0 reads 9% fast and the codes stop being geometric.
     - high
     - Every simulation runs with ``gmin=1e-15``, set in ``[spice] options`` of the sign-off
       configuration.
     - A test that holds the hand analysis to the simulated rate at tt_27, code 0, within 2%.
     - The option is set in ``signoff/prims.toml`` and in the hand-check tests of
       ``crates/forge/tests/hand.rs``. The test against the rate is not yet run: the hand
       analysis and the oscillator are not built (pending row ``project:hand_analysis``).
   * - 6
     - CI time was estimated at 25 minutes, but one ramp costs about 10,000 Newton iterations
       and the bench list came to about 4 hours on 8 cores. One supply run per corner alone
       exceeded the sign-off run limit.
     - high
     - Budgets are kept in ramps: one full period per code, codes 0 and 7 for the supply and
       Monte Carlo benches, code 7 for power, faults on ``code_error_tt`` at the typical
       corner. The plan needs about 650 ramps. The cost of a ramp on the extracted tile is
       measured as soon as a skeleton exists.
     - CI wall time on every landing, and the per-ramp cost recorded in the first oscillator
       issue.
     - CI wall time is printed by ``.ci/run``; it was 71 s for ``make test`` on a clean clone
       of commit 5b1e32e. The per-ramp cost is not yet measured: no oscillator exists.
   * - 7
     - A 1.1 V quiet rail needs a follower gate above what a VSS-referenced gate reaches at
       VDD 1.62 V and ss 0 C, and the bias core's long PMOS diode leaves only 50 mV for the
       NMOS at that corner.
     - medium
     - The quiet rail is about 0.95 V from an lvt follower of W/L 20 or more with its body on
       VSS, and the bias core's PMOS diodes use L near 1 um.
     - The supply bench at ss_0 with 1.62 V, printing the bias and quiet-rail operating points.
     - Not yet run (pending rows ``rosc:spec:supply_shift`` and ``project:quiet_rail``).
   * - 8
     - The quiet rail as first sized gave 32.2 dB of charging-current rejection, under the
       34 dB row, because the 63 unit drains couple 7 to 10 fF of the ramp to the rail.
     - high
     - One cascode per weight group brings that coupling near 2 fF, so the rail must follow VDD
       at no more than -46 dB at 100 kHz, with a decap of 10 pF or more, a larger follower and
       an RC filter on its gate. Failing that, the array is turned over to pull a
       VSS-referenced ramp down with NMOS units.
     - The psrr bench at every bound corner.
     - ``charge_mirror`` has one cascode per weight group. The psrr bench is not yet run
       (pending row ``rosc:spec:psrr``).
