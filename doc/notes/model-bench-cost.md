# Model: bench cost

The model bench is allowed 480 s of CPU a corner, and its step part (compliance, ring, transconductor and the step runs, which the planted transconductor fault reruns) 300 s. Each part's CPU is the sum of its own worker processes, read with wait4, so it includes ngspice and the worker's own Python.

## What changed

Noise decks of the jitter estimate. Every noise and AC analysis finds its own operating point, and from zero that took gmin stepping, about 1.5 s at ff_cold, so 24 bias points with two outputs and 11 capacitance runs cost about 100 s. The noise names run now also prints its operating point, and every noise deck sets every node but the held nodes, their senses and the ring stages to those levels (`.nodeset`). Newton then converges directly in under 0.1 s, to the same point within 0.5 mV and 0.3% of any device's noise. On the same ff_cold fits the jitter was unchanged to the printed digit.

BLAS threads. The estimate resampled each device's noise onto the ISF grid by a matrix product whose BLAS threads spun on every core, so its own process used 27 s at ff_cold for about 2 s of work. The resampling now indexes its two neighbours, and the bench sets one BLAS thread a process.

Leakage. The deck also held the disabled transconductor, whose figure the bench does not use. At ff_cold its operating point failed after about 60 s and the deck fell back to 1 nS of gmin. It is now left out, and the rest solves without the fallback.

Kcp run. It steps at most 6 ps instead of 3 ps, which halves its CPU, because the window and pulse edges are placed by the truncation error. Kcp moved by 0.9% at most (tt, code 3). A run whose time step collapses is run again at 3 ps.

Kick run. 50 steps a cycle of the 6 GHz ring instead of 100, which halves its CPU.

Step runs. The waveform is written as a binary raw file instead of half a million rows of text. A single run saved about 1 s of 9 s, but the bench totals show no saving.

## Tried and not kept

- Ring sweeps at 50 points a cycle of each band group: the ph1 shape read at vdd/2 changed Kpd, and bandwidth moved by 4 to 7%.
- A coarser step in the step runs: the sampler holds with a 0.5 ps time constant, and 3.3 ps at N = 24 moved bandwidth by 1.3%.
- 6 ps in the transfer and 5 ps in the pump comparisons: both lost the time step at ff_cold.
- Operating point levels in the ring sweeps: the free ring still needed gmin stepping.
- The sampler and the fixed-code transconductor of the step decks as compiled Verilog-A in place of B sources:
  one step deck took 8.1 and 7.0 s against 11.4 and 9.3 s, but under a load average of 3 to 24 the whole bench
  did not read under 480 s at any corner. Bandwidth moved by about −0.1 % at tt and ff_cold and by −1.5 to −7.3 %
  a channel at ss_hot, where two channels rerun at reltol 1e-4 with either form agreed with the compiled one
  within 0.1 %, so the B-source step decks carry a solver error of up to 8 % at ss_hot. It is not taken until
  the bandwidth rows are judged on the tighter figure.
- Lock decks compiled the same way (36 % less CPU a run), nodesets in the ring sweeps (about 17 s a corner) and
  KLU (about 6 %): lock time moved by two to four reference cycles at tt on changes of one part in a million, so
  none of them is taken before the lock runs' sensitivity is understood.

## Results

CPU by part in seconds, from `python3 -m benches.model --corner NAME --workers 3`, one corner at a time on a shared machine (load average 6 to 12 on 8 cores). The unchanged runs (ring sweeps, transfer, pump) took 0.71 times their earlier CPU at tt but 1.34 and 1.45 times at ss_hot and ff_cold, so a part that did not change can read higher after.

| part | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| compliance | 23 | 11 | 10 | 14 | 15 | 20 |
| ring | 108 | 83 | 93 | 123 | 82 | 106 |
| transconductor | 180 | 105 | 114 | 135 | 114 | 124 |
| pump | 99 | 72 | 64 | 76 | 66 | 113 |
| leakage | 13 | 3 | 3 | 3 | 65 | 4 |
| ring gain | 46 | 31 | 28 | 42 | 37 | 44 |
| step | 160 | 122 | 119 | 117 | 117 | 129 |
| lock | 140 | 114 | 103 | 120 | 99 | 116 |
| jitter | 360 | 94 | 191 | 112 | 211 | 106 |
| step part | 471 | 321 | 335 | 389 | 328 | 379 |
| all | 1130 | 635 | 725 | 742 | 806 | 763 |

A second ff_cold run at a load average of 8, where the unchanged runs took 1.07 times their earlier CPU, used 627 s in all and 317 s in the step part (compliance 17, ring 88, transconductor 97, pump 71, leakage 3, ring gain 43, step 116, lock 100, jitter 92), with the same figures to every digit. The bench is therefore still about 150 s over its 480 s and the step part about 15 s over its 300 s. The jitter estimate (−56%), the leakage runs at ff_cold and the Kcp run (−44%) account for the saving. The step part still goes to the 13 step runs (about 9 s each at the 2 ps that the sampler needs), the transfer at 3 ps (about 65 s) and the 19 ring points, and the rest to the 13 lock runs, the four passes of pump comparisons (about 55 s) and the kick run (about 35 s).

Figures of the same runs. Each channel's bandwidth moved by −0.4 to +1.0% (tt +0.6 to +1.0%, from the Kcp run), peaking by −0.7 to +0.2%, and lock time by at most 0.056 µs (14 reference cycles, ss_hot). No worst channel changed.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | 7.4567 | 7.5284 | 4.1701 | 4.1610 | 11.7800 | 11.8298 |
| bandwidth_max_mhz | 10.3699 | 10.4343 | 5.8250 | 5.8105 | 18.3198 | 18.3248 |
| peaking_max_db | 0.9423 | 0.9363 | 1.0687 | 1.0705 | 0.9704 | 0.9678 |
| lock_time_us | 2.7820 (N = 23) | 2.7460 (N = 23) | 3.1260 (N = 19) | 3.1060 (N = 19) | 2.6540 (N = 24) | 2.6540 (N = 24) |
| jitter_ps | 2.4629 | 2.4553 | 3.1875 | 3.2440 | 2.0864 | 2.0650 |
| jitter_ring_ps | 2.2351 | 2.2302 | 2.9333 | 2.9861 | 1.8899 | 1.8730 |
| Γrms | 1.5943 | 1.6029 | 1.4286 | 1.4321 | 1.8061 | 1.8318 |
| ring_gain_error_max_pct | 0.73 | 0.73 | 5.67 | 5.67 | 4.36 | 4.36 |
| ring_fit_residual_pct | 0.526 | 0.526 | 0.978 | 0.978 | 0.263 | 0.263 |
| linear_range_v | 0.2780 | 0.2780 | 0.3275 | 0.3275 | 0.2063 | 0.2063 |
| vtune_leakage_na | 0.259 | 0.259 | 12.990 | 12.992 | 0.012 | 0.037 |

The bias term moved by −2.0 to +2.0%, the filter resistor term by 0.4% at most, and the sampler, transconductor and buffer terms not at all. The kick run at 50 steps moved Γdc by up to 5.4% (ss_hot) and the flicker corner by up to 6.9%, and the jitter by −1.0 to +1.8%. Kcp of the six code read 0.654, 0.620 and 0.736 µA/V (0.648, 0.622 and 0.734 before). The ff_cold leakage rose from 0.012 to 0.037 nA because the parked transconductor is now solved without the 1 nS of gmin: it reads −1.9 pA instead of −25.4 pA, and the new figure is the better founded one.
