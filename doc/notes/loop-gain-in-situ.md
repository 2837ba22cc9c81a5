# Loop gain in situ

crobit.insitu runs the whole transistor deck at a loop point's lock state with vtune forced at its lock value through 10 Ω, so the loop is open and every block loads the ring as in lock. Four runs are independent and can run side by side:

| run | content | CPU at tt, N = 24 (s) |
|---|---|---|
| insitu_gain | reference edges so that the ring is sampled at −3, −3, +3 and +3 ps about the lock point, charge per window from the forcing source less its low-phase baseline | 120 |
| insitu_kick | the same with gmen low, shift of ph2's rising crossings at each sample | 132 |
| insitu_kv_low, insitu_kv_high | reference held low, vtune at lock ± 5 mV, frequency from ph2 | 29, 23 |

The first sample of each window run only conditions the hold capacitor and the transconductor and is left out. The other three pair each sample's own phase with the phase of the sample before it, so the gain for a phase that holds from cycle to cycle (steady) is told apart from the part that a step meets first (own). The ring shift at a sample is the step between the straight lines through ph2's crossings over 1.6 ns before and after it, which cancels a steady drift of the ring. The sampling errors are measured on ph1 as the loop bench does.

## Results at tt, N = 24

Transistor schematic, `python3 -m crobit.insitu build/loop/tt_n24_split OUT --drift-ps 3.3 --shift-ps -3.2` on the split run of `python3 -m benches.loop --corner tt --ndiv 24` (band 28, code 3, lock vtune 0.30758 V, settling static error −4.93 ps). The model figures are that run's end-to-end Kpd·Kcp and the fitted ring's gain at lock.

| figure | model | in situ | ratio |
|---|---|---|---|
| Kpd·Kcp (µA/rad) | 0.760 | 0.418 | 0.55 |
| held value per ring volt | 1.47 | 1.10 | 0.75 |
| Kcp per held volt (µA/V) | 0.768 | 0.568 | 0.74 |
| Kv at lock (GHz/V) | 3.93 | 4.07 | 1.03 |
| correction Kpd·Kcp·R·Kv·Tref | 0.188 | 0.107 | 0.57 |
| sampler loss per sample (ps) | 0 | 0.16 | |
| sampler kick gain, steady | 0 | 0.024 (0.22 of the correction) | |
| sampler kick gain, own phase | 0 | 0.068 (0.63 of the correction) | |

The kick is positive, so the sampler's pull corrects the phase error in the same direction as the loop. The held value carries 2% of the last sample, so the sampler tracks anew each pulse.

## What makes the transistor loop slow

- The loop's own correction is 0.57 of the model's. Kv is not the cause. The held-value gain in situ is 1.10, not the 1.47 of the end-to-end ramp, and the transconductor's charge per held volt is 0.74 of the end-to-end figure. The end-to-end bench places its own crobit_sspd and crobit_gm, whose devices get other mismatch draws than xtop.xgm in the deck, because the draw is keyed by the flattened name. In the deck the charge per window crosses zero with vs about 70 mV below vr.
- Inside every window the transconductor's output starts with a negative transient of 140 to 270 nA that settles in about 0.5 ns, so the window charge is well below Gm times the held difference over the window.
- The sampler's pull is 0.22 of the loop's correction for a held phase and 0.63 for the first sample after a step, against the tenth that the architecture allows. The model does not carry it.
- The split slice was not in equilibrium when the step came. Between samples its ring ran +65 to +125 ppm off the channel over the four cycles in lock while vtune rose by 0.07 mV, and its error rose by 0.1 ps a cycle just before the step. The 0.08 ps a cycle that it corrected after the step is measured against that trend.

These figures account for about a factor of two between the model and the slice, not the whole gap. A step judged against a twin run without the step is still needed.

## Loss and pull in the fitted ring

crobit_ring_va can take the sampler's loss and pull on its own phase. It has a track input, and while track is above half the supply its excess phase is driven so that each window delays the ring by loss + kick·e + kick_last·e_last, spread evenly over the window. e is the timing error at the end of the window from the rising crossing of ph1, taken through atan2 of the sine and cosine of ph1's angle, and e_last is that of the window before. phx carries the delay to the behavioural divider. crobit.split.split_top ties track to the sampler's pulse (xsspd.pulse, which ngspice names alike inside crobit_top_split) and passes the four parameters.

| parameter | unit | default | tt, N = 24, steady form | tt, N = 24, own-phase form |
|---|---|---|---|---|
| loss | ps, at zero error | 0 | 0.282 | 0.282 |
| kick | | 0 | 0.0241 | 0.0677 |
| kick_last | | 0 | 0 | −0.0436 |
| window | ps, at half the supply | 63 | 63.2 | 63.2 |

The in-situ loss of 0.163 ps holds at the settled error of −4.93 ps, so the loss at zero error is 0.163 + 0.0241 × 4.93 ps. With every parameter at zero the ring runs as before. The nodes that hold e_last move only with kick_last set, because their time constants recut the time steps, and in the settling run they brought steps of about 0.1 ps into the sampled errors. We therefore use the steady form for the settling run, where the error changes by less than 0.06 ps a cycle over the last sixteen samples, and keep the own-phase form for step responses.

Settling run of the split top at tt, N = 24 (86 cycles, on the preset and fit of the loop bench's run), against the same run with no pull:

| ring | static error (ps) | spread (ps) | drift (ps a cycle) | vtune (mV) | C1 (mV) | vr (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| no pull | −4.839 | 0.807 | 0.054 | 307.577 | 307.470 | 402.36 | 611 |
| steady form | −4.884 | 0.793 | 0.053 | +0.069 | +0.074 | −4.27 | 584 |
| own-phase form | −4.677 | 0.735 | 0.048 | +0.082 | +0.083 | −5.72 | 494 |

The end state is given as the change from the run with no pull. The pull speeds the first cycles (the error is 7.7 ps lower than without it at the tenth sample), while the last sixteen errors move by only −0.04 ps in the steady form. vtune ends 0.07 mV higher, which at Kv = 3.93 GHz/V advances the ring by 0.18 ps a cycle against the 0.16 ps that loss and pull take at the settled error. The run with no pull gives the same static error, spread and first error to the printed digits as the loop bench's own settling run, and no sample differs by more than 0.0001 ps. The run has not settled in either form, so its end state still drifts by about 0.05 ps a cycle into the slice.

## Hazards of the runs

- Without the bias filter hold the ring at the lock vtune runs about 850 ppm fast once its bias has moved (from 3 ns on), so the sample drifts by about 3 ps a cycle. The preset of the present loop bench holds the bias, so its crossings and drift do not fit these runs. `--drift-ps` and `--shift-ps` carry the drift and the offset measured in a first run. A bench whose preset runs without the hold can pass its own drift.
- crobit.spice charges a run with the CPU of every child process that ended while it ran. Runs in threads of one process therefore read too much CPU, so crobit.insitu.measure_point runs each job in its own process.

## Sampler variants tried

We tried two variants, on the same state with the sampler delay moved by the change that gm_bench.pulse_delay measured (−41.8 ps). Their runs placed the ring about 3 ps from the intended phases, and they used the first placement order (0, 0, −3, +3 ps), so the table gives the own-phase gain only.

| variant | loss per sample (ps) | kick gain, own phase | CPU of the two runs (s) |
|---|---|---|---|
| as released (63 ps pulse) | 0.37 | 0.05 to 0.07 | 258 |
| pulse from the first tap (about 25 ps) | −0.1 to −0.2 | not separable from curvature | 233 |
| the same with the hold capacitor emptied after each window | 0.88 | 0.035 | 240 |

Neither brings the pull under a tenth of the correction. The own-phase gain is set by the hold capacitor drawing charge at the crossing, so the charge sharing rule keeps it from shrinking by more than a small factor. A buffer would add its delay to the static error. crobit_sspd is therefore unchanged. The variants' sampler benches, the loop at other points and the final placement order on the variants were not run.
