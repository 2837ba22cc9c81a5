# Transconductor: end-to-end gain in the loop's placement

The window benches of crobit.gm_bench place crobit_bias, crobit_sspd and crobit_gm in one wrapper cell (crobit_sampling_path), wired as in crobit_top and carrying its wire loads on ibn, ibp, vmid, ph1, vs, vr, gate and vtune. The wrapper is placed as xtop, so every device has the flattened name of its namesake in the loop deck (xtop.xsspd.nsn, xtop.xgm.*, xtop.xbias.*) and takes the same threshold offset from the fixed draw. The bench's own sources stay outside the wrapper.

`end_to_end` starts from uic like every window bench. At tt, code 3, the charge at one held value moved by 34 aC from the second cycle to the third and by under 3 aC after the fifth. The bench therefore holds the first phase for three cycles that are not fitted, then holds each phase for two cycles and fits the second. That is the gain for a phase that holds from cycle to cycle, as in lock. `out` can be held at the lock vtune.

`ring_end_to_end` drives the sampler from one period of the ring node (`ring_period`, from a trace of ph1 away from the sampling pulse) instead of a ramp, so vr settles at the ring's own mean. It takes the lock phase and held level as given, or finds the phase of zero charge in a first run. Its slope is the ring's slope at the held level.

## Results

Kpd·Kcp in µA/rad, with the in-situ figure over the bench's in parentheses. In situ is crobit.insitu on the loop bench's runs (tt, N = 24, band 28, code 3, and ff_cold, N = 12, band 0, code 5). The ramp slope is kpd_v_per_rad times 2πf of the same runs (25.32 and 19.10 V/ns). The first row is the loop bench's own record, whose ff_cold ramp was 20.40 V/ns. CPU includes the pulse delay run.

| bench | tt, N = 24 | ff_cold, N = 12 | CPU (s) |
|---|---|---|---|
| in situ | 0.3955 | 1.420 | |
| ramp, devices at the top level, one cycle a phase | 0.7597 (0.52) | 1.986 (0.72) | |
| ramp, placed as xtop, one cycle a phase | 0.7344 (0.54) | 1.347 (1.05) | 50, 62 |
| the same with out at the lock vtune (0.3074 V) | 0.7346 (0.54) | not run | 44 |
| ramp, xtop, one lead cycle, two cycles a phase | 0.5253 (0.75) | 1.173 (1.21) | 58, 59 |
| ramp, xtop, three lead cycles, two cycles a phase (kept) | 0.4810 (0.82) | 1.149 (1.24) | 85, 82 |
| ring period, xtop, at zero charge, one cycle a phase | 0.7842 (0.50) | 1.723 (0.82) | 866, 437 |
| ring period, xtop, at zero charge, one lead cycle, two cycles a phase | 0.6122 (0.65) | 1.619 (0.88) | 759, 344 |
| ring period, xtop, at the deck's lock level, one lead cycle, two cycles a phase | 0.3350 (1.18) | not run | 949 |

Split into the sampler and the transconductor (held value in V/rad, Kcp per held volt in µS):

| bench | tt held | tt Kcp | ff_cold held | ff_cold Kcp |
|---|---|---|---|---|
| in situ | 0.698 | 0.566 | 1.475 | 0.963 |
| ramp, kept | 0.933 | 0.516 | 1.275 | 0.901 |
| ring period, at zero charge, one lead cycle, two cycles a phase | 0.987 | 0.620 | 1.513 | 1.070 |
| ring period, at the deck's lock level, one lead cycle, two cycles a phase | 0.707 | 0.474 | not run | not run |

- The draw keyed by name moves the figure by 3% at tt and by a third at ff_cold, where code 5 under the old names sat on a larger offset. Out at the lock vtune changes nothing.
- The start from uic is the largest cause at tt. Fitting only settled cycles takes 35% off at tt and 15% off at ff_cold, and the ramp bench then gives the in-situ Kcp per held volt within 9% at tt and 6% at ff_cold.
- The rest is the held value, which depends on where on the ring's edge the deck locks. The deck at tt locks 4.4 ps later than its own phase of zero charge, because the window charge balances the other currents on vtune. There the held value is about 0.32 V and the ring rises at 20.9 V/ns, against 26.3 V/ns at the bench's zero-charge level (0.42 V) and 25.3 V/ns at vdd/2. Driven from the ring's period at that level, the bench gives the in-situ held value within 1% at tt. At ff_cold the deck's zero-charge phase is its lock phase, and the ring-driven bench gives the in-situ held value within 3%.
- At the deck's lock level at tt, (vr − vs) is about 125 mV, and the bench reads Kcp per held volt 16% under the in-situ figure, so Kpd·Kcp comes out 15% low. The ramp bench, at 35 to 90 mV, reads 9% low.
- The negative current at the start of each window (300 to 360 nA at ff_cold) is present in the bench as well, so it is part of both figures.

## Model bench at tt

`python3 -m benches.model --corner tt --workers 2` with the path placed as xtop, against the run before (same command, 4 workers). `kcp_table` keeps one cycle a step. The placement moved Kcp at code 3 from 0.654 to 0.714 µS, at code 4 from 0.847 to 0.789 µS and at code 5 from 1.030 to 0.979 µS, and the transfer at code 3 has a different offset.

| figure | before | after |
|---|---|---|
| bandwidth_min (MHz) | 7.528 (N = 21) | 7.936 (N = 16) |
| bandwidth_max (MHz) | 10.434 (N = 19) | 9.737 (N = 24) |
| peaking_max (dB) | 0.936 (N = 21) | 0.896 (N = 16) |
| lock_time (µs) | 2.746 (N = 23) | 2.766 (N = 23) |
| jitter (ps) | 2.455 | 2.348 |
| linear_range (V) | 0.278 | 0.223 |
| cpu_s | 635 | 580 |

Every channel stays within 4 to 20 MHz and locks within 3 µs. A table holding each step for two cycles read 0.694, 0.774 and 0.973 µS at codes 3, 4 and 5 (3%, 2% and 1% lower) for 45 s of CPU against 26 s, and gave bandwidth 7.772 to 9.430 MHz, peaking 0.909 dB, lock time 2.766 µs and jitter 2.382 ps. The table's own cycles are therefore close to settled, and it keeps one cycle a step. Its Kcp at code 3 is 0.714 µS, 1.26 times the in-situ 0.566 µS. The model's Kpd at 6.0 GHz is the fitted ring's slope at its crossing, not at the deck's lock level, which at tt is about 0.8 of it.

## Open

- The ring is driven from an ideal source. Its output impedance and the kick of the hold capacitor on ph1 are not in the bench.
- The lock level at tt was placed from the in-situ zero-charge phase. The bench does not find the deck's lock by itself, because that needs the other currents on vtune.
- The ring-driven runs were made with one lead cycle, before the lead was raised to three.
