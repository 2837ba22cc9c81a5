# Loop bench: the whole-deck slice and its twin

The slice of the split run starts the whole transistor deck in lock from the settling run's end state (vtune, C1
and vr as it ended, the reference placed so that the first sample meets the transistor ring at the settled error)
and runs seven reference cycles, the last six with the reference delayed by 3 ps. A twin of the same deck, started
from the same operating point with the reference left on its grid, runs beside it. The two agree to the last
digit up to the step, so their difference is the response to the step alone, and whatever start transient or
drift the two share cancels. One cycle ahead of the step is therefore enough. The twin gives the static error
(mean of its seven samples), the spur and the power over its six whole cycles.

The slice's test fits the per-cycle decay of the difference, d(k) − d(k+1) = rate·d(k), by least squares
(`crobit.measure.step_decay`) and asks for a positive jump and a rate above its own standard error. The divider
must count N on every cycle of both runs. model_agreement is the largest gap between the difference and the
model's response to the same step, as a share of the step, and is printed whenever the step ran. The model of
record is built on the in-situ figures of the point (note on the loop gain in situ).

## Why the twin

The earlier test (0 < final < 0.9 of the jump after six cycles, against the slice's own level before the step)
passed tt, N = 12 by 0.004 ps and failed tt, N = 24 by 0.0006 ps on the same slow loop. The slice was still
leaving its start: before the step its ring drifted from +65 to +125 ppm and its error rose by 0.1 ps a cycle
(note on the loop gain in situ), so the old figure read the step on top of that drift.

## Results

Split run, standalone on this release (`python3 -m benches.loop --corner C --ndiv N`), transistor schematic for
the slice and twin.

| point | locked | twin static (ps) | jump, final (ps) | decay a cycle, transistor | model | model_agreement (%) | spur (dBc) | power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 24 | 1 | 4.36 | 2.83, 1.82 | 0.080 ± 0.009 | 0.143 | 20.3 | -53.1 | 1.33 | 1400 |
| tt, N = 12 | 1 | 1.59 | 2.91, 1.83 | 0.083 ± 0.014 | | | -63.6 | 1.40 | 1307 |
| ss_hot, N = 24 | 1 | 1.80 | 2.79, 0.49 | 0.268 ± 0.014 | 0.106 | 40.3 | -54.7 | 1.19 | 1419 |
| ss_hot, N = 12 | 1 | 6.39 | 2.95, 2.61 | 0.024 ± 0.006 | | | -62.0 | 1.25 | 1330 |
| ff_cold, N = 24 | 0 | | 2.72, 2.64 | 0.0056 ± 0.0022 | 0.128 | 40.8 | | | 2621 |
| ff_cold, N = 12 | stops in its preset, 1905 ppm off the channel | | | | | | | | |

At ff_cold, N = 24 the settling run had not settled (spread 1.19 ps over its last 16 cycles against 1.0 ps), so
the point reads unlocked although its slice corrects with the right sign. The transistor loop there decays twenty
times more slowly than the model, which the in-situ figures at tt (Kpd·Kcp at 0.55 of the end-to-end figure) do
not explain. At ss_hot, N = 24 the
transistor loop decays 2.5 times faster than the model. ss_hot, N = 12 misses static_phase_error by 1.39 ps.

## Run cost

At tt, N = 24 the point took 1400 s of ngspice CPU: band, vtune and the transconductor 231 s, two preset runs that
sample 219 s, the settling run 387 s, slice and twin 504 s side by side. The settling run leaves out the buffer,
which the fitted ring drives as an ideal source on an ideal supply, so nothing of it reaches the loop; that took
the run from 693 to 387 s. At ff_cold, N = 24 six preset runs took 757 s and each slice 435 s. Every run writes
its CPU to cpu.txt in its folder, from the child's own rusage, so runs side by side each get their own figure.

## Open

- The ring's bias node is still held by a bench switch and 1 nF through the presets and both slices (note on the
  ring pulling its bias line).
- The model is not yet built on the in-situ figures, and the settling run's ring carries neither the sampler's
  phase loss nor its pull.
- A point costs more than 1200 CPU seconds.
