Design review
=============

The plan was reviewed twice before design work, by reading the requirements and the plan and working concrete
cases through them. The first round found eight faults, and the plan was changed for each. The second round found
five more cases in the parts that come with the logic and the monitor. A third review read the first closed loop
and found five more, numbered on from the first round. The tables keep each case, its severity, what we did about
it and the test or run that covers it. A case whose part is not built yet stays open in ``signoff/pending``.

Logic bench cases are those of ``benches/logic.py`` (``python3 -m benches.logic all``), which judges row
logic_bench. Tests are those of ``tests/`` run by ``make check``. The model bench is ``benches/model.py``
(``python3 -m benches.model --corner NAME``), and it is not in the sign-off yet.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Peaking of 2.28 dB and a closed-loop bandwidth of 1.47 fc at ff_cold, where R·C1 scales to 0.64 and the
       transconductor's charge arrived 3 ns after the sample (fc 8.9 MHz, fz 3.1 MHz).
     - serious
     - Transconductor gated right after the sample (1 ns), fc 6 MHz, fz 0.8 MHz, fp 33 MHz, and a per-band
       transconductor code that holds the loop gain inside 0.55 to 1.8 of nominal.
     - ``tests/test_loopeq.py``: ``test_planned_loop_at_every_rc_scale`` (R·C scales 0.64, 1 and 1.44 with the 1 ns
       delay), ``test_gain_window_holds_bandwidth_and_peaking``, ``test_review_case_peaking`` and
       ``test_review_case_bandwidth``. ``test_planned_peaking_at_nominal_gain`` is marked as an expected failure,
       because the equations give 1.22 dB at scale 0.64. Rows bandwidth_low, bandwidth_high and peaking are
       ``bandwidth_min_mhz``, ``bandwidth_max_mhz`` and ``peaking_max_db`` of the model bench. Outside the sign-off,
       with a transconductor table of codes 6 to 12, ``bandwidth_max_mhz`` read 23.4 MHz at tt, and the bandwidth was
       over the limit at N = 14 and 18 to 24 (note on the model bench). Open.
   * - 2
     - 0.2 uA of net leakage on vtune gave 3.9 ps of static error at ss_hot, and the pump stayed on vtune in lock.
     - serious
     - At most 50 nA net on vtune at ss_hot, pump sources off in lock, act taken from the PFD pulse width.
     - ``vtune_leak_na`` of the loop bench with both loops open, at every loop point. The model bench's
       ``vtune_leakage_na`` read 13.05 nA at ss_hot, 13.01 nA of it from the parked transconductor (notes on the
       model bench and on leakage into vtune). static_phase_error at N = 12 and 24 is printed only for a locked
       point, and no locked point is recorded. Open.
   * - 3
     - The transconductor pair's offset (σ 21 mV) alone gave 3.75 ps of static error at 3.0 GHz.
     - serious
     - Every matched device of the transconductor built from at least 16 repeated instances. The output copies have
       15 units at code 15, because the code groups are binary.
     - static_phase_error with the fixed draw (open, see 2), and ``crobit.gm_bench.offset_sweep`` over seeds 1 to 8
       at ss_hot in the note on the transconductor's offset. The wide-range transconductor spreads by 20.6 mV (σ)
       there, over the 8 mV that the budget gives it, so the budget stays open (``gm_offset_budget``).
   * - 4
     - The helper loop sat on the filter zero, and lock took 3.0 to 4.0 us.
     - serious
     - Helper pump current per band from a fixed table (80 to 130 uA), lock windows opened at the handoff.
     - Logic bench cases ``lock_n12``, ``lock_n18`` and ``lock_n24``: the pump code while the helper runs is the
       table's for the band on the outputs (check ``helper_pump_code_mismatches``), and lock comes within 3.0 us of
       the end of reset on the bench's stand-in loop (check ``lock_time``). The Icarus test
       ``test_search_keeps_a_band_next_to_the_target_and_locks`` holds 128 to 150 cycles from the helper's start to
       lock at every N. Row lock_time is ``lock_time_us`` of the model bench. Outside the sign-off, with a
       transconductor table of codes 6 to 12, it read 2.86 us at tt and 3.45 us at ss_hot, over 3 us on six channels
       there (note on the model bench). Open.
   * - 5
     - Lock windows raced the aligned edges, and loss of lock had no exit.
     - serious
     - Window boundaries on the reference falling edge, a search rerun after two failed re-acquisitions, then
       cal_fail.
     - Logic bench cases ``boundary_0`` and ``boundary_1`` (N = 12, divider lag and ring phase drawn from a fixed
       seed, lock held for at least five windows) and ``lasting_loss`` (loss flagged within 16 cycles, one rerun of
       the search, then FAIL with cal_fail). The Icarus test ``test_lock_holds_for_div_edges_around_the_rising_edge``
       holds lock at N = 12 for div edges from 200 ps before to 150 ps after the reference rising edge.
   * - 6
     - The CI budget was exceeded, and the transistor loop needs 1.6 us or less per device evaluation.
     - serious
     - The loop bench fits only what its comparison needs, and a 10 ns slice of the transistor loop at ss_hot is
       timed first.
     - The slice timing and the split-run decision in the notes on loop run time and on the split run. The loop bench
       prints ``ngspice_cpu_s`` and the CPU of each of its runs. The CI time of the split run is not recorded yet.
   * - 7
     - Band overlap judged at the rails, where the output stacks have no headroom.
     - minor
     - The tuning bench takes its vtune limits from the measured output compliance of the transconductor and the pump
       at each corner.
     - Tuning bench (``vtune_low_v``, ``vtune_high_v``), row band_overlap.
   * - 8
     - A harmonic lock at 6.25 GHz slips 160 ps a cycle and needs four cycles to leave a 380 ps zone.
     - minor
     - The plan says four cycles.
     - Logic bench case ``harmonic`` (reference moved to 240 MHz with the ring held on band 29, act within four
       cycles and LOCKED left within eight), row logic_bench. The Icarus test ``test_harmonic_count_never_locks``
       holds a divider on the 25th harmonic out of lock.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The duty-cycle monitor has only the output clock, of unknown duty, so an offset in its balance reads as duty
       (15 mV moves 50% to about 53.5%) and no trim on the chip can remove it.
     - serious
     - A selectable trim input of known duty (the output clock divided by two), trimmed on in the shipped sequence,
       and the bench allowed only that sequence.
     - Not built yet (monitor and its bench). Open (``monitor_trim_input``).
   * - 2
     - A resistive vmid divider can't preset the 82 pF filter before the band search at ss_hot (τ 0.86 us), so the
       fastest bands read about 6% slow and a top bit is kept wrongly.
     - serious
     - Preset the C1 node as well as vtune (built in crobit_filter), buffer vmid, and wait for settling before every
       search.
     - Preset switches in crobit_filter, a class-AB vmid follower in crobit_bias, and the logic's settling wait
       (SETTLE_CYCLES, 32) before every search. Logic bench cases ``lasting_loss`` (one rerun of the search) and
       ``channel_write`` (SETTLE within three cycles of the write). vmid settles 96 pF from a rail to within 9 mV in
       128 ns at ss_hot (note on the bias). ``crobit.gm_bench.filter_preset`` measures the filter's own preset, but
       no run of it is recorded, and the model's preset path is not fitted. Open (``preset_settling``).
   * - 3
     - Handoff and lock detection accept a 6 MHz frequency error that the sampling loop can't hold at 0.55 of nominal
       gain, so lock is asserted on a slipping loop.
     - serious
     - A quiet count derived from the capture reach, and the model's handoff run over starting phases and frequency
       errors.
     - The logic keeps the count as a parameter (QUIET_CYCLES, 64), and
       ``test_search_keeps_a_band_next_to_the_target_and_locks`` holds the 64 quiet cycles and two windows. With the
       transistor pump's narrow act threshold (53 to 121 ps over the corners, note on the pump's dead zone) the
       derivation in the note on capture asks for far more. The model's handoff run is not built. Open
       (``handoff_capture``).
   * - 4
     - With leakage pushing outwards the helper settles about 2 ps outside its own dead zone, where act never goes
       quiet and the handoff never comes.
     - serious
     - act's threshold wider than the pump's dead zone while the helper runs, at every corner and under mismatch, and
       vtune leakage in the model.
     - crobit_pump: both act taps sit behind the pump's own tap on one delay line. ``crobit.pump_bench.dead_zone``
       and ``act_threshold`` put act's narrow threshold 20 to 70 ps above the dead zone at every corner with the
       fixed draw, and at least 16.7 ps above it over three seeds at ff_cold (note on the pump's dead zone). The
       model bench carries the measured vtune leakage, but its act thresholds keep the behavioural pump's design
       values (80 and 350 ps), and no case shows a helper resting just outside its dead zone. Open
       (``helper_leakage_model``).
   * - 5
     - An acquisition that can't reach its target never fails, so the search is never repeated and cal_fail stays
       clear.
     - serious
     - Count an acquisition as failed after a fixed number of reference cycles, and restart the search on a channel
       write.
     - Logic bench cases ``timeout`` (two timeouts of ACQUIRE_CYCLES, 512, then the rerun) and ``channel_write``
       (SETTLE within three cycles of the write, then lock at N = 18), row logic_bench.
       ``test_timeout_check_wants_two_timeouts`` tests the timeout check itself.

Review of the first loop
------------------------

The first closed loop, with every block in first-cut transistors, pulled in but did not lock. A third review read
its netlists, benches and notes. Each case below changed the design or the benches, and none of them is closed
yet, because no locked loop point is recorded on the transistor schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The transconductor's weak-inversion pair was linear over only ±70 mV (±2.6 ps at 6.0 GHz). At code 1 the
       saturated proportional path held about 80 ppm of frequency error, less than the preset and the helper hand it,
       so the loop slewed from a fifth of a period and at ss_hot never caught about 65 ppm.
     - serious
     - crobit_gm rebuilt as a capacitively coupled pair degenerated by 68 kΩ, with the tail raised to match. The loop
       bench computes the capture reach fc·φlin at every point from its measured Kpd, Kcp, Kv and linear range, and
       accepts a preset within 90 ppm (PRESET_TOLERANCE, under half the least reach as the note on capture derives it).
       The quiet count of the handoff is still 64 cycles.
     - ``crobit.gm_bench.transfer`` over ±0.35 V at codes 15 and 2 at each corner (note on the transconductor): at
       least 0.2 V at code 15 at every corner, but 0.186 V on the positive side at code 2 at ff_cold. The loop bench
       runs ``crobit.gm_bench.linear_range`` at its pick and prints ``linear_range_v``, ``capture_reach_ppm`` and
       ``preset_error_ppm`` at every point, and ``test_capture_reach_is_crossover_times_linear_phase`` checks the
       arithmetic. The bench does not compare the tolerance with the reach that it prints. The quiet count that the
       derivation asks for is not in the logic (``handoff_capture``). Lock from a fifth of a period is not shown (see
       10). Open.
   * - 10
     - The whole-deck run (200 ns, 16-cycle window) was too short to show lock even for a healthy loop, cost about 65
       CPU minutes a corner, and its note asked for 340 ns and 32 cycles.
     - serious
     - Every point runs the split run: a settling run of the split deck from a fifth of a period, lasting 1.25 times
       the cycles that the fitted model needs to meet the lock criterion, plus 8 and at most 160, then a ten-cycle
       slice of the whole deck with a 3 ps reference step. The lock criterion (the last 16 errors within 1 ps, with
       less than 0.5 ps of drift) is the same in the code and the note. The whole deck from a fifth of a period is
       ``make lock``.
     - lock_typical and lock_corners on the split run. ``tests/test_loop_split.py`` and ``tests/test_split.py`` test
       the bench's arithmetic (divider counts, step gap, first edge, ring fit and the split top level). At tt and N = 24 the point
       locks (static error 1.88 ps, spur -52.3 dBc, 1.19 mW, standalone ``make loop``), after the slice's start was
       mended (note on the slice). At N = 12 the slice drifts through the step at tt and ss_hot, at ss_hot and
       N = 24 the preset misses, and at ff_cold both points stop in the transconductor's Kcp deck
       (``lock_corners``). ``make lock`` on this bench settled from 32.0 ps to -3.6 ps in 47 cycles with a last-16
       spread of 0.45 ps and no slip, but reads unlocked because act stayed high: the deck's divider leaves reset
       at an arbitrary phase and nothing aligns it (README, results). Open.
   * - 11
     - The transconductor's switched input (32 PMOS gates, about 2 fF) shared charge with a 2 fF hold capacitor,
       halving Kpd and dragging vr toward vs like a 2 MΩ resistor.
     - serious
     - Hold capacitor 5 fF, with the sampler's switches and drivers scaled by 2.5, against a switched input of about
       0.44 fF estimated from the gm/ID tables, a ratio of 11. Kpd·Kcp measured end to end from a ramp on the
       sampler's input to the charge on out.
     - ``crobit.gm_bench.end_to_end`` at code 15 at 35 and 5.65 V/ns, at tt and ss_hot. At ff_cold both runs were
       refused by the function's own checks (note on the transconductor). ``test_end_to_end_gain_of_a_known_sampler``
       and ``test_end_to_end_gain_refuses_wrong_signs_and_garbled_input`` test the arithmetic. The loop bench now
       measures the end-to-end gain with a ramp of the ring's own slope at code 8 and at its pick and uses it for
       the code, the capture reach and its model runs (held-value gain 1.24 at 6.0 GHz and 0.62 at 3.0 GHz at tt);
       the model bench still takes Kpd from the ring's slope. The pull of vr toward vs during pull-in (about a
       quarter of their difference, note on the sub-sampling phase detector) has no bench, and the slice shows a
       pull of the sampler on the ring itself that no model carries (note on the slice). Open.
   * - 12
     - The ring's Kv (2 to 6.6 GHz/V over 2.3 to 9.9 GHz at tt) put the 6.0 GHz band's pick on code 1 with no code
       below it, past the 1.8 gain window at ff_cold, and the code was scaled linearly from code 15.
     - serious
     - The ring tunes through a current-steering pair, and its bands span 2.4 to 6.9 GHz at tt. The controller's
       per-band table (gm_code_of in ``rtl/crobit_logic.sv``) leaves a code on both sides of every pick. The loop
       bench measures Kcp at codes 2, 8 and 15, then at the code nearest the loop's need and both its neighbours, and
       stops if the pick has no code on either side.
     - Tuning bench figures ``kv_6g_ghz_per_v`` (2.20 GHz/V on band 29 at tt, 2.62 at ss_hot, 1.81 at ff_cold),
       ``kv_min_ghz_per_v``, ``kv_max_ghz_per_v`` and ``overlap_min_pct`` (at least 9.3 %), in the note on the ring
       oscillator. That note also shows a local gain of about 3.9 GHz/V in the middle of the range at tt, where the
       loop locks. ``test_gain_codes_measure_the_span_then_the_pick_and_its_neighbours``. The model bench, run with a
       table of codes 6 to 12, read ``bandwidth_max_mhz`` 23.4 MHz at tt, because that table gave about 2.4 times the
       design crossover on the fast bands (note on the model bench). The spur at this Kv is printed only for a locked
       point. Open.
   * - 13
     - The behavioural model was linear, with a fixed Kv of 1.5 GHz/V, so it removed a 37.5 ps error in 60 ns where
       the transistors had not settled after 200 ns, and the lock-time budget's settling step came from it.
     - serious
     - The model's transconductor has the measured Kcp per code and a soft limit that compresses by 10 % at the
       measured linear range. Its ring is fitted at each corner from the bench's own runs (``crobit.split.fit_ring``
       in the loop bench, ``crobit.model_fit.fit_ring_form`` in the model bench), and the model bench adds the
       measured vtune leakage.
     - model_agreement (``step_error_pct``, a 3 ps step at N = 24) and ``large_step_gap_pct`` from a fifth of a
       period, in the split run and in ``make lock``. At tt and N = 24 the split run gives
       ``step_error_pct`` 102 % and ``large_step_gap_pct`` 6.5 % (standalone ``make loop``), and ``make lock``
       gave 18 % on the earlier bench; ``large_step_gap_pct`` has no limit. Row lock_time reads 2.85 us at tt and
       3.45 us at ss_hot in the model bench, which now runs in the sign-off. The sampler's loading and pull on the
       ring, the filter's preset path and the act thresholds are not fitted (``model``). Open.


The same review found that two notes held placeholders where tables belonged and that the offset sweep over eight
seeds was not recorded. The note on the transconductor now holds the Kcp table (run in full at ss_hot only), the
note on the sub-sampling phase detector says that the kick-back of the resized sampler is not measured, and the
sweep is in the note on the transconductor's offset.

Cases found while closing the loop
----------------------------------

These cases came up in the loop, model and logic benches after the review of the first loop. They are numbered on.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The short whole-deck runs start the ring from its operating point. Running, the ring draws a few nanoamperes
       from its bias node that the operating point does not have, and the bias line settles far more slowly than
       the runs last: a free-running probe at tt rose from +107 to +868 ppm in 40 ns. The preset measured another
       ring than the slice, whose error drifted by about 1 ps a cycle at N = 12.
     - serious (bench)
     - The preset and slice runs hold the ring's bias node at its operating point to their end. The preset reads
       the ring's frequency in lock from the drift of the sampling error over four sampled cycles, and every run
       placed on another run's crossings starts the ring as that run did.
     - ``test_preset_drift_*`` and ``test_run_started_*``. The ss_hot N = 24 preset, which had stopped 379 ppm out,
       came to 9.3 ppm. The hold itself was later replaced by the low-impedance bias line (case 24).
   * - 15
     - The transconductor's block benches ran at a 5 ps step, which read the sampler's end-to-end gain as 1.24
       instead of 2.0 and a low code after a large code change two to three times low. With the true gain the
       loop at 6.0 GHz needed code 1, which has no code below it.
     - serious
     - The sampling-path decks run at 3 ps with a 10 pA abstol and a settling cycle before each code. crobit_gm's
       output copies carry half a load unit and Rdeg is 100 kΩ, so Kcp per code is about 2.5 times lower and the
       linear range is at least 0.228 V at every corner.
     - Note on the transconductor's design (Kcp per code and transfer at three corners), ``test_kcp_plan_*``. The
       loop bench picks code 2 at tt and N = 24 and code 7 at N = 12.
   * - 16
     - The model bench fitted each band through three vtune levels, which gives the band's mean Kv. At the lock
       point the ring's own gain is 50 to 70 % higher, so the controller's transconductor table was picked on too
       little gain.
     - serious
     - The model's ring has a steered tanh term and an untuned part of the period, fitted at seven levels, and
       the bench checks Kv with transistor points at the lock points of N = 12, 18 and 24.
     - ``ring_gain_error_max_pct`` of the model bench (within 4.2 % at three corners, note on the model ring's
       gain), ``tests/test_model_bench.py``.
   * - 17
     - At ff_cold band 0 runs 2.3 % fast at vmid. The search ended on band 0 with a miss of more than half a band
       step and declared cal_fail at N = 12, although vtune reaches 3.0 GHz on that band.
     - serious
     - An end band is kept while its miss is within END_REACH (2 counts of the 64-cycle window, about half the
       least vtune reach of an end band).
     - Logic bench case ``end_band`` (band 0 two counts fast; the earlier controller ends it in cal_fail).
   * - 18
     - At ff_cold the whole deck's transient stalled at a 3 ps step, and the operating point of the disabled
       transconductor in the leakage deck failed.
     - minor (bench)
     - A stalled whole-deck run is repeated once at 1.5 ps. The leakage deck falls back to 1 nS of gmin and 1 TΩ
       shunts and says so in its result, and its ff_cold figure is an upper bound.
     - ``test_run_started_repeats_a_stalled_transient_once_at_half_the_step``, ``test_leakage_*``.
   * - 19
     - At ss_hot the slice's operating point failed at the 1 TΩ node shunt of its preset runs and fell back to
       10 GΩ. The shunts draw their current through the 2 MΩ bias filter, so the bias node sat 0.55 mV lower and
       the ring ran 3700 ppm slow, and the slice slipped.
     - serious (bench)
     - A run placed on another run's crossings keeps that run's kick, shunt and step limit or fails, and takes
       its operating point as the nodeset, with which the slice converges at 1 TΩ. Runs with no placed run start at
       the shunt that last converged.
     - ``test_run_started_keeps_a_given_ring_start_and_its_shunt``,
       ``test_a_given_start_sets_every_node_that_the_initial_conditions_leave_free``, ``test_operating_point_*``.
   * - 20
     - The off band plates settled through their resistors in 8.7 ns after a start or a band change. The preset
       measured a ring still speeding up, and after the slice's step the error kept rising by 0.15 to 0.26 ps a
       cycle at tt, N = 24 and ss_hot, N = 12.
     - serious
     - The plate resistors are a tenth of their first values (0.87 ns). Every off plate still sits at vdd.
     - Note on the floating band plates, the loop points of the README.
   * - 21
     - The model bench's phase-step deck, thirteen loops on one reference, stalled for ever at the first reference
       edge at tt, with no error, and the bench ran into its time limit.
     - serious (bench)
     - One step deck a channel, each with its own placement run, so a failing channel is reported alone.
     - ``tests/test_model_bench.py`` (single-channel step and its refusals).
   * - 22
     - The pump's charge was read in the first comparisons after the supply ramp, while it was still rising, so
       the fitted dead zones were about twice their settled values and the dn line crossed zero below zero error
       at ff_cold.
     - serious (bench)
     - Four passes of the comparisons, the last fitted, with a failure if a zone moves by more than 1 ps between
       the last two. A dn line that crosses zero up to 5 ps below zero error reads as no dead zone.
     - ``tests/test_model_bench.py`` (settled fit, zero zone, unsettled and garbled input).

Review of the second release
----------------------------

A fourth review read the second release (controller, fitted model, the split run at three corners). Its six cases
are numbered on. The figures are those of standalone runs of this release's benches (loop points by
``python3 -m benches.loop --corner C --ndiv N``, model by ``python3 -m benches.model --corner C``).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The transistor loop corrected a 3 ps step four to six times more slowly than its parts predict, read as the
       slice's error against its own level before the step while the slice was still leaving its start.
     - serious
     - The step response is the difference from a twin run without the step, judged by its fitted per-cycle decay,
       and model_agreement is printed whenever the step ran. The loop bench runs the in-situ gain at every point:
       Kpd·Kcp is 0.49 to 0.71 of the block bench's end-to-end figure, Kv at ff_cold, N = 24 is 0.54 of the fitted
       ring's, and the sampler pulls the ring by 0.35 (tt) to 3.7 (ss_hot) times the loop's own correction. A model
       step on these figures, its ring carrying the pull, agrees with the slice within 5.2 to 11.9 % at N = 24. The
       model bench still runs on the end-to-end figures, and the sampler's pull is over the tenth allowed (open).
     - ``test_step_decay_*``, ``tests/test_insitu.py``, ``tests/test_ring_pull.py``, model_agreement, the
       ``insitu_ratio_*`` and ``sampler_*`` lines of the loop bench, note on the loop gain in situ.
   * - 24
     - A bench switch and 1 nF hold the ring's bias node through the presets and slices. The ring gains 52 to
       71 GHz/V from it and drifts 4.3 to 7.7 ppm/ns at constant vtune without the hold.
     - serious
     - A low-impedance bias line: ibn is the gate line of a 2 mA output diode fed by PMOS sources on a 50 kΩ,
       37 pF filtered copy of the core, and the ring's resistor is 20 Ω. The drift fell to 0.15 to 0.40 ppm/ns with
       every tuning row met. The block decks start the bias at its running levels, and the loop bench holds no
       node. In CI tt and ss_hot at N = 24 and ss_hot and ff_cold at N = 12 lock with no hold.
     - ``crobit.ring_bench.drift_run`` and ``sensitivity_run``, ``test_drift_*``, ``test_sensitivity_*``,
       ``crobit.bias_bench``, the tuning bench's ``drift_ppm_per_ns`` and ``bias_sensitivity_ghz_per_v``, note on
       the ring pulling its bias line.
   * - 25
     - The transconductor's offset decides static_phase_error (34 to 77 mV σ over eight seeds at ss_hot).
     - serious
     - Open. ss_hot, N = 12 read 6.27 ps on the twin slice on the 2 MΩ bias line and 3.95 ps on the present line
       in CI, with the same fixed draw.
     - ``signoff/pending`` (gm_offset_budget).
   * - 26
     - The ring misses 3.0 to 6.0 GHz at the corner crossings.
     - serious
     - Open.
     - ``signoff/pending`` (corner_crossings).
   * - 27
     - The handoff hands over more frequency error than the sampling loop can hold, and LOCKED follows a count.
     - serious
     - Open.
     - ``signoff/pending`` (handoff_capture).
   * - 28
     - CI's critical path left no room for the doubled wire loads (98 of 120 minutes).
     - serious (bench)
     - Runs of a point side by side with each run's own CPU from wait4, the settling run without the buffer
       that the fitted ring drives (693 to 387 s at tt, N = 24), and the model bench's parts in workers (1248 to
       830 s at tt), the slice and twin cut to one cycle ahead of the step, the model bench's noise decks started
       from a recorded operating point (806 to 627 s at ff_cold), and a failed shunt not tried again on a point's
       later runs. The split deck's ring bounds the step to 3 ps only around the reference edges and the track
       windows, with 30 ps between them, which cut the settling run to about a third of its CPU a cycle (the model
       bench's step decks take the same bound, 2 ps and 10 ps, at a third of their CPU), and the settling cap rose from 160 to 240 cycles, so tt, N = 12 locks. A loop point still costs more than 1200 s,
       and ff_cold runs at half the step limit.
     - ``test_side_by_side_*``, ``test_run_records_the_cpu_of_its_own_process``, ``tests/test_model_bench.py``,
       ``test_ring_bounds_the_step_around_edges_and_windows``, CI's wall time in the README.

Review of the third release
---------------------------

A fifth review read the third release (the split run locked at every point). Its four cases are numbered on.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - model_agreement is met by a model that no signed-off row uses, and the model of record is 13.8 to 55.1 %
       off the slice.
     - serious
     - Open. model_agreement now prints the gap of the model of record (block figures, as the model bench), and
       the model on the in-situ figures is printed beside it as the check. The block bench's gap to the in-situ
       Kpd·Kcp is traced one change at a time: the amplitude (±0.8 ps of a ramp against ±3 ps of the ring's
       waveform) takes 13 to 22 % and the loop deck's draws another 19 % at ff_cold, and with both the loop's
       own Kpd·Kcp is 0.86 to 0.99 of the block figure; with the transistor ring driving sampler and
       transconductor on the ring bench's deck it is 0.91 to 0.94. The model bench is not yet built on it.
     - model_agreement, ``step_error_insitu_pct``, ``python3 -m benches.gain_ladder`` on the CI points at N = 24,
       ``tests/test_gain_ladder.py``, ``signoff/pending`` (model_agreement).
   * - 30
     - The static error and lock are read on an unsettled integral tail, from seven cycles started at the
       behavioural loop's state.
     - serious
     - The slice runs twelve cycles of the whole deck from the in-situ charge zero (leakage included) at the vtune
       where the ring runs on the channel, prints its trend over samples 1 to 5, and prints static_error_ps only
       where the trend is within 0.01 ps a cycle. The twin runs only where the trend exceeds that. The slices of
       this release still move 0.03 to 0.08 ps a cycle from the charge zero, so no settled static error is on
       record (open).
     - ``test_slice_trend_*``, ``test_charge_zero_*``, ``slice_trend_ps_per_cycle`` and ``charge_zero_ps`` of the
       loop bench, `make lock` in the README, note on the whole-deck slice.
   * - 31
     - CI cannot hold the doubled-wire configuration.
     - serious (bench)
     - The in-situ runs other than the gain run only at N = 24, the slice's twin only where the trend needs it,
       and the cost of each bench recorded in the README from CI. The bias's rows run as one instance each with
       solved draws in the loop decks and the ring's decks, every bias node within 0.2 µV of the row form over
       eight seeds at tt, ss_hot and ff_cold (tuning bench 993 to 698 CPU s at tt). A sensing probe on the divider
       bounds the step to 1 ps across div's falling edge, so the whole-deck runs at ff_cold keep the 3 ps limit
       (ff_cold, N = 24 took 1557 CPU s standalone), and a second probe does the same across the reference's edges
       with div high, where the in-situ gain run at ff_cold, N = 12 fell back to 1.5 ps. The loop bench's
       transconductor decks take the lumped rows as well (about half their CPU, Kpd·Kcp and linear range within
       31 ppm at ss_hot), the linear range runs beside the band's tuning and the leakage run beside the in-situ
       runs, and the tuning bench sweeps in three processes side by side and keeps only the vectors that it
       writes. Open: on a quiet machine CI took 52.1 minutes and about 17,900 CPU s, faults included (57.6 minutes
       and about 20,600 s in the run before on the same benches), ss_hot, N = 24 is over 1800 CPU s (1305 to 1950
       a point), the tuning bench over 600 s at tt and ff_cold (561 to 656, its start run from the disabled state
       252 to 303 s) and the model's step part over 300 s at ff_cold (277 to 303).
     - CI's wall time and each point's CPU in the README, ``test_the_ring_bench_places_the_bias_one_level_down``,
       ``test_ring_decks_take_the_lumped_cells_and_draws``, ``test_every_transistor_deck_holds_the_divider_probe``,
       ``test_lumped_decks_take_the_lumped_cells_and_their_draws_and_start_from_the_row_form``,
       ``test_single_run_decks_keep_only_the_vectors_that_they_write``, ``tests/test_tuning_bench.py``,
       ``signoff/pending`` (loop_cost, tuning_cost).
   * - 32
     - The transistor act latch is never judged in lock, and the benches hold clr low.
     - serious
     - Every whole-deck run drives clr high until half a cycle after the first reference edge, through a kit
       inverter, and the first reference edge falls on the divider's first edge. The slice's and twin's act is
       read from 0.2 ns after clr falls and is part of locked.
     - ``test_clr_falls_where_the_deck_says``, ``test_first_edge_*``, ``slice_act`` of the loop bench, `make lock`.

Cases found after the third release
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The loop's own bandwidth at ss_hot is 3.54 MHz, because the table was picked on block figures.
     - serious
     - Table picked again on whole-deck gain at every channel. About 3.7 MHz remains, which no table reaches.
     - bandwidth_low_loop_gain, ``benches/loop_gain.py``, ``signoff/pending``.
   * - 34
     - The README's range figures rest on an unstated mismatch draw, and its spur figures on five unsettled cycles.
     - minor
     - The draw is described, with band 0 at ff_cold without it. The spur figures are withdrawn.
     - The README's results table.
