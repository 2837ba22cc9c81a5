# Loop bench: the whole-deck slice and its twin

The slice of the split run starts the whole transistor deck in lock from the settling run's end state (vtune, C1
and vr as it ended, the reference placed so that the first sample meets the transistor ring at the settled error)
and runs seven reference cycles, the last six with the reference delayed by 3 ps. A twin of the same deck, started
from the same operating point with the reference left on its grid, runs beside it. The two agree to the last digit
up to the step, so their difference is the response to the step alone, and any start transient or drift that
they share cancels. One cycle ahead of the step is therefore enough. The twin gives the static error (mean of its
seven samples), the spur and the power over its six whole cycles.

The test fits the per-cycle decay of the difference, d(k) − d(k+1) = rate·d(k), by least squares
(`crobit.measure.step_decay`) and asks for a positive jump and a rate above its own standard error. The divider
must count N on every cycle of both runs. model_agreement is the largest gap between the difference and the
model's response to the same step, as a share of the step, and is printed whenever the step ran. The model of
record is built on the in-situ figures of the point (note on the loop gain in situ).

## Results

Split run in CI on this release (the README's run), transistor schematic for the slice and twin. Static error,
spur and power are printed only for a locked point, and the model step runs at N = 24 only.

| point | locked | twin static (ps) | spur (dBc) | power (mW) | decay a cycle, transistor and model in situ | model_agreement in situ, block figures (%) | slice and twin CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, N = 24 | 1 | 3.09 | −53.6 | 3.14 | 0.055 ± 0.010, 0.060 | 2.72, 13.8 | 582 |
| ss_hot, N = 24 | 1 | 1.71 | −54.5 | 2.79 | 0.284 ± 0.018, 0.331 | 6.20, 55.1 | 637 |
| ff_cold, N = 24 | 1 | 2.72 | −65.9 | 3.53 | 0.106 ± 0.016, 0.070 | 17.3, 12.5 | 1025 |
| tt, N = 12 | 0: settling spread 1.12 ps | | | | | | 545 |
| ss_hot, N = 12 | 1 | 3.95 | | | | | 574 |
| ff_cold, N = 12 | 1 | 0.73 | | | | | 1061 |

tt, N = 12 ends its 160-cycle settling run on the loop's integral tail. The longer run on which it locks is in
Loop bench: the split run. The slice also shows the sampler pulling the ring toward the sample, which no model of
the block figures carries. The in-situ runs measure that pull (note on the loop gain in situ).

## Failures and fixes

- The first test (0 < final < 0.9 of the jump after six cycles, against the slice's own level before the step)
  passed tt, N = 12 by 0.004 ps and failed tt, N = 24 by 0.0006 ps on the same slow loop. The slice was still
  leaving its start. Before the step its ring drifted from +65 to +125 ppm and its error rose by 0.1 ps a cycle,
  so the figure read the step on top of that drift. The twin removes it.
- ff_cold, N = 12 stopped in its preset, because the ring ran 2.7 % slow in its lead-in and the sampling error
  wrapped round a period between samples. The preset now takes coarse steps on the lead-in frequency first.
- At ff_cold the 3 ps step limit stopped on a collapsed step at 3.38 ns. Limits of 2.9 and 2.5 ps, xmu 0.45,
  trtol 1 and reltol 5e-4 were tried. The last two pass at 3 ps but cost more than the half step, so every
  whole-deck run after the first preset falls back to the 1.5 ps limit.
- At ff_cold the operating points of six runs failed at the higher shunts before one converged. A shunt that
  failed on a run of the point is no longer tried on its later runs, and the preset's secant keeps its slope
  across a fall-back.

## Open

- The model bench is not yet built on the in-situ figures.
- A point costs more than the 1200 CPU seconds planned (README, CPU of each bench).
