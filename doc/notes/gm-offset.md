# Transconductor offset over eight seeds

We swept the offset of crobit_gm behind crobit_sspd over mismatch seeds 1 to 8 at ss_hot, with vt_sigma = 15 mV on every device of the deck (sampler, transconductor, bias and the kit drivers). The static phase error budget gives the transconductor 1.5 ps, which is about 8 mV at 3.0 GHz with Kpd = 0.3 V/rad (slope 5.65 mV/ps).

## Method

The run is `crobit.gm_bench.offset_sweep` at code 15, made by `python3 -m crobit.gm_report FOLDER --corner ss_hot --seeds 1 2 3 4 5 6 7 8`. The reference is a 250 MHz pulse through two kit inverters. vin steps by ±10 mV and +5 mV around vdd/2 at each sampling instant, each step held for three cycles, and a later compensating step keeps the average of vin, and so vr, at vdd/2. out is held at vdd/2 by a source. For every cycle after the first of each step we take the charge into out over the reference period and the mean of (vr − vs) over the window, both as simulated. The offset is the (vr − vs) at which the straight line through those points gives zero charge, so the sampler's own injection into vs is not counted here. The static error is the offset over 5.65 mV/ps.

## Results

From the transistor schematic, coupled-input transconductor before the change of Kcp (Rdeg 68 kΩ, output ratio 1), at code 15, ss_hot. The sweep ran at ss_hot because this cell simulates two to three times faster there than at tt, and ss_hot gave the larger offset of the fixed draw (−16 mV against −12 mV at tt, from the transfer runs in the design note).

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

Without mismatch the same kind of bench gave 0.2 mV for the version with the output gated at its rails only. The final gating at gates and rails hands a fixed charge to out at each window, about 4.6 mV of equivalent offset at ss_hot (see the design note). The rest of the spread is mismatch. A linear range of ±0.2 V needs each side's bias current I0 to exceed the largest signal current, so I0/Gm, referred to (vr − vs), is about 0.17 V. Every current mismatch between the two paths to out is multiplied by that. Both paths carry I0 through 16-unit mirrors in weak inversion, where a unit's 15 mV draw moves its current by tens of percent. We therefore degenerated every mirror unit by 26 mV (150 kΩ at 173 nA in the loads, 300 kΩ at 87 nA in the copies since the change of Kcp) and every tail unit by 400 kΩ (69 mV), which halved the fixed draw's offset at tt (−15 to −6.7 mV with the rail-gated output). More degeneration costs output compliance at both ends.

The pair's own draw adds ΔVt/(2a), about 6 mV (σ) with 16 units a side, and the tails add their current mismatch times Rdeg/(4a), about 5 mV.

## At the picks after the change of Kcp

The design note's section on the output ratio and Rdeg lowers Kcp per code about 2.5 times, so a band now picks a higher code for the same Kcp. We compared the two circuits at equal Kcp, each at the code nearest the need, with the same sweep at ss_hot (seeds 1 to 8). Each sweep was `crobit.gm_bench.offset_sweep` called from Python with the corner's header and cell list, in two runs of four seeds. A Kcp near 0.5 µS is what the 6.0 GHz channel needs and one near 1.4 µS what the 3.0 GHz channel needs. "Previous" is the circuit before the change.

| seed | previous, code 1 (mV) | code 3 (mV) | previous, code 3 (mV) | code 8 (mV) |
|---|---|---|---|---|
| 1 | -100.9 | -69.0 | -60.9 | +39.8 |
| 2 | -20.2 | -29.6 | -43.8 | +35.5 |
| 3 | -103.8 | -99.5 | -87.4 | -49.2 |
| 4 | -22.5 | +15.0 | +16.4 | +28.7 |
| 5 | +28.4 | +50.0 | +30.6 | +8.9 |
| 6 | -161.8 | -86.4 | -70.9 | +3.5 |
| 7 | +80.2 | +116.5 | +68.6 | -33.8 |
| 8 | -32.4 | -75.7 | -65.9 | -27.8 |
| mean | -41.6 | -22.3 | -26.7 | +0.7 |
| standard deviation | 77.9 | 76.6 | 57.1 | 34.0 |
| mean Kcp (µS) | 0.52 | 0.55 | 1.29 | 1.36 |
| CPU (s) | 306 | 299 | 364 | 368 |

The sampler turns a held offset into phase at the ring's slope times the end-to-end ratio, which is the same for both circuits (design note, end to end). At ss_hot that is 30.3 mV/ps at 6.0 GHz (21.3 V/ns, ratio 1.421) and 13.1 mV/ps at 3.0 GHz (10.7 V/ns, ratio 1.226). The spread at the 6.0 GHz Kcp is therefore 2.5 ps for both circuits (standard deviation), and at the 3.0 GHz Kcp it fell from 4.4 to 2.6 ps. Both are still far above the 1.5 ps share.

The low codes spread far more than code 15, because few output units carry the side currents and each unit's mismatch is referred to the input through I0 over the pair's Gm. Moving the pick to twice the units at half the current takes out part of that. The larger Rdeg lowers the pair's Gm and takes back part of that gain. The fixed draw alone does not follow the spread at every corner. At tt and the 3.0 GHz pick (code 7) it gives −65.1 mV (3.3 ps at 19.9 mV/ps), against −39.5 mV (2.0 ps) for the previous circuit at code 3.

## What remains

The budget of about 8 mV is not met. The fix that removes every contribution at once is to zero the offset between windows, when both gates sit at vb and the input is exactly zero, for example by storing the correction on the coupling capacitors through a feedback path from the output. That needs a parked output node at vtune, as in the note on leakage into vtune, and has not been tried.

With the previous circuit at code 2, the fixed draw gave −8.7 mV at tt and −35 mV at ss_hot, because only three output units carry the current. Low codes serve the fast bands, where the ring's slope is several times steeper, so the same voltage is fewer picoseconds there.
