Design review
=============

The plan was reviewed twice before design work, by reading the requirements and the plan and working concrete
cases through them. The first round found eight faults, and the plan was changed for each. The second round found
five more cases in the parts that come with the logic and the monitor. The table keeps each case, its severity, what
we did about it and the test or run that covers it. A case whose part is not built yet stays open in
``signoff/pending``.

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
     - ``tests/test_loopeq.py`` (loop equations at R·C scales 0.64, 1 and 1.44 with the 1 ns delay, and the review's
       case). The model rows bandwidth_low, bandwidth_high and peaking come with the model.
   * - 2
     - 0.2 uA of net leakage on vtune gave 3.9 ps of static error at ss_hot, and the pump stayed on vtune in lock.
     - serious
     - At most 50 nA net on vtune at ss_hot, pump sources off in lock, act taken from the PFD pulse width.
     - ``vtune_leak_na`` of the loop bench with the loop open, at every corner (printed, and read at ss_hot);
       static_phase_error at N = 12 and 24.
   * - 3
     - The transconductor pair's offset (σ 21 mV) alone gave 3.75 ps of static error at 3.0 GHz.
     - serious
     - Every matched device of the transconductor built from at least 16 repeated instances.
     - static_phase_error with the fixed draw, and the offset sweep over eight seeds in the note on the
       transconductor's offset. The wide-range transconductor spreads by 20.6 mV (σ) at ss_hot, over the 8 mV that
       the budget gives it, so the budget stays open (``gm_offset_budget`` in ``signoff/pending``).
   * - 4
     - The helper loop sat on the filter zero, and lock took 3.0 to 4.0 us.
     - serious
     - Helper pump current per band from a fixed table (80 to 130 uA), lock windows opened at the handoff.
     - The logic's per-band pump table and the windows opened at the handoff (``rtl/crobit_logic.sv``). Row
       lock_time comes with the model bench in the sign-off; outside it the model bench reads 2.86 us at tt and
       3.45 us at ss_hot (note on the model bench). Open.
   * - 5
     - Lock windows raced the aligned edges, and loss of lock had no exit.
     - serious
     - Window boundaries on the reference falling edge, a search rerun after two failed re-acquisitions, then
       cal_fail.
     - Logic bench cases ``boundary_0`` and ``boundary_1`` (div edges drawn near the boundary) and
       ``lasting_loss``, row logic_bench.
   * - 6
     - The CI budget was exceeded, and the transistor loop needs 1.6 us or less per device evaluation.
     - serious
     - The loop bench fits only what its comparison needs, and a 10 ns slice of the transistor loop at ss_hot is
       timed first.
     - The slice timing and the split-run decision in the notes on loop run time and on the split run. The loop
       bench prints its own ngspice CPU time, and the README records CI's wall time.
   * - 7
     - Band overlap judged at the rails, where the output stacks have no headroom.
     - minor
     - The tuning bench takes its vtune limits from the measured output compliance of the transconductor and the
       pump at each corner.
     - tuning bench (``vtune_low_v``, ``vtune_high_v``), row band_overlap.
   * - 8
     - A harmonic lock at 6.25 GHz slips 160 ps a cycle and needs four cycles to leave a 380 ps zone.
     - minor
     - The plan says four cycles.
     - Logic bench case ``harmonic``, row logic_bench.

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
     - A selectable trim input of known duty (the output clock divided by two), trimmed on in the shipped
       sequence, and the bench allowed only that sequence.
     - Not built yet (monitor and logic). Open.
   * - 2
     - A resistive vmid divider can't preset the 82 pF filter before the band search at ss_hot (τ 0.86 us), so the
       fastest bands read about 6% slow and a top bit is kept wrongly.
     - serious
     - Preset the C1 node as well as vtune (built in crobit_filter), buffer vmid, and wait for settling before
       every search.
     - Preset switches in crobit_filter, and the logic's settling wait (SETTLE, 32 cycles) before every search,
       reruns included. The model's preset path is not fitted yet. Open (``preset_settling``).
   * - 3
     - Handoff and lock detection accept a 6 MHz frequency error that the sampling loop can't hold at 0.55 of
       nominal gain, so lock is asserted on a slipping loop.
     - serious
     - A quiet count derived from the capture reach, and the model's handoff run over starting phases and
       frequency errors.
     - The logic keeps the count as a parameter (64 cycles). The derivation in the note on capture asks for more,
       and the model's handoff run is not built. Open (``handoff_capture``).
   * - 4
     - With leakage pushing outwards the helper settles about 2 ps outside its own dead zone, where act never goes
       quiet and the handoff never comes.
     - serious
     - act's threshold wider than the pump's dead zone while the helper runs, at every corner and under mismatch,
       and vtune leakage in the model.
     - crobit_pump: both act taps sit behind the pump's own tap on one delay line, so act's narrow threshold lies
       20 to 70 ps above the dead zone at every corner (note on the pump's dead zone). The model part comes with
       the model.
   * - 5
     - An acquisition that can't reach its target never fails, so the search is never repeated and cal_fail stays
       clear.
     - serious
     - Count an acquisition as failed after a fixed number of reference cycles, and restart the search on a
       channel write.
     - Logic bench cases ``timeout`` and ``channel_write``, row logic_bench.

Review of the first loop
------------------------

The first closed loop, with every block in first-cut transistors, pulled in but did not lock. A third review read
its netlists, benches and notes. Each case below changed the design or the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The transconductor's weak-inversion pair covered ±70 mV (±2.6 ps at 6.0 GHz), so the saturated loop held
       about 80 ppm of frequency error, less than the preset and the helper hand it, and slewed from a fifth of a
       period.
     - serious
     - A capacitively coupled, degenerated pair with a linear range of 0.2 V or more at every corner, the capture
       reach computed at every loop point, and the preset tolerance and quiet count derived from it.
     - ``crobit.gm_bench.transfer`` at each corner (note on the transconductor); ``capture_reach_ppm`` and
       ``preset_error_ppm`` of every loop point; lock from a fifth of a period in the split run. The quiet count
       that the derivation asks for is not in the logic yet (``handoff_capture`` in ``signoff/pending``).
   * - 10
     - The whole-deck run was too short to show lock even for a healthy loop, and cost about 65 CPU minutes a
       corner.
     - serious
     - The split run at every corner in CI, its length taken from the fitted model's transient, and the whole deck
       from a fifth of a period as ``make lock``.
     - lock_typical and lock_corners on the split run; the recorded ``make lock`` result in the README; the note
       on the split run.
   * - 11
     - The transconductor's switched input shared charge with a 2 fF hold capacitor, halving Kpd and dragging vr
       toward vs.
     - serious
     - Hold capacitor 5 fF against a switched input of about 0.44 fF, a ratio of 11.
     - ``crobit.gm_bench.end_to_end`` at tt and ss_hot (at ff_cold the function rejects its own ramp placement,
       listed in the note on the transconductor).
   * - 12
     - The ring's Kv (2 to 6.6 GHz/V) broke the transconductor table, and Kcp was scaled from code 15.
     - serious
     - The ring tunes through a current-steering pair (2.2 GHz/V on average on the 6.0 GHz band at tt), the bands
       cover 3.0 to 6.0 GHz with at least 8.6 % overlap at every corner, and Kcp is measured per code at the
       pick and both its neighbours.
     - tuning bench (``kv_6g_ghz_per_v``, ``kv_min_ghz_per_v``, ``kv_max_ghz_per_v``); the loop bench's code
       pick. The model's bandwidth and peaking rows come with the model bench in the sign-off.
   * - 13
     - The behavioural model was linear with a fixed Kv, so it hid the slewing.
     - serious
     - The model's transconductor has the measured Kcp and a soft limit at the measured linear range, and its ring
       is fitted at each corner from the bench's own runs.
     - model_agreement at N = 24 on a small step, and ``large_step_gap_pct`` from a fifth of a period in the
       loop bench and in ``make lock``.
