# Loop gain in situ

At every loop point the loop bench runs the whole transistor deck at the slice's own state (the settling run's
lock vtune, the last preset run's start and crossings) with vtune forced through 10 Ω, so the loop is open and
every block loads the ring as in lock. crobit.insitu gives four runs, which run beside the slice and its twin:

| run | content |
|---|---|
| insitu_gain | reference edges that sample the ring at −3, −3, +3 and +3 ps about the lock point; the charge per window from the forcing source less its low-phase baseline |
| insitu_kick | the same with gmen low; the shift of ph2's rising crossings at each sample |
| insitu_kv_low, insitu_kv_high | reference held low, vtune at lock ± 5 mV; frequency from ph2 |

The first sample of each window run only conditions the hold capacitor and is left out. The other three pair
each sample's own phase with the phase of the sample before it, so the gain for a phase that holds from cycle to
cycle (steady) is told apart from the part that a step meets first (own). The ring's shift at a sample is the step
between the straight lines through ph2's crossings over 1.6 ns before and after it, which cancels a steady drift.
The figures below were measured with the ring's bias node held, on the 2 MΩ line. These runs now leave it free
on the low-impedance line (note on the ring pulling its bias line).

## Results

Transistor schematic, `python3 -m benches.loop --corner C --ndiv N`, standalone on this release. The model's
figures are the end-to-end Kpd·Kcp of the block bench and the fitted ring's Kv at lock.

| point | Kpd·Kcp in situ (µA/rad), ratio | Kv in situ (GHz/V), ratio | loop correction a cycle, ratio | sampler loss (ps) | kick gain, steady (own, last) | pull share of the correction |
|---|---|---|---|---|---|---|
| tt, N = 24 | 0.396, 0.52 | 4.07, 1.04 | 0.101, 0.54 | 0.20 | 0.035 (0.070, −0.035) | 0.35 |
| ss_hot, N = 24 | 0.298, 0.49 | 3.29, 0.95 | 0.074, 0.47 | 0.77 | 0.273 (0.064, 0.208) | 3.68 |
| ff_cold, N = 12 | 1.420, 0.71 | 3.09, 1.36 | 0.221, 0.97 | −0.18 | −0.057 (−0.009, −0.049) | −0.26 |

CPU of the four runs: 457 s at tt, 330 s at ss_hot and 648 s at ff_cold (ff_cold at the 1.5 ps step limit), with
the machine shared.

## What makes the transistor loop slow

- The transconductor's path gives half of what the model took from the block bench. In situ the held value moves
  1.10 V per ring volt against 1.47 in the end-to-end bench, and the charge per held volt is 0.74 of its figure.
  The block bench places its own crobit_sspd and crobit_gm, whose devices draw other threshold offsets than
  xtop.xgm in the deck, because the draw is keyed by the flattened name. Each window in the deck also starts with
  a negative transient of 140 to 270 nA that settles in about 0.5 ns.
- The sampler pulls the ring toward the sample. At ss_hot the pull is 3.7 times the loop's own correction and
  comes mostly from the last sample's held value, which the hold capacitor shares with the ring node at the next
  track window. The architecture allows a tenth.
- Kv is not the cause, apart from ff_cold, N = 12, where the whole deck's Kv is 1.36 times the fitted ring's.

A model step built on these figures (Kpd·Kcp and Kv in situ, and the ring carrying the sampler's own-phase and
last-phase kick) agrees with the slice within 5.2% at tt and 5.7% at ss_hot, N = 24, where the model on the
end-to-end figures is 19.5% and 40.7% off (note on the split run). The model bench still runs on the end-to-end
figures, so its bandwidth and lock time are not yet those of the transistor loop.

## Loss and pull in the fitted ring

crobit_ring_va has a track input. While track is above half the supply, its excess phase is driven so that each
window delays the ring by loss + kick·e + kick_last·e_last, spread over the window, where e is the timing error at
the end of the window from the rising crossing of ph1 and e_last that of the window before. Every parameter
defaults to zero, which leaves the ring as it was. The nodes that hold e_last move only with kick_last set,
because they recut the time steps. The model step of the loop bench uses the own-phase form, with the window
measured on the behavioural sampler. In the settling run of the split top at tt, N = 24 the steady form moved the
last sixteen errors by −0.04 ps and vtune by +0.07 mV against the same run without it (584 and 611 s CPU), so the
loop bench's settling run does not carry it. Its fitted ring is raised to the preset's sampled frequency, which
holds the loss at the preset's sampling phase.

## Sampler variants tried

A pulse from the first tap (about 25 ps) and a hold capacitor emptied after each window, on the tt, N = 24 state,
gave an own-phase kick of 0.035 or more, so neither brings the pull under a tenth of the correction. crobit_sspd
is unchanged. A buffer between ring and sampler, which would remove the pull, was not built.
