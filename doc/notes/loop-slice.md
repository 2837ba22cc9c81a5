# Loop bench: the whole-deck slice

The slice of the split run starts the whole transistor deck in lock from the settling run's end state, holds it for
four reference cycles and then delays the reference by 3 ps. Its first runs at tt did not show a loop in lock, and
five faults of the bench were found and mended. Every run
below is `make loop CORNER=tt NDIV=24` (or `NDIV=12`) on the transistor schematic, and the probes are the same
slice deck rerun with more nets saved.

## Faults of the bench

- **Lost first sample.** The slice placed its first reference edge up to a period before the end of the lead-in,
  but kept only samples after the lead-in. At N = 12 the first sample fell before it, so the four cycles in lock
  held the step. The slice now keeps every sample from its first edge on.
- **Preset at a random phase.** The preset run measured the ring's delay at one sample and window with the sample
  wherever the lead-in left it. The sampler's kick on the ring depends on where the sample lands on the waveform,
  so the first preset run now only places the edge, and every later run samples the ring on its rising crossing,
  as in lock. The crossings after the placed sample are taken from the straight line through those before it,
  because the sample itself moves the crossing it lands on.
- **Kpd·Kcp.** The loop gain code was picked from the ring's slope and the Kcp of the transconductor's own bench.
  The sampling instant moves with the input level, so the held value changes by more (1.22 to 1.24 times at
  6.0 GHz, slope 26.7 V/ns) or less (0.62 times at 3.0 GHz) than the ring does at its crossing. The bench now
  measures the end-to-end gain (crobit.gm_bench.end_to_end) with a ramp of the ring's own slope at code 8, picks
  the code with it and measures it again at the pick. The model's loop takes that end-to-end Kcp, and its linear
  range is divided by the held-value gain. At N = 24 the pick moved from code 3 to code 2. The bench now takes
  the controller's code for the band (gm_code_of in the controller) and measures the end-to-end gain at that code
  only, so the loop runs as the product does.
- **Start of the ring's bias filter.** A probe of the slice saved the ring's internal bias node ibf (then 10 kΩ
  and 2 pF). The start of oscillation from the operating point pushed it 75 µV above ibn, and it fell back by about
  10 µV a cycle (a time constant near 35 ns) through the whole slice. The ring gains about 48 GHz/V from that node
  (Jitter estimate, section Bias noise), so the ring slowed by about 2 MHz over the slice. Every whole-deck run of
  the bench holds ibf with a 1 nF capacitor through a switch through the start. The short tuning runs release it
  0.3 ns before their first reference edge and the whole-deck run of `make lock` 0.5 ns before its first edge.
  The preset and the slice keep it for their whole length (next item).

- **Bias not settled in the short runs.** A probe reran the N = 12 slice deck at tt with the reference held low
  and vtune forced, so the transistor ring ran free from its operating point with the bias filter hold released
  at 3.5 ns. Its frequency rose steadily, from +107 ppm in the first 4 ns to +868 ppm at 38 to 42 ns, while ibf
  rose by 70 µV and ibn by 29 µV. ibf ended 35 µV above ibn and still climbing, so the running ring draws a
  current of a few nanoamperes out of its bias filter that the operating point does not have, and the shared bias
  line answers it with a time constant far beyond the run. The preset, which measured the ring in the first
  nanoseconds, therefore saw another ring than the slice. In the slice at N = 12 the ring ran between samples
  +164 ppm off the channel in its first cycle and +402 ppm in its fourth, which is the 1 ps a cycle that the
  slice showed. Every run of the preset and the slice now keeps the hold for its whole length, so the ring sees
  the bias of its operating point throughout, and the preset runs four reference cycles with the ring sampled on
  its crossing and vtune forced. The drift of the sampling error from the second sample on gives the ring's
  frequency in lock with the sampler's and the window's kicks in it, in place of the free-running line and the
  delay at one sample. The whole-deck run of `make lock` still releases the hold before its first edge, because
  it is long enough for the loop to follow the bias.

With this, the tt N = 12 point holds its error at −4.8 to −5.0 ps for the four cycles before the step, jumps by
3.0 ps and comes back by 0.1 ps a cycle (`make loop CORNER=tt NDIV=12`, locked, static error 4.94 ps, spur
−61.2 dBc, 1539 s of ngspice CPU). Between samples the ring now runs within +7 to +113 ppm of the channel.

## Node shunt and band plates

The loop bench at ss_hot did not start the slice in lock in the previous sign-off run. At N = 12 its errors fell
from -4.0 to -114.8 ps over eleven samples, and at N = 24 it slipped after five, although the preset runs had put
the ring within 67 and 47 ppm of the channel. The probes below reran decks kept from that run (transistor
schematic) with the change named.

- **Node shunt of the slice.** The slice's operating point failed at the 1 TΩ node shunt of its preset runs, so the
  slice ran at 10 GΩ. The shunts draw their current through the 2 MΩ bias filter. The preset deck of ss_hot,
  N = 12 rerun at 10 GΩ put ibn at 0.383653 V against 0.384199 V at 1 TΩ, and its ring ran at 2.9888 GHz
  against 3.0001 GHz, 3700 ppm slow at the same forced vtune. A run placed on another run's crossings now keeps
  that run's kick, shunt and step limit, or fails, and takes that run's operating point (the initial transient
  solution of its log) as the nodeset of every node that its own .ic leaves free. With that nodeset the ss_hot
  slice deck converged at 1 TΩ and its ring ran at 2.99986 GHz. A run with no placed run still tries every shunt
  from the highest down: letting later runs start at the shunt that last converged took ff_cold, N = 12 down to
  1 GΩ, where the ring ran 13800 ppm slow and the preset steps diverged.
- **Floating band plates.** The plates of the off band switches settled through their resistors in 8.7 ns after
  the start. In the tt, N = 24 preset deck the plates of stage 0 averaged 0.49, 0.56, 0.61 and 0.64 V over the
  four sampled cycles and the ring ran -101, -29, +23 and +56 ppm off the channel, so the preset measured a ring
  that was still speeding up, and after the slice's step the error kept rising by 0.15 to 0.26 ps a cycle at
  tt, N = 24 and ss_hot, N = 12. The resistors are now a tenth of their first values (note on the floating band
  plates).

With both, the loop points of this release (`python3 -m benches.loop --corner C --ndiv N`, transistor schematic
for the presets and the slice; the ff_cold rows from the CI run of commit 328d552) read:

| point | settling static, spread (ps) | slice before the step (ps) | jump, final (ps) | locked |
|---|---|---|---|---|
| tt, N = 12 | 1.78, 0.84 | -1.95 to -2.06 | 3.06, 2.75 | 1 (static 2.01 ps, spur -63.3 dBc, 1.40 mW) |
| tt, N = 24 | 4.93, 0.85 | -4.67 to -4.81 | 3.06, 2.754 | 0 |
| ss_hot, N = 12 | 6.82, 0.23 | 6.13 to 6.30 | 3.00, 3.22 | 0 |
| ss_hot, N = 24 | 0.58, 0.28 | -0.42 to -1.89 | 2.03, -0.40 | 0 |
| ff_cold, N = 24 | 3.20, 0.91 | | 2.53, 2.25 | 1 (static 3.25 ps, spur -63.3 dBc, step gap 35.1 %) |
| ff_cold, N = 12 | | | | stops: the five preset steps end 1905 ppm off the channel |

At tt, N = 24 the slice starts in lock and corrects with the right sign, but by 0.31 ps in six cycles, so the
final error is 0.0006 ps above the 0.9 of the jump that the bench asks for. At ss_hot, N = 12 (code 5) the error
still rises by 0.02 to 0.08 ps a cycle after the step, and at ss_hot, N = 24 the slice drifts by -0.26 to
-0.78 ps a cycle before the step, so its level in lock is not settled. The transistor loop corrects the step far
more slowly than the model, whose bandwidth at these points is 5 to 10 MHz. A kick of the sampler on the ring that
moves with the sampling phase would slow the correction in this way, but it was not measured.

## Not explained yet

- At N = 24 the transconductor was rescaled (note on the transconductor's design), because with the true gain the
  point needed code 1. Three runs of `python3 -m benches.loop --corner tt --ndiv 24` followed, none locked:

  | run | bias | code | settling cycles | settling static (ps) | spread (ps) | slice jump, final (ps) | CPU (s) |
  |---|---|---|---|---|---|---|---|
  | 1 | earlier cell | 2 | 67 | 10.1 | 2.46 | 3.78, 4.34 | 1399 |
  | 2 | earlier cell | 2 | 140 (`--cycles 140`) | 10.8 | 1.79 | 4.38, 5.78 | 1843 |
  | 3 | 2 MΩ bias filter | 3 | 140 (`--cycles 140`) | 1.97 | 0.38 | 3.08, 4.05 | 2703 |
  | 4 | plate resistors a tenth, slice on the preset's shunt | 3 | 86 | 4.93 | 0.85 | 3.06, 2.754 | 1543 |

  On the earlier bias the settling run drifted to −13 ps over 400 ns while the sampler's reference average vr
  swung from 0.443 to 0.483 and down to 0.369 V, far slower than the model. On the new bias it settles to about
  −2 ps, and the slice holds −2.1 to −2.5 ps before the step. After the step the error keeps rising by 0.2 ps a
  cycle. Between samples the transistor ring ran −1, +73, +120 and +148 ppm off the channel in the four cycles
  before the step, at a vtune that moved by 0.07 mV and with its bias node held, so some other node of the ring
  or its bias is still settling from the operating point. This was not probed further.
- In the run before the bias filter hold (static error −0.3 ps), the ring's frequency fell by 1.2 to 1.5 MHz after
  the step and stayed low for the six cycles, while vtune returned above its lock value. A pull of the sampler on
  the ring toward sampling at the crossing was suspected. The hold capacitor (5 fF) tracks the ring node through
  the 30 ps pulse and draws about 130 µA from it on the rising edge. This has not been measured directly.

## Run cost

On this release a point at tt or ss_hot takes 1430 to 1590 s of ngspice CPU standalone, with four to six other
benches running on the same machine: block runs 13 to 17 s, band, vtune and the transconductor at the
controller's code 290 to 330 s, the preset runs 240 to 370 s, the settling run 580 to 600 s and the slice 230 to
260 s. The band search on single-band decks of the ring took the band pick from 190 s to about 20 s, and taking the
controller's code for the band left out four Kcp runs (about 180 s). Every run writes its CPU to cpu.txt in its
folder.
