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
the slice and twin, with the machine shared by other runs, so the CPU figures read high. The tt, N = 24 run came
before the model step on the in-situ figures was added to the bench; its figures for that model (marked *) are
from the same model step run afterwards on that run's in-situ figures.

| point | locked | twin static (ps) | jump, final (ps) | decay a cycle, transistor | model in situ, end to end | model_agreement in situ, end to end (%) | spur (dBc) | power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, N = 24 | 1 | 4.55 | 2.84, 1.81 | 0.081 ± 0.010 | 0.101*, 0.142 | 5.2*, 19.5 | −53.2 | 1.33 | 2368 |
| ss_hot, N = 24 | 1 | 1.64 | 2.80, 0.49 | 0.266 ± 0.015 | 0.308, 0.104 | 5.7, 40.7 | −52.6 | 1.19 | 2101 |
| ff_cold, N = 24 | 0: settling spread 1.19 ps | | 2.74, 2.66 | 0.0058 ± 0.0023 | −0.002, 0.126 | 11.9, 41.1 | | | 3511 |
| ff_cold, N = 12 | 1 | 0.14 | 2.95, 1.04 | 0.162 ± 0.025 | | | −66.2 | 1.69 | 4096 |

The model on the in-situ figures follows the transistor loop at every corner, including the near-zero decay at
ff_cold, N = 24, where the whole deck's Kv at lock is 0.54 of the fitted ring's and the sampler pushes the ring
away from the sample. ff_cold, N = 12, which stopped in its preset on the last release (the ring ran 2.7% slow in
its lead-in and the sampling error wrapped round a period between samples), now takes coarse preset steps on the
lead-in frequency and locks.

## Run cost

At tt, N = 24 the point took 2368 s of ngspice CPU with the machine shared: band, vtune and the transconductor
281 s, three preset runs 358 s, the settling run 560 s, slice and twin 624 s, the in-situ runs 458 s. The same
settling run took 387 s on a quiet machine. At ff_cold every whole-deck run after the first preset ran at the
1.5 ps step limit, because the 3 ps limit stopped on a collapsed step at 3.38 ns (tried also at 2.9 and 2.5 ps,
with xmu 0.45, trtol 1 and reltol 5e-4: the last two pass at 3 ps but cost more than the half step), and the
operating points of six runs failed at the higher shunts before one converged. A shunt that failed on a run of
the point is no longer tried on its later runs, and the preset's secant keeps its slope across a fall-back.

## Open

- The figures above were measured with the ring's bias node held by a bench switch and 1 nF, on the 2 MΩ bias
  line. The bench no longer holds it, and the runs of the low-impedance line are in the README.
- The model bench is not yet built on the in-situ figures.
- A point costs more than 1200 CPU seconds.
