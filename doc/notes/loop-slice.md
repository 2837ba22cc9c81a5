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
  range is divided by the held-value gain. At N = 24 the pick moved from code 3 to code 2.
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

## Not explained yet

- At N = 24 the transconductor was rescaled (note on the transconductor's design), because with the true gain the
  point needed code 1. Three runs of `python3 -m benches.loop --corner tt --ndiv 24` followed, none locked:

  | run | bias | code | settling cycles | settling static (ps) | spread (ps) | slice jump, final (ps) | CPU (s) |
  |---|---|---|---|---|---|---|---|
  | 1 | earlier cell | 2 | 67 | 10.1 | 2.46 | 3.78, 4.34 | 1399 |
  | 2 | earlier cell | 2 | 140 (`--cycles 140`) | 10.8 | 1.79 | 4.38, 5.78 | 1843 |
  | 3 | 2 MΩ bias filter | 3 | 140 (`--cycles 140`) | 1.97 | 0.38 | 3.08, 4.05 | 2703 |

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

At tt the point takes 1100 to 1200 s of ngspice CPU standalone: tuning 330 to 360 s, the four preset runs 150 to
165 s, the settling run about 325 s and the slice 260 to 285 s.
