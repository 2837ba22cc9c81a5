# Model: ring gain at the lock point

The model bench fits one ring form per corner to a sweep of the transistor ring, and the phase step takes Kv from that form at each channel's lock point. The form follows the shape of the tuning curve, and every run checks the fitted Kv against the transistor ring at three lock points.

## Symptom

At tt the model gave 2.32 GHz/V on band 29 at the lock point of 6.0 GHz. That is about the band's average over the vtune range (2.20 GHz/V), while the transistor ring tunes at about twice that rate where the loop locks. Bandwidth, peaking and the transconductor table picked on the model all rested on half the loop gain.

## Cause

The tuning pair steers a share of a tail current into the feet (Ring oscillator, section Tuning curves), so frequency against vtune is close to a tanh, flat near both limits and steepest near vdd/2, where the band search puts every channel. A sweep of band 29 at tt (crobit.ring_bench.sweep, 21 levels from 0.16 to 0.545 V) gave these local gains:

| vtune (V) | 0.16 to 0.21 | 0.31 | 0.335 | 0.36 | 0.40 | 0.46 to 0.545 |
|---|---|---|---|---|---|---|
| Kv (GHz/V) | 0.27 | 4.22 | 4.67 | 4.65 | 3.81 | 0.49 |

The old fit put a quadratic in vtune through both limits and vdd/2 on bands 8 and 28, which has nearly the slope of the chord at vdd/2 and so returned the average gain.

Two smaller errors sat behind it:
- Kv over frequency falls on the fast bands (0.083 on band 0 and 0.074 on band 29 at tt), which one common ratio cannot follow. A part of every period that vtune does not reach explains it, and the fits put it at 30 to 32 ps.
- crobit.ring_bench holds ph0 at 0.1 V for the operating point, so the ring's bias filter (then 10 kΩ and 2 pF) settled through the whole count and every point read about 0.5 % fast. A point retried from the other rail read 0.4 to 0.7 % under its neighbours, which spoils a slope from two close points.

## Fix

- crobit_ring_va has a tanh term in its tuning, ksteer·wsteer·tanh((vtune − vsteer)/wsteer), and a part of the period, tfix, that vtune does not scale. Both default to no effect, so the other users of the ring keep their frequency.
- crobit.model_fit.fit_ring_form fits f0, the five bit periods, tfix, kv, ksteer, vsteer and wsteer by least squares on the relative error, from three starting widths, because a tanh fit has more than one minimum.
- Bands 8 and 28 are swept at seven levels: both limits, vdd/2, and 50 and 100 mV either side of it. Without the ±50 mV levels the fit gave Kv 24 to 29 % high at the lock points at tt.
- The model bench sweeps with ph0 held at vdd − 0.1 V for the operating point (a start argument of crobit.ring_bench.sweep, whose retry uses the other rail).
- The bench runs the band and vtune of N = 12, 18 and 24 at 5 mV either side on the transistor ring and prints the largest gap between that slope and the form's Kv (ring_gain_error_max_pct, no limit set).

## Results

Kv in GHz/V at the model's lock points of N = 12 and 24 when the fix was made, on the ring cells of that time. The transistor figure is the slope of the pair, and the old fit is the three-level quadratic refitted to the same sweep. tt and ss_hot come from `python3 -m benches.model --corner NAME`, and ff_cold from the same block runs (compliance, ring sweep and the pairs of benches.model.ring_gain) run on their own.

| corner | N | band | vtune (V) | transistor | old fit | new fit |
|---|---|---|---|---|---|---|
| tt | 12 | 7 | 0.355 | 2.69 | 1.17 (−56%) | 2.70 (+0.7%) |
| tt | 24 | 29 | 0.368 | 4.61 | 2.32 (−50%) | 4.67 (+1.2%) |
| ss_hot | 12 | 12 | 0.338 | 2.06 | 1.40 (−32%) | 2.03 (−1.7%) |
| ss_hot | 24 | 31 | 0.308 | 3.57 | 2.89 (−19%) | 3.63 (+1.8%) |
| ff_cold | 12 | 0 | 0.355 | 3.33 | 0.97 (−71%) | 3.39 (+1.9%) |
| ff_cold | 24 | 28 | 0.375 | 6.01 | 1.89 (−68%) | 6.27 (+4.2%) |

The largest residual of the fit, 0.12 to 0.77 %, sits on the single-bit bands at vdd/2, because the bit periods do not add exactly. The tuned bands fit within 0.1 %. The ring part of the bench took 56 to 58 CPU seconds against 27 to 38 s before, and the gain pairs 18 to 25 s.

The transconductor table was picked again on the true gain, and once more on the rescaled transconductor's Kcp (Model bench). On this release the check reads ring_gain_error_max_pct 1.47 % at tt, 2.40 % at ss_hot and 4.11 % at ff_cold (Bias: a ring bias line that the running ring cannot pull, section Model bench on this line).

## Open

- The tuning bench and the other users of crobit.ring_bench still start from the low side and read about 0.5 % fast.
- The check covers three channels. The others lock between 0.29 and 0.38 V, inside the span of the fitted levels, but their Kv is not compared with the transistor ring.
