Design review of the oscillator
===============================

The design of the oscillator went through a review in three parts: ordinary operation; limits,
errors and mode changes; and the budgets. A second round, on the lower threshold of 0.4 V, added
findings 9 to 13, a later look at repeatable runs and the layout findings 16 and 18, and a
look at the redesigned reset and toggle findings 20 to 23. This table keeps findings 1 to 13,
finding 16 in two rows, one on the cost of a run and one on runs lost to the resistor model,
findings 18 and 20 to 23, the fix the design now carries, and the test or run that covers each. A covering test that belongs to a later part of the work is
named and marked as not yet run.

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
     - The codes bench runs in CI at every bound corner on the schematic of ``rosc``
       (``doc/rosc_loop.md``). The comparator empties the timer's node and a copy of the bias
       current refills it, so the switch of two nfet W 2 L 1 stays closed while the comparator is
       high and for the refill after: 5.8 to 14.9 us in the runs of
       ``doc/study/run_codes_corner.sh`` at every corner, against a switch time constant of 0.125 us
       on C_T at ss 0 C with the gate at 1.62 V (4.1 kOhm, ``doc/study/run_reset_switch.sh``), so
       the reset lasts at least 46 of them. The bench prints the ramp 2 us after the switch opens,
       -0.5 to -1.0 mV, which is the released charge; the cargo test
       ``signoff_run_codes_at_code_0_reads_the_hand_analysis_of_the_loop`` holds it and the timer
       to the hand analysis in sign-off's run at tt_27. The reset is held by the timer's node itself rather than a latch, for
       the reason given in ``doc/rosc_loop.md``. The supply bench runs codes 0 and 7 at 1.62 V at
       every bound corner, ss_0 among them, and the loop kept its rate there within 0.41% of its
       rate at 1.8 V (the clean-clone CI run of commit 2e25e51, ``doc/results.md``).
   * - 2
     - The supply-rejection bench counted the comparator's input gate current, whose n-well is
       on VDD inside the deep-n-well ring. It read -25 dB while the real effect on the ramp is
       15 uV for a 50 mV step.
     - high
     - The charging current is read by a 0 V source in series with the charge-array output,
       as the psrr row now states. The ripple bench shows the comparator's real coupling.
     - The psrr bench at every bound corner and the ripple bench.
     - The psrr bench reads the charging current through a 0 V source between the joined
       mirror outputs and the held timing node, so no comparator input is in the reading; it
       runs in CI at every corner (``doc/rosc_core.md``). The ripple bench is not yet run
       (pending row ``project:stretch_ripple``).
   * - 3
     - Shared devices of tens of um2 gave 3.5 to 3.9% sigma of the rate, over the 3% row.
     - high
     - Every stage is sized from A_vt and its gm/I. Stages of tens of nA use long L in moderate
       to strong inversion, sub-nA stages use nfet near 90 um2, and the budget totals 2.2% with
       about 3,000 um2 of gate.
     - The mc rows with 30 samples in CI, ``make mc500``, and the ``pair_offset`` and
       ``mirror_ratio`` rows of the primitive library.
     - ``mirror_ratio`` runs in CI (``signoff run signoff/prims.toml``) and is met at every corner.
       It holds the systematic ratio only. The mirror's mismatch is read by a 30-sample run of its
       bench (finding 10). ``pair_offset`` runs in CI with 30 samples on the extracted
       ``input_pair``, sized from A_vt at 48 um2 a side, and is met (``doc/differential_pair.md``).
       The netlist writer gives every MOS device ``mult`` beside ``m``, because the kit's mismatch
       divides by the root of ``mult`` and a schematic device of several fingers would otherwise
       draw the mismatch of one. The hand analysis (``make analysis``) sizes the ratio stages of
       ``rosc_core`` from A_vt and gm/Id: 0.74% for the threshold copy against the divider input,
       0.80% for the divider and 1.20% for the code-0 group, 1.62% in all without the comparator.
       Thirty schematic samples of the ``bias`` bench (``signoff sim signoff/rosc.toml bias
       --samples 30`` on commit b18b80a) read 1.67% for I_c over V_th at code 0 and 1.58% at code 7
       (``doc/rosc_core.md``). The divider is one stage of 27 to 2 units, not two, because a stack
       of kit devices does not divide by its length. The mc rows run in CI with 30 samples of the
       whole tile and read sigma/mean of 0.0195 at code 0 and 0.0184 at code 7, against 0.03 (the
       clean-clone CI run of commit 2e25e51). ``make mc500`` runs 500 samples on demand. Its run on commit
       2e25e51 had three samples that gave no clean pair of ramps, so it has no summary yet
       (pending row ``project:mc500``, ``doc/rosc_characterisation.md``).
   * - 4
     - A planted cascode short was expected to fail psrr, but moved it by only 0.2 dB, and a
       short in the 32 weight's cascode changes no code.
     - high
     - The short is planted in the 16 weight's cascode. LVS fails on it, and 16 units stay on
       at codes 0 to 6, so ``code_error_tt`` fails. The psrr entry is simulated and, if not
       caught, stays a listed miss; the rail is never weakened to catch it.
     - ``[[fault]]`` entries on lvs, on ``spec:code_error_tt`` and on ``spec:psrr``.
     - The lvs entry ``short_cascode16`` runs in CI in ``signoff/prims.toml`` and is caught.
       The psrr entry ``short_cascode16_psrr`` runs in CI in ``signoff/rosc.toml`` and is
       caught too, at 25.3 to 29.2 dB over the bound corners against 49.1 dB and more without
       it (clean-clone run of commit b18b80a): the shorted group's unit-drain bus, which runs
       beside ``REF`` and ``VDDA``, then sits on the timing node. The entry on
       ``code_error_tt`` waits for the tile's layout, because the short is drawn in the layout
       alone and the codes bench runs the tile as schematic (pending row
       ``project:fault_short_cascode16_codes``).
   * - 5
     - ngspice's default gmin of 1e-12 S puts about 50 pA into the ramp from the 63 unit
       drains, so code 0 reads 9% fast and the codes stop being geometric.
     - high
     - Every simulation runs with ``gmin=1e-15``, set in ``[spice] options`` of the sign-off
       configuration.
     - A test that holds the hand analysis to the simulated rate at tt_27, code 0, within 2%.
     - The option is set in ``signoff/prims.toml``, in ``signoff/rosc.toml`` and in the
       hand-check tests of ``crates/forge/tests/hand.rs``, which run their own decks with
       sign-off's start-up lines. The hand analysis is built
       (``make analysis``), and the cargo test ``bias_bench_reads_the_core_as_the_hand_analysis``
       holds its I_c over V_th at code 0 to the schematic within 3% (1.3% apart at tt_27). The
       cargo test ``signoff_run_codes_at_code_0_reads_the_hand_analysis_of_the_loop`` holds the
       rate of sign-off's codes run at tt_27, code 0, within 2% of the hand analysis with the
       loop's delay, reset and released charge.
   * - 6
     - CI time was estimated at 25 minutes, but one ramp costs about 10,000 Newton iterations
       and the bench list came to about 4 hours on 8 cores. One supply run per corner alone
       exceeded the sign-off run limit.
     - high
     - Budgets are kept in ramps: one full period per code, codes 0 and 7 for the supply and
       Monte Carlo benches, code 7 for power, faults on ``code_error_tt`` at the typical
       corner. The design needs about 650 ramps. The cost of a ramp on the extracted tile is
       measured as soon as a skeleton exists.
     - CI wall time on every landing, and the per-ramp cost recorded in the first oscillator
       issue.
     - CI wall time is printed by ``.ci/run``; it was 71 s for ``make test`` on a clean clone
       of commit 5b1e32e, and 281 s on commit b18b80a with both sign-off runs and the hand
       tests against simulation. A ramp with its reset costs about 5.8 s of CPU on the
       schematic (``doc/rosc_loop.md``). The benches now step the tile at ``OUT``'s edges
       and simulate 501 ramps in all, where the codes bench alone simulated 684
       (``doc/rosc_characterisation.md``). On a clean clone of commit 2e25e51, ``make test``
       took 3383 s held to two cores with the rest of the machine idle. The hand checks of the
       loop's benches now read sign-off's runs, and on a clean clone of commit b3481d5
       ``make test`` took 1580 s held to two cores and 562 s on eight. With ``chgtol=1e-16``
       (finding 16) it took 2015 s held to two cores on a clean clone of commit d7ccaae and
       831 s on eight on one of commit a599a35. After the reset and toggle
       redesign, ``make test`` took 2855 s held to two cores on a clean clone of commit afa3aac.
   * - 7
     - A 1.1 V quiet rail needs a follower gate above what a VSS-referenced gate reaches at
       VDD 1.62 V and ss 0 C, and the bias core's long PMOS diode leaves only 50 mV for the
       NMOS at that corner.
     - medium
     - The quiet rail is about 0.95 V from an lvt follower of W/L 20 or more with its body on
       VSS, and the bias core's PMOS diodes use L near 1 um.
     - The supply bench at ss_0 with 1.62 V, printing the bias and quiet-rail operating points.
     - The quiet rail is an lvt follower W 80 L 4 with its body on VSS, and the core's PMOS mirror
       is W 4 L 1. The ``bias`` bench of ``make bias-study`` (commit ab067b6,
       ``doc/rosc_core_bias.md``) reads at 1.62 V a follower gate of 1.484 V and ``VDDA`` of 1.073 V
       at ss_0, 1.329 V and 0.978 V at sf_0, with 0.136 V and 0.291 V left to the copy that feeds
       the gate; at fs_0 that copy keeps 0.099 V. The supply bench prints the rail and the
       follower's gate at 1.62 V with the whole tile running, at every bound corner: the gate at
       1.131 V (sf_60) to 1.521 V (fs_0) and the rail at 0.862 V to 1.098 V, so the rail stays below
       VDD and does not follow it (the clean-clone CI run of commit 2e25e51).
   * - 8
     - The quiet rail as first sized gave 32.2 dB of charging-current rejection, under the
       34 dB row, because the 63 unit drains couple 7 to 10 fF of the ramp to the rail.
     - high
     - One cascode per weight group brings that coupling near 2 fF, so the rail must follow VDD
       at no more than -46 dB at 100 kHz, with a decap of 10 pF or more, a larger follower and
       an RC filter on its gate. Failing that, the array is turned over to pull a
       VSS-referenced ramp down with NMOS units.
     - The psrr bench at every bound corner.
     - ``charge_mirror`` has one cascode per weight group, and the quiet rail has 20 pF of
       decap, an lvt follower W 80 L 4 and an RC filter on its gate. The psrr bench runs in CI
       at every corner and reads the rail at -75.1 to -77.9 dB and the charging current at
       49.1 to 54.5 dB (clean-clone run of commit b18b80a, ``doc/rosc_core.md``). The row stays
       open only because the blocks other than the mirror have no layout yet (pending row
       ``rosc:spec:psrr``).
   * - 9
     - Charging-current rejection at code 0 read 29.2 to 32.5 dB with the extracted
       ``charge_mirror``, under the 34 dB row, because its output buses ran beside enable and
       cascode-bias buses (``OUT1`` beside ``EN8`` 10.07 fF, ``OUT8`` beside ``VCAS`` 9.90 fF)
       and coupled 30 to 38 fF to nodes that follow the rail.
     - high
     - Redraw the mirror's buses so that no output runs beside an enable, bias or rail bus,
       with VSS shields between, and print the extracted coupling of each output. A W 80 L 4
       follower and 20 pF of decap on the quiet rail. The psrr row is judged with the extracted
       ``charge_mirror`` in the chain.
     - The mirror bench's coupling figures on the redrawn cell, and the psrr bench at every
       bound corner with the extracted ``charge_mirror``.
     - The mirror bench prints ``coupling_ff`` and ``ramp_coupling_ff`` in CI. The redrawn
       cell of commit 152a7c3 reads 7.87 to 8.55 fF in all, against 38.0 to 38.5 fF for the
       first drawing, and 2.56 fF at most for one output and one port. A cargo test holds the
       outputs between VSS shields (``doc/charge_mirror.md``). The psrr bench runs in CI with
       the extracted ``charge_mirror`` in the chain, the W 80 L 4 follower and 20 pF, and reads
       49.1 dB at the least (sf_0, code 0) over the bound corners, 50.6 dB at tt_27 against
       50.3 dB by hand from 8 fF and the rail's ripple (clean-clone run of commit b18b80a).
       The row stays open until the other blocks are laid out (pending row
       ``rosc:spec:psrr``).
   * - 10
     - The mismatch table summed to 2.16%, not 2.0%. With units of W 2 L 3 (1.74% for the
       code-0 group) it came to 2.50%, and a 30-sample run would read above 3% about 6% of
       the time. The comparator term assumed 5 mV at 3 sigma while its library row binds
       10 mV.
     - medium
     - Ratio stages at 0.8% each and units of W 3 L 4 (about 1.2%) give 1.9%. The comparator
       pair is sized for 5 mV and measured at that size.
     - The redrawn ``charge_mirror`` signed off with W 3 L 4 units, a 30-sample run of the
       mirror bench with mismatch on, the comparator pair's own offset figure, and the mc rows.
     - ``charge_mirror`` has W 3 L 4 units and passes drc, lvs, pex and lef in CI. The run ``signoff
       sim signoff/prims.toml mirror --samples 30`` on commit 152a7c3 reads 1.21% for the code-0
       group against its reference, 1.20% by hand; the cargo test
       ``mirror_code0_spread_follows_the_kits_threshold_mismatch`` reads 1.51% on its own thirty
       samples of the schematic. The comparator's pair is ``input_pair`` at W 3 L 4, four fingers a
       side, whose ``pair_offset`` row in ``signoff/prims.toml`` reads -4.33 to +3.83 mV at 3 sigma
       about the mean, within the 5 mV the budget takes. The mc rows read sigma/mean of 0.0195 at
       code 0 and 0.0184 at code 7 with 30 samples of the whole tile (the clean-clone CI run of
       commit 2e25e51), against 1.62% by hand without the comparator (``make analysis``).
   * - 11
     - The ceiling on the threshold is the comparator's PMOS pair, whose n-well is on VDD: at
       1.62 V and sf 0 C a 48 um2 pair leaves its tail 0.20 V at 0.364 V but 0.056 V at
       0.546 V.
     - medium
     - Keep 0.4 V and record the comparator tail as the ceiling, with VDD min less the
       threshold at 60 C less the pair's source-gate voltage at least 0.15 V.
     - The supply bench at ss_0 and sf_0 with 1.62 V, printing the comparator tail's
       drain-source voltage.
     - The codes bench prints ``tail_headroom_v``, what the comparator's tail keeps of VDD as
       the ramp crosses the threshold. Code-0 runs of it at 1.62 V
       (``doc/study/run_codes_corner.sh``) read 0.319 V at sf_0 and 0.328 V at sf_60 at the
       least, over tt, ss, ff, sf and fs at 60 C and ss, sf and fs at 0 C. The supply bench
       prints it as ``tail_vds_v`` at 1.62 V for codes 0 and 7 at every bound corner: 0.319 V (sf_0)
       at the least, against 0.15 V (the clean-clone CI run of commit 2e25e51).
   * - 12
     - A pair sized for 5 mV couples 54 fF from each input to VDD. The threshold sits on
       10 MOhm with only parasitics to VSS, so a 50 mV edge on VDD moves it by tens of mV for
       about a microsecond.
     - low
     - A MOS decap of 5 pF or more from the threshold to VSS.
     - The ripple bench, printing the threshold during the step.
     - The threshold block has an nfet_01v8_lvt decap W 10 L 10 x 12 from ``VTH`` to VSS,
       6.8 pF at 0.4 V and 5.7 pF at the least at the cold corners' 0.355 V
       (``doc/study/run_threshold_decap.sh``). The laid-out ``threshold`` couples 21.7 fF from
       ``VTH`` to VDD and the nets that follow it, 14.9 fF of it to VDD (``make core-extracted``,
       ``doc/rosc_core_extracted.md``), and an AC run of the extraction reads 26.2 fF of wiring
       (the cargo test ``signoff_run_threshold_coupling_reads_as_an_ac_run_of_the_extraction``).
       With the comparator's 54 fF that divides a 50 mV step by about 75 on 5.7 pF, 0.7 mV, or
       0.17% of a 0.4 V threshold. The ripple bench is not yet run (pending row
       ``project:stretch_ripple``).
   * - 13
     - The signed-off mirror bench still ran 17.2 pA units with outputs at 0.3 V, and its
       cascode bias rule (the unit gate less 0.2 V) went below VSS at ss 0 C and sf 0 C once
       the quiet rail sagged to 0.85 V.
     - low
     - Move the bench to 11.47 pA with outputs at 0.2 and 0.444 V and the cascode bias
       floored at 0.09 V. The design lines with old figures were corrected.
     - The mirror bench in ``signoff/prims.toml``.
     - The mirror bench runs in CI at 11.47 pA a unit, with the outputs at 0.2 and 0.444 V on
       rails of 0.95 and 0.85 V and the floor at 0.09 V, which takes over on the 0.85 V rail at
       tt_27, ss_0 and sf_27. ``mirror_ratio`` is met at all four points of every corner, at
       most 0.71% (commit 152a7c3).
   * - 16
     - The cost baseline of a ramp, 78,340 Newton iterations for the codes bench at tt_27, was
       taken without sign-off's start-up file, whose ``ngbehavior=hsa`` and ``numdgt=10`` change
       the run: with the file the same deck takes 71,929 iterations and reads code 2 at -0.376%
       rather than -0.214% (runs of the codes deck that ``signoff sim`` wrote at tt_27 for commit
       2954a24, one with sign-off's start-up file and one with ``num_threads=1`` alone).
     - high
     - Every study of cost or repeatability runs with sign-off's start-up file, and the cost is
       counted by event of a ramp.
     - The profile of the codes bench at tt_27 as sign-off runs it, and the cost cut to a third.
     - ``make ramp-profile`` (``doc/study/ramp_profile.py``) runs the codes deck that ``signoff
       sim`` writes with the lines of sign-off's ``.spiceinit`` through libngspice and counts
       every iteration by a probe source. It reads 71,929 transient iterations on commit
       b3481d5, equal to ngspice's own count, 47% of them in 333 time points that fail to
       converge at the loop's events (``doc/rosc_characterisation.md``). The cut to a third is
       not met: options that reached 56,058 moved the events past tolerance, and two circuit
       changes gained nothing or broke the bench's count of ``OUT``'s edges. It stays open as
       ``project:ramp_cost``. The hand checks that run decks of their own run them with the same
       start-up lines.
   * - 16
     - Three of 500 Monte Carlo samples (247, 422 and 429 of ``make mc500`` on commit 2e25e51)
       gave no clean pair of ramps, and run as sign-off runs them they stop every time. In
       sample 247 R1's taps jump to -557 V, -2.8e5 V and +5.7e5 V in one step just before the
       comparator fires, ``PBIAS`` to -0.19 V and V_th to 1.78 V: the spurious solution of the
       kit's xhigh_po body, whose value turns negative past about 1,100 V across a segment.
     - high
     - The loop, psrr and bias benches include clamps that ``forge`` writes across every
       xhigh_po body (across each segment's labelled junctions where a bench runs a laid-out
       block as its extraction), which pass nothing below 20 V, and each prints ``largest_v`` and fails a run
       that passes 5 V with a message naming the solution. Sample 429 was another failure: a
       step that held the whole reset settled the toggle's Schmitt trigger half switched, and
       ``OUT`` made two false edges. The step control ignored the charge of the reset's logic
       nodes, so ``[spice] options`` sets ``chgtol=1e-16``. Every cost or repeatability study
       runs with sign-off's start-up file, and the loop is started from every state it could
       hold.
     - The cargo tests ``a_string_started_at_2000_v_without_the_clamps_voids_the_mc_run``,
       ``the_clamps_bring_a_string_started_at_2000_v_back_to_its_bias`` and
       ``mc_bench_without_mismatch_reads_codes_0_and_7_as_the_hand_analysis``; the three samples
       run again; ``make mc500``; ``make repeatability``; ``make restart``.
     - The three cargo tests run in CI: without the clamps the planted string reaches 1.3e11 V
       and the run is named, with them it comes back and code 0 runs within 2% of the hand
       analysis. Samples 247, 422 and 429 oscillate as sign-off runs them, and ``make mc500`` on
       commit c4655fe ran all 500 samples (sigma/mean 0.0169 and 0.0161, ``doc/mc500.md``).
       ``make repeatability`` on the same commit gave the same figures to every printed digit
       in eight copies of the codes deck and of one sample run at once. ``make restart``
       (``doc/rosc_restart.md``) recovers from all 26 starts within 0.513 periods at tt_27 and
       ss_0, but at ss_0 a 3 us low pulse on ``EN`` gives a 138 us pulse of ``OUT`` and a 1 ms
       one an early first edge, while the bias core comes back; that stays open as
       ``project:restart_after_en``. The clamps and ``chgtol`` moved the loop benches' figures
       by up to 0.33 points of rate and 5.2% of supply current against commit 6b068d5, past the
       0.1% asked, which is about the benches' own resolution
       (``doc/rosc_characterisation.md``, ``project:run_resolution``).
   * - 18
     - At the 35,000 um2 aimed at, the timing capacitor's met3 (20,535 um2) is 58.7% of the tile,
       against the kit density deck's cap of 60% on each of li1 to met4, so one 2 um strap
       across the tile on met3 fails ``m3.pd.1d``.
     - medium
     - The floorplan counts each layer's area, keeps every wire but the capacitor off met3, runs
       the supply straps on met4, and sets the tile's outline from the blocks. No fill is drawn,
       since the deck sets no minimum.
     - Sign-off's density check on the floorplan's skeleton ``rosc_floorplan``
       (``signoff/floorplan.toml``, ``density = true``) and ``make floorplan-density``; on the
       finished tile later.
     - The blocks do not fit 36,000 um2, so the tile is 220.05 x 221.605 um, 48,764 um2, and met3
       is 42.1% of it. ``signoff run signoff/floorplan.toml`` on commit a69584d passed drc with
       the density rules, and ``make floorplan-density`` on the same commit gives the skeleton
       and the finished tile's estimate at most 42.2% on any layer (``doc/rosc_layout.md``). The
       finished tile's check waits for the tile (pending row ``project:tile``).
   * - 20
     - With the master's phase opened by every reset, ``EN`` low opens it too, so the master takes
       the inverse of the cleared ``OUT``, and when the start hold ends ``OUT`` rises: at ss 0 C
       the first edge would come 0.4 to 5.5 ms after ``EN`` rather than after the first ramp,
       and a 1 us low pulse of ``EN`` with ``OUT`` high would give a low pulse of ``OUT`` of that
       length.
     - high
     - Phase 1, which writes ``MASTER``, opens only while the comparator's output is high outside
       the start hold and once phase 2 has closed. The comparator is held off through the start
       hold by the timer's ``READY``, so no firing spans the hold's end. ``EN`` low closes phase
       1 through ``HOLD`` and phase 2 through ``GATE``, and empties both nodes through ``CLEAR``.
     - The restart study, ``make restart`` (``doc/rosc_restart.md``): ``EN`` low for 1 us, 3 us,
       30 us, 1 ms and 10 ms, in a ramp and in a reset, with ``OUT`` low and high, at every
       bound corner and both passive extremes at 1.8 V and at ss_0 and ff_60 with 1.62 and
       1.98 V, each held to a first edge that ends the comparator's first firing and comes no
       earlier than 0.7 of the steady half-period. ``make restart-check`` in ``make test`` runs
       this finding's case (``EN`` low for 1 us with ``OUT`` high, at ss_0 with 1.62 V) in a ramp
       and in a reset. The start-up bench.
     - Met for every start after ``EN`` low: all 260 runs at the thirteen corners at 1.8 V and
       all 80 at ss_0 and ff_60 with 1.62 and 1.98 V pass on commit b7e13a5, with the first edge
       1.085 to 1.651 steady half-periods after ``EN`` rises (``make restart``'s runs,
       ``doc/rosc_restart.md``). The comparator's output, high when ``EN`` fell in a reset, stayed
       high through ``EN`` low and fell about 0.1 ms after ``EN`` returned, with a partial rise as
       it released, in five runs, at tt_60, ss_60, ff_60 and twice at sf_60: its disable pfet (W 0.5 L 0.5) is
       weaker than the gain stage that the hysteresis holds on. ``HOLD`` kept phase 1 closed and
       ``OUT`` did not move; the check counts no firing before the hold ends, and the weakness is
       listed for the comparator's layout issue. ``make restart-check`` passed in the clean-clone
       CI run of commit b7e13a5.
   * - 21
     - A start hold that ends when the timer refills counts charge, about 120 fC, which a
       restarting ``I_b`` delivers while it is a few percent of its value, so the first ramp
       races a ``V_th`` at 2 to 7% of its value.
     - high
     - The hold ends on a level: the bias core's sense device S4, a copy of the lower start-up
       diode, pulls ``STARTUP`` low while the start-up branch conducts, against one unit of the
       bias mirror. Once ``STARTUP`` is high a stack of sixteen units, a copy of I_b / 64,
       charges 200 um2 of nfet capacitor to half of VDD, 4.2 ms at 27 C by hand, read by three
       inverters. Pilot runs at ss_0 and ff_60 showed that a copy of I_b / 4 or I_b / 16 ended the
       hold with ``V_th`` up to 12% from its value, that a narrow pfet for the copy passed about
       four times its share, and that a Schmitt trigger on the slow node switched at 0.57 V in a
       step of 0.3 ms.
     - The restart study prints ``V_th`` where the hold ends beside its value at the end of the
       run for every start after ``EN`` low, and fails one more than 2% away; the cargo test
       ``the_start_hold_lasts_past_a_quarter_millisecond_by_hand``.
     - Met: ``V_th`` where the hold ends is within 0.46% of its settled value in every start after
       ``EN`` low at every corner and supply (0.46% at ss_0 with 1.62 V), and the hold ends 2.8 to
       21.3 ms after ``EN`` rises (``make restart``'s runs on commit b7e13a5). By hand the hold is
       4.18 ms after the start-up branch turns off.
   * - 22
     - Keepers without a current limit source a microampere or more, about 1 nC in one 1 ms step,
       a thousand times the 0.9 pC that takes a 1 pF node to its trip, so every kept node has a
       flipped solution at every ramp step.
     - high
     - Neither of the toggle's nodes has a keeper. Every device whose channel touches a held node
       is off while it holds and has L of 1 um or more, which the toggle's description checks,
       and each node has about 0.9 pF of MOS capacitance.
     - ``make toggle-study`` (``doc/study/toggle.sp``): each node's droop over 33 ms at ff_60 and
       1.98 V and the phases' non-overlap; the codes bench at tt_27 in CI, whose periods read
       -100% if ``OUT`` made an edge too many or too few; the restart study; the Monte Carlo
       bench with 30 samples in CI.
     - The largest droop is 54.5 mV over 33 ms at ff_60 and 1.98 V (``MASTER`` held high), 6% of
       the way to its reader's threshold. Phase 1 opens 0.114 ns after phase 2 closes at ff_60
       and 1.98 V and 0.302 ns at ss_0 and 1.62 V, at 10% of the swing, and phase 2 opens 10 us
       after phase 1 closes (``make toggle-study`` on commit b7e13a5). The codes bench at tt_27 read every code's period in the clean-clone CI run of
       commit b7e13a5, and the Monte Carlo bench's 30 samples all ran.
   * - 23
     - 24,000 iterations is about 1,400 a ramp against 5,800 on commit 989c253. Removing every
       failed attempt would leave about 49,000, the redesign removes one of four slow Schmitt
       trips and adds phase edges, and the comparator's regeneration on the ramp stays.
     - medium
     - The budget stays 24,000 iterations for the codes run at tt_27, counted per window and per
       firing; ``make test`` on two cores within 25 minutes on the schematic.
     - ``make ramp-profile`` before and after, per window and per firing
       (``doc/rosc_characterisation.md``); clean-clone CI held to two cores.
     - Not met: the codes run at tt_27 takes 47,105 iterations (``make ramp-profile`` on commit
       9ca3d9d; 53,104 by ngspice's count on commit afa3aac) against 98,351 on commit 989c253,
       2,620 a ramp. The attempts and what each moved
       are in ``doc/rosc_characterisation.md``; the largest cut came from stepping the benches'
       codes from the control section rather than with XSPICE devices, which set ``trtol`` to 1.
       ``make test`` held to two cores took 2855 s on a clean clone of commit afa3aac, past the 25
       minutes. The figure stays open as ``project:ramp_cost``.
