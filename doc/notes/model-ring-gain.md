# Model: ring gain at the lock point

The model bench fits one ring form per corner to a sweep of the transistor ring, and the phase step takes Kv from that form at each channel's lock point. The form now follows the shape of the tuning curve, and every run of the bench checks the fitted Kv against a pair of transistor points at three lock points.

## Symptom

At tt the model gave 2.32 GHz/V on band 29 at the lock point of 6.0 GHz. That is about the band's average over the vtune range (2.20 GHz/V), while the transistor ring tunes at about twice that rate where the loop locks. Bandwidth, peaking and the transconductor table picked on the model all rested on half the loop gain.

## Cause

The tuning pair steers a share of a tail current into the feet (see Ring oscillator, section Tuning curves), so frequency against vtune is close to a tanh. It is flat near both limits and steepest near vdd/2, where the band search puts every channel. A sweep of band 29 at tt in 25 mV steps (crobit.ring_bench.sweep with its usual start, 21 levels from 0.16 to 0.545 V) gave these local gains:

| vtune (V) | 0.16 to 0.21 | 0.31 | 0.335 | 0.36 | 0.40 | 0.46 to 0.545 |
|---|---|---|---|---|---|---|
| Kv (GHz/V) | 0.27 | 4.22 | 4.67 | 4.65 | 3.81 | 0.49 |

The old fit put a quadratic in vtune through three levels (both limits and vdd/2) on bands 8 and 28. A quadratic through those three points has nearly the slope of the chord at vdd/2, so it returned the average gain and not the local one.

Two smaller errors sat behind it:

- Kv over frequency falls on the fast bands. In a tanh fit of each swept band at tt the amplitude over the band frequency was 0.083 on band 0 and 0.074 on band 29. The old form scaled one common ratio by the band frequency and could not follow this. A part of every period that vtune does not reach explains it, and the fits put it at 30 to 32 ps.
- crobit.ring_bench holds ph0 at 0.1 V for the operating point. The ring's bias filter (10 kΩ and 2 pF) then settles through the whole count, and every point reads about 0.5% fast. On band 22 at 0.36 V at tt, a run to 12 ns started at 4.639 GHz and fell by about 1 MHz every nanosecond, while the same point with ph0 held at vdd − 0.1 V read 4.614 GHz from the first nanosecond to the last. A point that fails and is retried from the other rail reads 0.4 to 0.7% under its neighbours, which spoils a slope taken from two close points.

## Fix

- crobit_ring_va has a tanh term in its tuning, ksteer·wsteer·tanh((vtune − vsteer)/wsteer), and a part of the period, tfix, that vtune does not scale. Both default to no effect, so the rings of the logic bench, the model loop bench and the split run keep their frequency.
- crobit.model_fit.fit_ring_form fits f0, the five bit periods, tfix, kv, ksteer, vsteer and wsteer by least squares on the relative error, with kv2 and kv3 at zero. Three starting widths are tried, because a tanh fit has more than one minimum.
- Bands 8 and 28 are swept at seven levels: both limits, vdd/2, and 50 and 100 mV either side of it. With the ±50 mV levels left out, the fit of the same tt points gave Kv 24 to 29% high at the lock points. Without the ±100 mV levels it stayed within 4% at all three corners, but seven levels keep the fit clear of that edge.
- The model bench sweeps with ph0 held at vdd − 0.1 V for the operating point (a start argument of crobit.ring_bench.sweep, whose retry now uses the other rail). The tuning bench keeps its old start.
- The bench runs every band and vtune of N = 12, 18 and 24 (3.0, 4.5 and 6.0 GHz) 5 mV either side on the transistor ring, compares the slope with the form's Kv at the lock point, and prints ring_gain_error_max_pct. No limit is set on it.

## Results

Kv at the model's lock point, in GHz/V. The transistor figure is the slope of the pair 5 mV either side. The old fit is the three-level quadratic refitted to the same sweep. tt and ss_hot come from `python3 -m benches.model --corner tt` and `--corner ss_hot`. ff_cold comes from the same block runs (compliance, ring sweep and the pairs of benches.model.ring_gain) run on their own, since the whole bench was not run at ff_cold.

| corner | N | band | vtune (V) | transistor | old fit | new fit |
|---|---|---|---|---|---|---|
| tt | 12 | 7 | 0.355 | 2.69 | 1.17 (−56%) | 2.70 (+0.7%) |
| tt | 18 | 22 | 0.343 | 3.92 | 1.79 (−54%) | 3.89 (−0.8%) |
| tt | 24 | 29 | 0.368 | 4.61 | 2.32 (−50%) | 4.67 (+1.2%) |
| ss_hot | 12 | 12 | 0.338 | 2.06 | 1.40 (−32%) | 2.03 (−1.7%) |
| ss_hot | 18 | 24 | 0.313 | 2.96 | 2.16 (−27%) | 2.90 (−2.0%) |
| ss_hot | 24 | 31 | 0.308 | 3.57 | 2.89 (−19%) | 3.63 (+1.8%) |
| ff_cold | 12 | 0 | 0.355 | 3.33 | 0.97 (−71%) | 3.39 (+1.9%) |
| ff_cold | 18 | 19 | 0.358 | 4.83 | 1.45 (−70%) | 4.92 (+1.9%) |
| ff_cold | 24 | 28 | 0.375 | 6.01 | 1.89 (−68%) | 6.27 (+4.2%) |

The largest residual of the fit is 0.36% at tt, 0.77% at ss_hot and 0.12% at ff_cold. It sits on the single-bit bands at vdd/2 (band 0 reads 0.36% and 0.77% high), because the bit periods do not add exactly. The tuned bands fit within 0.1%.

With the true gain the old transconductor table (codes 6, 5, 4 and 3 by quarter) gave 20.6 to 27.2 MHz at tt and 9.6 to 13.7 MHz at ss_hot in the step runs, so tt left the 20 MHz row. The table was picked again on the true gain and, after the transconductor's Kcp per code fell about 2.5 times, once more on the new Kcp (code 5 on bands 0 to 15, 4 on 16 to 23 and 3 on 24 to 31, see Model bench). With it the step runs of `python3 -m benches.model` gave 7.38 to 9.61 MHz at tt, 4.42 to 5.98 MHz at ss_hot and 11.62 to 17.34 MHz at ff_cold, with at most 1.13 dB of peaking. The same runs put the model's Kv within 1.7%, 2.1% and 4.1% of the transistor ring at the three lock points of each corner.

The ring part of the bench now takes 56 to 58 CPU seconds against 27 to 38 s, and the gain pairs 18 to 25 s, so the ring costs the bench about 45 s more a corner.

## Open

- The tuning bench and the other users of crobit.ring_bench still start from the low side and read about 0.5% fast.
- The check covers three channels. The others lock between 0.29 and 0.38 V, inside the span of the fitted levels, but their Kv is not compared with the transistor ring.
