# Model: bench cost

The model bench may use 480 s of CPU a corner, its own and every child's, and its step part (bias levels, compliance, ring sweeps, transconductor and step runs, cpu_step_part_s) 300 s. Each part's CPU is the sum of its own worker processes, read with wait4, so it includes ngspice and the worker's own Python.

Every block run feeds the fits that the lock runs read, and a lock time moves by several reference cycles on a change of one part in a million in its inputs. The block runs therefore keep every value that they write to the byte, and the saving comes from the step runs, from work that was done more than once and from vectors that were kept for nothing.

## Where the CPU goes

A tt run with one worker (`python3 -m benches.model --corner tt --workers 1`, load average 4 to 6 on 8 cores) took 672 s, of which 289 s in the step part and 202 s in the lock part.

| task | CPU (s) | what runs |
|---|---|---|
| bias levels | 0.7 | crobit_bias alone |
| compliance | 15.3 | transconductor 5.3, pump 10.0 |
| ring sweeps | 106.9 | bands 0 to 16 at vdd/2 27.9, band 8 33.9, band 28 45.1 |
| transconductor | 122.7 | Kcp 33.9, transfer 88.8 |
| step runs | 43.6 | 13 decks of 2.8 to 4.3 s, the Verilog-A build and the calibration |
| pump | 78.3 | currents 13.6, comparisons 64.7 |
| leakage | 2.8 | |
| lock runs | 121.0 | 13 decks of 6.0 to 11.3 s, the Verilator build 8.5 |
| jitter estimate | 139.0 | probe 29.8, kicks 60.3, nine noise decks 44.0, transconductor noise 2.8 |
| ring gain | 41.9 | six ring transients |

The block runs and the lock runs alone come to 448 s. Their decks stay as they are, because the lock times follow every digit of the fits, and each lock run already stops two reference cycles after STATUS first reads locked. The 480 s is therefore out of reach while the lock times are held to one reference cycle, and the step part (289 s here) meets its 300 s only on a quiet machine.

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

## Saved vectors

A transient with no save line keeps every node and branch of the deck at every time point, the internal nodes of each BSIM-CMG device included. The ring sweeps (also those of the ring gain check), the pump comparisons and the probe and kick runs of the jitter estimate now save only the vectors that they write. Every value that they write is the same to the byte. Each deck was run twice in turn on the same machine:

| deck | before (s) | after (s) |
|---|---|---|
| ring sweep, bands 0 to 16 at vdd/2 | 25.1 | 23.2 |
| pump comparisons | 85.9 | 73.2 |
| jitter probe | 35.2 | 32.9 |
| jitter kicks | 57.5 | 57.0 |

On the tt run above this takes about 24 s off the bench and 8 s off the step part.

## Step part alone

`python3 -m benches.model --step-only` runs the tasks of the step part and nothing else, and prints the bandwidth and peaking rows, their channels, the CPU of each of its parts and cpu_step_part_s. The tasks and their inputs are those of the whole bench, so the figures are the same to every digit. A fault that acts on the bandwidth rows can be judged on this run alone.

## Tried and not kept

- Ring sweeps at 50 points a cycle of each band group. The ph1 shape read at vdd/2 changed Kpd, and bandwidth moved by 4 to 7%.
- 6 ps in the transfer and 5 ps in the pump comparisons. Both lost the time step at ff_cold.
- Operating point levels in the ring sweeps. The free ring still needed gmin stepping.
- The sampler and transconductor of the step decks as compiled Verilog-A (about 25% less CPU a deck). Bandwidth moved by −1.5 to −7.3% a channel at ss_hot, where reruns at reltol 1e-4 agreed with the compiled form, so the B-source decks carry a solver error of that size there. It waits until the bandwidth rows are judged on the tighter figure.
- Lock decks compiled the same way, nodesets in the ring sweeps and KLU. Lock time moved by two to four reference cycles at tt.
- Breakpoints every 2 ps about each reference edge with a 10 ps limit elsewhere, which cost more than the plain 2 ps run.

## Results

The runs are `python3 -m benches.model --corner NAME --workers 1` on this change, one at a time beside other work on the machine.

| figure | tt before | tt after | tt, step part alone |
|---|---|---|---|
| bandwidth_min_mhz | 7.4785 (N = 21) | 7.4785 | 7.4785 (N = 21) |
| bandwidth_max_mhz | 10.1994 (N = 19) | 10.1994 | 10.1994 (N = 19) |
| peaking_max_db | 0.9406 (N = 21) | 0.9406 | 0.9406 (N = 21) |
| lock_time_us | 2.7780 (N = 24) | 2.7780 | |
| jitter_ps | 2.5180 | 2.5180 | |
| cpu_step_part_s | 289 | 295 | 357 |
| cpu_s | 672 | 711 | 358 |
| transfer deck, unchanged (s) | 88.8 | 102.8 | 141.0 |

Every record of model.json (fits, channels, steps, locks, ring gain and jitter) was the same before and after, and the step part alone gave the same step record on every channel. The load on the machine rose from run to run, as the unchanged transfer deck shows, so these runs do not show the saving that the decks run in turn show.

At ss_hot and ff_cold only runs after the change were made. Both printed every figure of the table below to the digit, and took 684 s (step part 310 s) and 713 s (step part 309 s).

### Earlier change, step bound

The step bound of the section Step runs took the 13 step decks at tt from 146 s to 46 s, run in turn, and from 125 to 152 s to 41 to 54 s a corner in whole runs, with every other deck the same to the character. Each channel's bandwidth moved by −0.016 to +0.014% and its peaking by −0.075 to +0.065%, and no worst channel changed. The fits, every lock time and the jitter estimate were the same to every digit. The figures after that change, which this change keeps at tt:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bandwidth_min_mhz | 7.4785 (N = 21) | 4.3429 (N = 18) | 11.2767 (N = 21) |
| bandwidth_max_mhz | 10.1994 (N = 19) | 6.1583 (N = 24) | 18.1262 (N = 16) |
| peaking_max_db | 0.9406 (N = 21) | 1.0206 (N = 18) | 0.9995 (N = 21) |
| lock_time_us | 2.7780 (N = 24) | 3.4780 (N = 12) | 2.7100 (N = 12) |
| jitter_ps | 2.5180 | 2.9643 | 1.9500 |
