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

Split run in this release's CI (commit 7696ac9), transistor schematic, N = 24, with the runs placed at the vtune
where the ring runs on the channel. Ratios are against the model's figures, the block bench's end-to-end Kpd·Kcp
and the fitted ring's Kv at lock.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Kpd·Kcp in situ (µA/rad) and its ratio | 0.441, 0.69 | 0.297, 0.76 | 0.726, 0.66 |
| Kv in situ, ratio | 1.03 | 1.01 | 1.08 |
| sampler's pull against the loop's correction | 0.04 | 3.53 | −0.38 |

A model step on the in-situ figures, its ring carrying the sampler's kick, follows the slice far closer than one
on the block figures at tt and ss_hot. Its figures are in Loop bench: the whole-deck slice.

## Why the block bench reads more gain than the loop

`python3 -m benches.gain_ladder POINT` runs crobit_sspd and crobit_gm alone, on the header, cells and band of a
finished loop point, from the block bench as the loop bench runs it to the sampler and transconductor driven as
the loop drives them, one change a step, and sets the point's in-situ Kpd·Kcp over each step. The ring's waveform
is one period of the sampled node from the point's last free run of the whole deck (`gm_bench.ring_shape`), repeated
with its rising crossing where the ramp crossed. The last step runs the transistor ring itself
(`gm_bench.ring_end_to_end`). Run on the CI points at N = 24 of this release (commit 2b72104; the run before on the
same benches gave the same figures), transistor schematic; Kpd·Kcp in µA/rad, and in situ over it in brackets:

| step | change | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| ramp | the block bench: a 25 ps ramp, offsets ±0.02 V at the ring's slope (±0.8 ps) | 0.644 (0.685) | 0.391 (0.760) | 1.091 (0.665) |
| ramp_draw | the loop deck's draws (xtop names) on sampler, transconductor and bias | 0.651 (0.677) | 0.395 (0.753) | 0.882 (0.823) |
| shape | the ring's waveform in place of the ramp, own draws | 0.639 (0.691) | 0.378 (0.786) | 0.941 (0.771) |
| shape_wide | offsets ±3 ps, the in-situ runs' placements | 0.499 (0.885) | 0.328 (0.906) | 0.745 (0.974) |
| wide_draw | the loop deck's draws | 0.523 (0.844) | 0.337 (0.882) | 0.793 (0.915) |
| wide_vtune | out held at the channel's vtune, not vdd/2 | 0.519 (0.850) | 0.337 (0.883) | 0.785 (0.924) |
| alternate | offsets −3, +3, −3, … ps, each sample after one of the other sign | 0.494 (0.893) | 0.345 (0.862) | 0.734 (0.989) |
| ring | on its own: the ring bench's deck at the band and the channel's vtune drives the sampler, the transconductor on vtune, windows at −3, −3, +3, +3 ps about the ring's own crossings, the loop's draws | 0.469 (0.941) | 0.320 (0.929) | 0.794 (0.914) |
| in situ | the whole deck with vtune forced, samples at −3, −3, +3, +3 ps | 0.441 | 0.297 | 0.726 |

The ramp step gives the loop bench's block figure of the same CI to four digits. What each step shows:

- The amplitude is the largest cause. From ±0.8 ps to ±3 ps on the ring's waveform the figure falls by 22 % (tt),
  13 % (ss_hot) and 21 % (ff_cold), while the held value per ring volt moves by 4 % or less, so the charge per
  held volt compresses at about ±0.1 V of held value, well inside the transfer bench's linear range (0.29 V at tt),
  whose input is held for three cycles. With alternating offsets the charge of the same offset still drifts from
  cycle to cycle (at tt, in a first run of that step with the waveform taken from the in-situ run, −2.93, −2.62
  and −2.49 × 10⁻¹⁶ C at −3 ps), so the transconductor keeps a state over
  cycles. The in-situ runs sample at ±3 ps, and no in-situ run at ±0.8 ps was made, so it is not known whether the
  transistor loop's small-signal gain is the block bench's.
- The draw matters at ff_cold only: the loop deck's draws on the block deck take 19 % off the ramp figure there and
  move tt and ss_hot by 1 to 2 %.
- The ring's waveform in place of the ramp lowers the held value per ring volt from 1.54 to 1.28 at tt (the ramp
  starts 12 ps before the sampling instant, so an earlier ramp also leaves the hold capacitor longer to follow),
  but the charge per ring volt hardly moves at tt and ss_hot (−1 and −3 %); at ff_cold it falls by 14 %.
- The output level moves the figure by 1 % or less.

After the alternate step the block figure is still 1 % (ff_cold), 12 % (tt) and 16 % (ss_hot) above the in-situ
one. The ring's node moves by 8 to 14 mV while the window is open (ph1 in the tt and ss_hot in-situ runs against
the same phase a ring period earlier), back to within 4 mV at the pulse's falling edge, and the sampler's pull
moves the ring's phase: in a first run of the ring step at ss_hot the last window sat 1.6 ps from the crossing where 3 ps was
placed. With the transistor ring driving sampler and transconductor, the loop's own figure is 0.91 to 0.94 of the
block run's at every corner, within the tenth that the model needs; what is left (the divider, PFD, pump and filter
of the whole deck, the 2 ps step of the ring's deck against 3 ps) was not split further. The ring step took 114 to
136 CPU s a corner (free run, sampled run, pulse delay), the other runs 30 to 33 s on the ramp and 97 to 124 s on
the ring's waveform, whose 60 points a period are each a breakpoint of the source. The model bench still takes
the ramp's figure.

### Failures met in the ladder's runs

- The ring-driven run first drove the reference through the ring deck's single kit inverter, while the windows
  were placed with the pulse delay of the other benches' chain (100 Ω and two INVx2); the pulses fell about 9 ps
  ahead of their placements at tt, and the run stopped on its offset check. The run now takes the same chain.
- At ff_cold the ring deck's free run failed its operating point with ph0 held at 0.1 V. As in the ring bench, it
  is tried again with ph0 held at vdd − 0.1 V, and the sampled run starts as the free run did.
- The ring's waveform at 240 points a period cost 433 CPU s a run, each point being a breakpoint of the source; at
  60 points (2.8 ps at 6 GHz, about the step limit) 97 to 124 s.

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
