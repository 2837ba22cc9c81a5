# Model: bench cost

The model bench may use 480 s of CPU a corner, its own and every child's, and its step part (bias levels,
compliance, ring sweeps, transconductor and step runs, cpu_step_part_s) 300 s. Each part's CPU is the sum of its
own worker processes, read with wait4, so it holds ngspice and the worker's own Python. Earlier runs and tables of
this note are in git log.

Every block run feeds the fits that the lock runs read, and a lock time moves by several reference cycles on a
change of one part in a million in its inputs. The block runs therefore keep every value that they write to the
byte, and the savings came from the step runs, from work done more than once and from vectors kept for nothing.

## Where the CPU goes

This release's CI (commit 2b72104, four workers a corner, quiet machine; the CI before it, on the same bench, took
3 to 15 % more):

| part | tt (s) | ss_hot (s) | ff_cold (s) | what runs |
|---|---|---|---|---|
| bias levels, compliance | 16 | 13 | 15 | crobit_bias alone; transconductor and pump compliance |
| ring sweeps | 104 | 96 | 111 | bands 0 to 16 at vdd/2, band 8, the band of 6 GHz |
| transconductor | 136 | 132 | 132 | Kcp table, transfer |
| step runs | 38 | 37 | 45 | 13 decks, the Verilog-A build and the calibration |
| step part | 294 | 277 | 303 | |
| pump, leakage | 91 | 103 | 97 | currents and comparisons |
| lock runs | 113 | 111 | 127 | 13 decks and the Verilator build |
| jitter estimate | 156 | 135 | 165 | probe, kicks, nine noise decks, transconductor noise |
| ring gain | 34 | 35 | 35 | six ring transients |
| bench | 688 | 662 | 728 | |

The block and lock runs alone come to about 490 to 520 s a corner, and their decks stay as they are, because the lock times
follow every digit of the fits and each lock run already stops two reference cycles after STATUS first reads
locked. So the 480 s is out of reach while the lock times are held to a reference cycle (pending `model`), and the
step part is at its 300 s. The transconductor fault reruns the whole bench, because the locked limits read
bandwidth and peaking from it; `python3 -m benches.model --step-only` runs the step part alone with the same tasks
and inputs, and prints the bandwidth and peaking rows to the same digits.

## Step runs

A step run is one loop of behavioural blocks over 274 reference cycles, and every time point costs about the same,
mostly in the B sources. The decks place crobit_ring_va, which bounds the step to 2 ps through every track window
and from 30 ps ahead of each reference edge to past the gate's edge, with a 10 ps limit between: about 150 000 to
190 000 time points against 551 000 at a plain 2 ps limit (13 decks 146 s to 46 s at tt).

The span behind each edge is a whole number of ring periods (at least 100 ps past the edge: 136.7 ps at N = 24,
303.3 ps at N = 12). The sampler's average of ph1 (vr, 100 ns) integrates the ring's waveform over the coarse
steps, and the trapezoidal error of a coarse span depends on the ring's slope at its ends; the locked ring repeats
its phase every reference cycle, so that error builds up in vr unless every coarse span starts and ends at the same
ring phase. Against the 2 ps run of the same fits:

| step between spans | fine span about each edge | largest change of a sample | peaking |
|---|---|---|---|
| 10 ps | 280 ps | 3.6 fs (tt, N = 18) | −0.45 % |
| 20 ps | 280 ps | 1.8 fs (tt, N = 24) | −0.76 % |
| 10 ps | whole periods | 0.4 fs (ss_hot, N = 22), every channel at three corners | −0.08 % (ff_cold, N = 16) |

With the bound, each channel's bandwidth moved by −0.016 to +0.014 % and its peaking by −0.075 to +0.065 %, and no
worst channel, lock time or jitter figure changed.

## Other savings kept

- The running levels of crobit_bias solved once a corner and given to every task that needs them.
- Only the written vectors saved in the ring sweeps, pump comparisons and the jitter estimate's probe and kick runs,
  every written value the same to the byte (pump comparisons 85.9 to 73.2 s, about 24 s a bench).
- Nodesets in the noise decks, one BLAS thread a process, the Kcp run at 6 ps, the kick run at 50 steps a cycle,
  binary raw files from the step runs.

## Tried and not kept

| change | result |
|---|---|
| ring sweeps at 50 points a cycle | the ph1 shape read at vdd/2 changed Kpd, and bandwidth moved by 4 to 7 % |
| 6 ps in the transfer, 5 ps in the pump comparisons | both lost the time step at ff_cold |
| operating-point levels in the ring sweeps | the free ring still needed gmin stepping |
| sampler and transconductor of the step decks as compiled Verilog-A (about 25 % less CPU a deck) | bandwidth moved by −1.5 to −7.3 % a channel at ss_hot, where reruns at reltol 1e-4 agreed with the compiled form, so the B-source decks carry a solver error of that size there |
| lock decks compiled the same way, nodesets in the ring sweeps, KLU | lock time moved by two to four reference cycles at tt |
| breakpoints every 2 ps about each reference edge, 10 ps elsewhere | cost more than the plain 2 ps run |
