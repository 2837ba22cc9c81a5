# Transconductor offset over eight seeds

We swept the offset of crobit_gm behind crobit_sspd over mismatch seeds 1 to 8 at ss_hot, with vt_sigma = 15 mV on every device of the deck (sampler, transconductor, bias and the kit drivers). The static phase error budget gives the transconductor 1.5 ps, which is about 8 mV at 3.0 GHz with Kpd = 0.3 V/rad (slope 5.65 mV/ps).

## Method

The run is `crobit.gm_bench.offset_sweep` at code 15, made by `python3 -m crobit.gm_report FOLDER --corner ss_hot --seeds 1 2 3 4 5 6 7 8`. The reference is a 250 MHz pulse through two kit inverters. vin steps by ±10 mV and +5 mV around vdd/2 at each sampling instant, each step held for three cycles, and a later compensating step keeps the average of vin, and so vr, at vdd/2. out is held at vdd/2 by a source. For every cycle after the first of each step we take the charge into out over the reference period and the mean of (vr − vs) over the window, both as simulated. The offset is the (vr − vs) at which the straight line through those points gives zero charge, so the sampler's own injection into vs is not counted here. The static error is the offset over 5.65 mV/ps.

## Results

From the transistor schematic, coupled-input transconductor at code 15, ss_hot. The sweep ran at ss_hot because this cell simulates two to three times faster there than at tt, and ss_hot gave the larger offset of the fixed draw (−16 mV against −12 mV at tt, from the transfer runs in the design note).

| seed | offset (mV) | static error at 3.0 GHz (ps) | Kcp (µS) |
|---|---|---|---|
| 1 | -18.11 | 3.20 | 5.90 |
| 2 | +5.01 | 0.89 | 5.78 |
| 3 | -42.68 | 7.55 | 6.15 |
| 4 | +22.32 | 3.95 | 5.69 |
| 5 | +0.43 | 0.08 | 5.81 |
| 6 | -24.45 | 4.32 | 5.90 |
| 7 | -23.39 | 4.14 | 6.15 |
| 8 | -22.25 | 3.94 | 5.92 |

The mean is −12.9 mV and the sample standard deviation 20.6 mV. Only seeds 2 and 5 stay within the 8 mV budget. Seed 1, the fixed draw that the sign-off rows use, gives −18.1 mV (3.2 ps at 3.0 GHz), and seed 3 reaches −42.7 mV (7.6 ps). The weak-inversion cell gave 6.9 mV over the same kind of sweep at tt, so the wider linear range has cost about three times the offset spread. Part of the mean is the fixed charge that the output gating hands to out at each window (about −4.6 mV at ss_hot).

Kcp spreads from 5.7 to 6.2 µS over the seeds, ±4 % about its mean, against ±14 % for the weak-inversion cell, because Rdeg rather than the tail sets Gm. The sweep cost 441 s of ngspice CPU.

## Cause

Without mismatch the same kind of bench gave 0.2 mV for the version with the output gated at its rails only. The final gating at gates and rails hands a fixed charge to out at each window, about 4.6 mV of equivalent offset at ss_hot (see the design note). The rest of the spread is mismatch. A linear range of ±0.2 V needs each side's bias current I0 to exceed the largest signal current, so I0/Gm, referred to (vr − vs), is about 0.17 V. Every current mismatch between the two paths to out is multiplied by that. Both paths carry I0 through 16-unit mirrors in weak inversion, where a unit's 15 mV draw moves its current by tens of percent. We therefore degenerated every mirror unit by 150 kΩ (26 mV at 173 nA) and every tail unit by 400 kΩ (69 mV), which halved the fixed draw's offset at tt (−15 to −6.7 mV with the rail-gated output). More degeneration costs output compliance at both ends.

The pair's own draw adds ΔVt/(2a), about 6 mV (σ) with 16 units a side, and the tails add their current mismatch times Rdeg/(4a), about 5 mV.

## What remains

The budget of about 8 mV is not met. The fix that removes every contribution at once is to zero the offset between windows, when both gates sit at vb and the input is exactly zero, for example by storing the correction on the coupling capacitors through a feedback path from the output. That needs a parked output node at vtune, as in the note on leakage into vtune, and has not been tried.

At code 2 the fixed draw gives −8.7 mV at tt and −35 mV at ss_hot, because only three output units carry the current. Low codes serve the fast bands, where the ring's slope is several times steeper, so the same voltage is fewer picoseconds there.
