# Loop bench: the whole-deck slice

The slice of the split run starts the whole transistor deck in lock from the settling run's end state, holds it for
four reference cycles and then delays the reference by 3 ps. Its first runs at tt did not show a loop in lock, and
four faults of the bench were found and mended. A fifth effect, in the circuit, is not explained yet. Every run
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
  the bench now holds ibf with a 1 nF capacitor through a switch until 0.5 ns before the earliest first reference
  edge (0.3 ns before it in the short tuning runs), and the cell runs alone from then on. The probe was not
  repeated with the hold in place.

## Not explained yet

- With the faults above mended, the slice at N = 24 starts at the settling run's static error (−3.1 ps) and moves
  by +0.8 ps a cycle toward zero before the step. The step is corrected in the right direction and ends at 3.99 ps
  against a jump of 4.86 ps, so the point meets the lock criterion, but the gap to the model's step response is
  102 %.
- In the run before the bias filter hold (static error −0.3 ps), the ring's frequency fell by 1.2 to 1.5 MHz after
  the step and stayed low for the six cycles, while vtune returned above its lock value and ibf, the tuning pair's
  centre node and the tail bias did not change at the step.

Both look like a pull of the sampler on the ring toward sampling at the crossing, about a quarter of the error a
cycle. The hold capacitor (5 fF) tracks the ring node through the 30 ps pulse and draws about 130 µA from it on the
rising edge, and how much of that falls on the edge depends on where the pulse lands. Neither the Verilog-A ring of
the settling run nor the model has such a path. This has not been measured directly. Two preset runs with the
sample placed a few picoseconds apart would give it, and a buffer between the ring and the sampler would remove it.

- At N = 12 the slice's error rises by about 1 ps a cycle from the start and through the step at tt (−1.6 to
  11.1 ps), and by 0.6 to 0.8 ps a cycle at ss_hot (0.5 to 10.2 ps), so the correction check fails at both. The
  cause was not probed.
- At ss_hot and N = 24 the preset runs read the ring's delay at one sample as anything from −5 to +2 ps, and the
  free-running frequency of two runs at the same vtune differed by about 500 ppm, so three secant steps left the
  preset 379 ppm from the channel and the point stops. The bias filter hold sets ibf to its operating point, and
  at 125 °C that is evidently not its value while the ring runs. A longer lead-in would cost about 14 s of ngspice
  CPU a nanosecond.

## Run cost

At tt the point takes 1100 to 1200 s of ngspice CPU standalone: tuning 330 to 360 s, the four preset runs 150 to
165 s, the settling run about 325 s and the slice 260 to 285 s.
