# Model: bench cost

The model bench may use 480 s of CPU a corner, its own and every child's, and its step part (bias levels, compliance, ring sweeps, transconductor and step runs, cpu_step_part_s) 300 s. Each part's CPU is the sum of its own worker processes, read with wait4, so it includes ngspice and the worker's own Python.

Every block run feeds the fits that the lock runs read, and a lock time moves by several reference cycles on a change of one part in a million in its inputs. The block runs therefore keep their decks to the character, and the saving comes from the step runs and from work that was done more than once.

## Step runs

A step run is one loop of behavioural blocks over 274 reference cycles, and every time point costs about the same, mostly in the B sources. The sampler holds with a 0.5 ps time constant, so the step stays at 2 ps through every track window, while between windows only the ring's phase and the filter move. The step decks place crobit_ring_va itself in place of crobit_ring_beh, with the sampler's track pulse on its track input and its pull terms at zero. The ring bounds the step to 2 ps through every track window and from 30 ps ahead of each reference edge, rising and falling, to past the gate's edge, and the transient's limit is 10 ps between these spans. The run then has about 150 000 to 190 000 time points, against 551 000 at a plain 2 ps limit.

The span behind each edge is not a fixed time. The sampler's average of ph1 (vr, 100 ns) integrates the ring's waveform over the coarse steps, and the trapezoidal error of a coarse span depends on the ring's slope at its two ends. The locked ring repeats its phase every reference cycle, so that error builds up in vr and moves the samples. We cancel it by making each fine span a whole number of ring periods (at least 100 ps past the edge, so 136.7 ps at N = 24 and 303.3 ps at N = 12), so that every coarse span starts and ends at the same ring phase. On odd N the two coarse spans of a reference cycle cancel anyway, because they are half a ring period apart in phase.

Step decks against the 2 ps run of the same fits, at tt on N = 18 and 24 and, in the last row, on every channel in the bench at tt, ss_hot and ff_cold:

| step between spans | fine span about each edge | largest change of a sample | peaking |
|---|---|---|---|
| 10 ps | 280 ps | 3.6 fs (N = 18) | −0.45% (N = 18) |
| 20 ps | 280 ps | 1.8 fs (N = 24) | −0.76% (N = 24) |
| 15 ps | whole periods | 3.5 fs (N = 24) | −0.37% (N = 18) |
| 10 ps | whole periods | 0.4 fs (ss_hot, N = 22) | −0.08% (ff_cold, N = 16) |

The aperture and calibration runs use the same decks.

## Bias levels

The ring sweeps, the ring gain run, the Kcp run, the transfer and the pump comparisons each solved the running levels of crobit_bias alone (crobit.bias_bench.levels) with the same inputs. That run is now a task of its own, once a corner, and its levels go to the other tasks, whose decks are unchanged. It saves six runs of about 0.6 s.

Earlier savings remain in the bench: nodesets in the noise decks of the jitter estimate, one BLAS thread a process, no disabled transconductor in the leakage deck, the Kcp run at 6 ps, the kick run at 50 steps a cycle and binary raw files from the step runs.

## Tried and not kept

- Ring sweeps at 50 points a cycle of each band group. The ph1 shape read at vdd/2 changed Kpd, and bandwidth moved by 4 to 7%.
- 6 ps in the transfer and 5 ps in the pump comparisons. Both lost the time step at ff_cold.
- Operating point levels in the ring sweeps. The free ring still needed gmin stepping.
- The sampler and transconductor of the step decks as compiled Verilog-A (about 25% less CPU a deck). Bandwidth moved by −1.5 to −7.3% a channel at ss_hot, where reruns at reltol 1e-4 agreed with the compiled form, so the B-source decks carry a solver error of that size there. It waits until the bandwidth rows are judged on the tighter figure.
- Lock decks compiled the same way, nodesets in the ring sweeps and KLU. Lock time moved by two to four reference cycles at tt.
- Breakpoints every 2 ps about each reference edge with a 10 ps limit elsewhere, which cost more than the plain 2 ps run.

## Results

The runs are `python3 -m benches.model --corner NAME`, one corner at a time on a shared machine (load average 4 to 6 on 8 cores). The tt run before the change had two workers and the others one, which changes the wall time but not a task's CPU. The load moved the CPU of the same decks a good deal. The unchanged parts took 1.32, 0.92 and 1.00 times their CPU before at tt, ss_hot and ff_cold.

| part (s) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| bias | | 1 | | 1 | | 1 |
| compliance | 17 | 21 | 20 | 21 | 21 | 25 |
| ring | 114 | 142 | 134 | 125 | 153 | 142 |
| transconductor | 150 | 201 | 176 | 182 | 186 | 157 |
| pump | 101 | 139 | 143 | 121 | 138 | 157 |
| leakage | 3 | 6 | 4 | 4 | 6 | 7 |
| ring gain | 38 | 48 | 43 | 50 | 50 | 49 |
| step | 125 | 50 | 147 | 41 | 152 | 54 |
| lock | 120 | 140 | 167 | 134 | 113 | 140 |
| jitter | 158 | 228 | 173 | 156 | 217 | 208 |
| step part | 406 | 415 | 477 | 371 | 513 | 379 |
| all | 827 | 976 | 1007 | 837 | 1039 | 940 |

The step runs took 0.28 to 0.40 times their CPU before. The 13 step decks of tt were also run one after the other, old and new in turn, and took 146 s before and 46 s after. The step part is still over its 300 s and the bench over its 480 s, because the compliance, ring and transconductor runs alone took 276 to 364 s in these runs.

The fits, every lock time and the jitter estimate were the same to every digit of model.json at all three corners, and every deck but the step decks was the same to the character. Each channel's bandwidth moved by −0.016 to +0.014% and its peaking by −0.075 to +0.065%, and no worst channel changed.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| bandwidth_min_mhz | 7.4785 (N = 21) | 7.4785 | 4.3430 (N = 18) | 4.3429 | 11.2768 (N = 21) | 11.2767 |
| bandwidth_max_mhz | 10.1994 (N = 19) | 10.1994 | 6.1592 (N = 24) | 6.1583 | 18.1274 (N = 16) | 18.1262 |
| peaking_max_db | 0.9406 (N = 21) | 0.9406 | 1.0206 (N = 18) | 1.0206 | 0.9995 (N = 21) | 0.9995 |
| lock_time_us | 2.7780 (N = 24) | 2.7780 | 3.4780 (N = 12) | 3.4780 | 2.7100 (N = 12) | 2.7100 |
| jitter_ps | 2.5180 | 2.5180 | 2.9643 | 2.9643 | 1.9500 | 1.9500 |
