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

The first release ran the whole deck at every corner, 200 ns at N = 24 and 240 ns at N = 12, and no point locked
within it (CPU below). The loop bench now runs the split run of the note on the split run at every point, and the
whole deck from a fifth of a period is `make lock`. Every run of the bench uses a 3 ps maximum step, 55 points a
cycle at 6 GHz, and the presets are measured at the same step.

A larger limit on the whole split deck gave no gain. At 6 ps and 10 ps the transient stopped with a time step too
small on the kit inverters, at the reference and divider-reset edges. With a tighter gmin, abstol and chgtol it ran
at 10 ps, but took 163 s against 184 s for 20 ns, because each step needed more Newton iterations. KLU was slower
than the default solver on the same deck.

The split deck's fitted ring now bounds the step itself (`$bound_step` in crobit_ring_va): 3 ps from the start
until 0.25 ns past the first reference edge, from 0.03 ns before to 0.25 ns after every edge of the reference, and
through every track window, with a 30 ps limit between them. Between those windows only the ring's phase, vtune and
the bias move. Scratch runs of the settling decks of the last CI, 41 cycles from the same start:

| point | step | CPU | largest change of a sampled error |
|---|---|---|---|
| tt, N = 12 | 3 ps throughout | 299 s | |
| tt, N = 12 | bounded, 30 ps between | 105 s | 0.009 ps |
| tt, N = 12 | bounded, 60 ps between | 100 s | 0.15 ps |
| tt, N = 12 | bound only at the start and in the windows, 30 ps | stopped at 6.14 ns (time step too small) | |
| ff_cold, N = 24 | 3 ps throughout | 303 s | |
| ff_cold, N = 24 | bounded, 30 ps between | 113 s | 0.18 ps at one sample, 0.03 ps after it |

The one sample at ff_cold that moved by 0.18 ps is read from a track pulse whose falling edge was interpolated
across a different pair of time points, so its size is that of the 3 ps grid itself. The settling run and its
calibration run take this bound; the whole-deck runs keep the 3 ps limit, because the transistor ring runs through
every step.

Where the time of the split deck goes was found by leaving blocks out of a 22 ns run (scratch decks at tt, not
kept): 217 s with every block, 147 s without the PFD, 143 s without the pump and 78 s without both. The settling
run therefore uses the model's PFD and pump, as the note on the split run explains.

## Recorded CPU of the first release

The sign-off run in CI on the first release took these ngspice CPU times per loop point, as printed by the bench:

| point | ngspice CPU | outcome |
|---|---|---|
| tt, N = 24 | 3879 s | not locked: the error slewed from 36.6 ps through zero at cycle 38 to -10.2 ps at cycle 50 |
| ss_hot, N = 24 | 3883 s | not locked: the error grew from 36.7 to 49.8 ps over 50 cycles |
| ss_hot, N = 12 | stopped at the preset | the settled ring missed 3.0 GHz by 1.4 per mille |
| ff_cold, N = 12 and 24 | stopped at once | the transconductor compliance deck had no operating point (mended since) |

## The 1.5 ps fallback at ff_cold

At ff_cold the whole-deck runs after the first preset fall back to a 1.5 ps limit, which doubles their CPU. The
failing preset of the last CI (ff_cold, N = 24, its second preset at 3 ps) was rerun in a scratch folder. It stops
at 7.379 ns with a time step of 4e-24 s on the internal drain node of the kit inverter that drives the static high
level. With 100 fF instead of 20 fF on the level nets it stops at the same instant. With the level nets driven by
ideal sources through 1 kΩ it runs past that instant and stops at 11.379 ns, exactly one reference period later, on
the level net itself. The cause is therefore in the deck at a fixed phase of the reference cycle, not in the
driver, and it is not found yet.
