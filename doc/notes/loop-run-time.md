# Loop bench: run time of the transistor loop

The closed loop on transistors places 752 BSIM-CMG devices (crobit_top with every block, the kit flip-flops of the
PFD and the kit inverters of the bench). Each device costs about 4.7 us per Newton iteration, and ngspice takes
about 3.3 iterations per time point, so one time point costs about 15 ms.

## Slice timing

A 10 ns slice of the closed loop was timed first, from preset codes and voltages, with a scratch deck of the
whole top level that is not kept in the project:

| corner | max step | wall time for 10 ns | points |
|---|---|---|---|
| ss_hot | 1 ps | 90 s (588 devices, before the pump existed) | 10043 |
| ss_hot | 2 ps | 72 s | 5044 |
| tt | 2 ps | 85 s | 5044 |

The behavioural loop settles to within 1 ps about 360 ns after a phase error of 0.225 of a period at tt (392 ns at
ss_hot), because the zero near 0.8 MHz leaves a slow tail of about a tenth of the step. At 2 ps a 500 ns run
projects to 60 to 70 minutes a corner, which is past the 30 minutes that the specification allows before the run
must be split.

## Decision

- Every run of the bench uses a 3 ps maximum step, which is 55 points a cycle at 6 GHz. The presets are measured
  at the same step, so the step moves the preset and the lock alike.
- The ring settles for 40 ns with the reference held low, then the loop runs for 340 ns at N = 24 (400 ns at
  N = 12). Lock is judged on the last 32 reference cycles.
- The whole transistor deck still runs at every corner in this release, and its CPU time is printed by the bench
  (`ngspice_cpu_s`). It is over 30 minutes a corner, so the split run of the architecture (the settling run on the
  behavioural ring and divider fitted at that corner, then ten reference cycles on transistors started in lock)
  comes with the model. The typical corner at N = 24 keeps the whole-deck run, since that row is met on it.
- CI runs the six loop points in parallel on eight cores, so its wall time is set by the slowest point.

## Recorded CPU

The sign-off run in CI (on the commit before the lock-only printing) took these ngspice CPU times per loop point,
as printed by the bench:

| point | ngspice CPU | outcome |
|---|---|---|
| tt, N = 24 | 3879 s | not locked: the error slewed from 36.6 ps through zero at cycle 38 to -10.2 ps at cycle 50 |
| ss_hot, N = 24 | 3883 s | not locked: the error grew from 36.7 to 49.8 ps over 50 cycles |
| ss_hot, N = 12 | stopped at the preset | the settled ring missed 3.0 GHz by 1.4 per mille |
| ff_cold, N = 12 and 24 | stopped at once | the transconductor compliance deck had no operating point (mended since) |
