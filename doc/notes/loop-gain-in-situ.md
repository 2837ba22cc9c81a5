# Loop gain in situ

The loop bench runs the whole transistor deck with vtune forced through 10 Ω at the value where the ring runs on
the channel (the last preset run's frequency in lock and the fitted ring's local gain), from the last preset run's
start and crossings, with the reference about the settling run's error. The loop is open, and every block loads
the ring as in lock. The ring's bias node is left free on the low-impedance line, and clr is released half a
cycle after the first reference edge, as the controller does. crobit.insitu gives four runs. The gain run runs at
every point, because the slice starts at its charge zero (note on the whole-deck slice). The other three serve
the model_agreement point and run at N = 24 only:

| run | content |
|---|---|
| insitu_gain | samples at −3, −3, +3 and +3 ps about the settling run's error, charge per window from the forcing source less its low-phase baseline, and that baseline (the leakage into vtune) |
| insitu_kick | the same with gmen low, shift of ph2's rising crossings at each sample |
| insitu_kv_low, insitu_kv_high | reference held low, vtune at lock ± 5 mV, frequency from ph2 |

The first sample of a window run only conditions the hold capacitor and is left out. The other three pair each
sample's phase with that of the sample before it, which separates the gain for a phase held from cycle to cycle
(steady) from the part that a step meets first (own). The ring's shift at a sample is the step between straight
lines through ph2's crossings over 1.6 ns either side, so a steady drift cancels. The charge zero is the error at
which the window's charge plus the low-phase current times the reference period is zero over a cycle, on the plane
through the three samples' own and last phases.

## Results

Split run in CI on the release before this one (its README's run), transistor schematic, N = 24, with the runs
placed at the settling run's end vtune. Ratios are against the model's
figures, the block bench's end-to-end Kpd·Kcp and the fitted ring's Kv at lock.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kpd·Kcp in situ, ratio | 0.70 | 0.73 | 0.81 |
| Kv in situ, ratio | 1.03 | 1.01 | 1.10 |
| sampler's pull against the loop's correction | −0.03 | 3.50 | −0.35 |

A model step on the in-situ figures, its ring carrying the sampler's kick, follows the slice far closer than one
on the block figures at tt and ss_hot. Its figures are in Loop bench: the whole-deck slice.

## Why the transistor loop is slower

- The transconductor's path gives less than the block bench, whose own crobit_sspd and crobit_gm draw other
  threshold offsets than xtop.xgm, because the draw is keyed by the flattened name. In the first probes (tt,
  N = 24, earlier 2 MΩ bias line) the held value moved 1.10 V per ring volt in situ against 1.47 in the block
  bench. Each window in the deck also starts with a negative transient of 140 to 270 nA lasting about 0.5 ns.
- The sampler pulls the ring toward the sample. In the first probes at ss_hot the pull came mostly from the last
  sample's held value, which the hold capacitor shares with the ring node at the next track window. The
  architecture allows a tenth.
- Kv is not the cause. In situ it is within 10 % of the fitted ring's.

The model bench still runs on the block figures and its ring carries no pull, so its bandwidth and lock time are
not those of the transistor loop. The transconductor table was not picked again on the in-situ gain.

## Loss and pull in the fitted ring

crobit_ring_va has a track input. While track is above half the supply, each window delays the ring by
loss + kick·e + kick_last·e_last, spread over the window, where e is the timing error at the window's end from the
rising crossing of ph1 and e_last that of the window before. Every parameter defaults to zero. The nodes that hold
e_last move only with kick_last set, because they recut the time steps.

The model step uses the own-phase form, timed on the behavioural sampler. The settling run does not carry it,
because at tt, N = 24 the steady form moved its last sixteen errors by −0.04 ps and vtune by +0.07 mV against
the same run without it (584 and 611 s CPU). Its fitted ring is raised to the preset's sampled frequency, which
holds the loss.

## Sampler variants tried

On the tt, N = 24 state a pulse from the first tap (about 25 ps) and a hold capacitor emptied after each window
each gave an own-phase kick of 0.035 or more, so neither brings the pull under a tenth of the correction.
crobit_sspd is unchanged. A buffer between ring and sampler would remove the pull and was not built.
